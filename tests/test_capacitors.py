"""Capacitor substitution and sweep figures"""

import pytest

from vga_measure.capacitors import parse_sim_lines, substitute_extracted

EXTRACTED = """.subckt vga_core inp inn outp outn
X86 s1p inp cap_cmim l=5.5u w=5.5u
X207 xs3a_sp xs3a_sn cap_cmim l=26u w=26u
X229 s2n s1n cap_cmim l=5.5u w=5.5u
X326 outp s2p cap_cmim l=5.5u w=5.5u
X913 trim vcp cap_cmim l=26u w=26u
C5 s1p vss 1.2f
.ends vga_core
"""


def test_extracted_sizes_replaced():
    print("each extracted capacitor told by its nets, the servo capacitor kept")
    text = substitute_extracted(EXTRACTED, 4, 20, counts=(3, 1))
    assert "X86 s1p inp cap_cmim w=4u l=4u" in text
    assert "X326 outp s2p cap_cmim w=4u l=4u" in text
    assert "X207 xs3a_sp xs3a_sn cap_cmim w=20u l=20u" in text
    assert "X913 trim vcp cap_cmim l=26u w=26u" in text
    assert "C5 s1p vss 1.2f" in text


def test_extracted_groups_not_swapped():
    text = substitute_extracted(EXTRACTED, 20, 4.5, counts=(3, 1))
    assert "X229 s2n s1n cap_cmim w=20u l=20u" in text
    assert "X207 xs3a_sp xs3a_sn cap_cmim w=4.5u l=4.5u" in text


def test_extracted_count_mismatch_fails():
    with pytest.raises(ValueError):
        substitute_extracted(EXTRACTED, 5, 20)
    with pytest.raises(ValueError):
        substitute_extracted(EXTRACTED.replace("X229 s2n s1n cap_cmim l=5.5u w=5.5u\n", ""), 5, 20,
                             counts=(3, 1))
    with pytest.raises(ValueError):
        substitute_extracted(EXTRACTED.replace("X207 xs3a_sp xs3a_sn cap_cmim l=26u w=26u",
                                               "X207 xs3a_sp xs3a_sn cap_cmim"), 5, 20, counts=(3, 1))
    with pytest.raises(ValueError):
        substitute_extracted(EXTRACTED, "five", 20, counts=(3, 1))
    with pytest.raises(ValueError):
        substitute_extracted(EXTRACTED, 5, 0, counts=(3, 1))


OUTPUT = """ac ss_cold: bw_mhz=327.84, fl_mhz=0.1902, peaking_db=1.548
ac ff_hot: bw_mhz=406.1, fl_mhz=0.2, peaking_db=-0.02
Not a sign-off.
"""


def test_sim_lines_read():
    result = parse_sim_lines(OUTPUT, "ac", ["ss_cold", "ff_hot"], ["bw_mhz", "peaking_db"])
    assert result["ss_cold"] == {"bw_mhz": 327.84, "peaking_db": 1.548}
    assert result["ff_hot"] == {"bw_mhz": 406.1, "peaking_db": -0.02}


def test_sim_lines_missing_fails():
    with pytest.raises(ValueError):
        parse_sim_lines(OUTPUT, "ac", ["ss_cold", "ss_hot"], ["bw_mhz"])
    with pytest.raises(ValueError):
        parse_sim_lines(OUTPUT, "ac", ["ss_cold"], ["bw_0p1_mhz"])
    with pytest.raises(ValueError):
        parse_sim_lines("ac ss_cold: ngspice: Error: no convergence", "ac", ["ss_cold"], ["bw_mhz"])
    with pytest.raises(ValueError):
        parse_sim_lines(OUTPUT + OUTPUT, "ac", ["ss_cold"], ["bw_mhz"])
    with pytest.raises(ValueError):
        parse_sim_lines(None, "ac", ["ss_cold"], ["bw_mhz"])
