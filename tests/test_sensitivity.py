import numpy as np
import pytest

from vga_measure.sensitivity import combine, devices, law_residual, shift_gate, sigma_vt

NETLIST = """.subckt blk a b vdd vss
* pair
XM1 d1 a s vss sg13_lv_nmos w=16u l=4u ng=2
XM2 d2 b s vdd sg13_lv_pmos w=4u l=1u
XR1 d1 vdd vss rppd w=1u l=10u b=0
.ends blk
.subckt other a vss
XM1 a a vss vss sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_devices_of_one_subcircuit():
    assert devices(NETLIST, "blk") == [("XM1", "n", 16.0, 4.0), ("XM2", "p", 4.0, 1.0)]
    with pytest.raises(ValueError):
        devices(NETLIST, "missing")


def test_sigma_follows_area():
    assert sigma_vt("n", 16, 4) == pytest.approx(3.9e-3 / 8)
    assert sigma_vt("p", 4, 1) == pytest.approx(2.2e-3 / 2)
    assert sigma_vt("n", 4, 1) == pytest.approx(2 * sigma_vt("n", 16, 1))
    with pytest.raises(ValueError):
        sigma_vt("n", 0, 1)


def test_shift_only_the_named_gate():
    text = shift_gate(NETLIST, "blk", "XM1", 1e-3)
    assert "XM1 d1 gshift_XM1 s vss sg13_lv_nmos" in text
    assert "Vshift_XM1 gshift_XM1 a DC 0.001" in text
    assert "XM1 a a vss vss" in text
    with pytest.raises(ValueError):
        shift_gate(NETLIST, "blk", "XM9", 1e-3)


def test_residual_of_a_straight_change_is_zero():
    vctrl = np.linspace(0.1, 0.9, 41)
    nominal = 30 * vctrl - 8
    assert np.max(np.abs(law_residual(vctrl, nominal + 0.5 + 2 * vctrl, nominal))) < 1e-12


def test_residual_of_a_bend_keeps_its_sign():
    vctrl = np.linspace(0.1, 0.9, 41)
    nominal = 30 * vctrl - 8
    bend = 0.4 * ((vctrl - 0.5) / 0.4) ** 2
    residual = law_residual(vctrl, nominal + bend, nominal)
    assert residual[0] > 0 and residual[-1] > 0 and residual[20] < 0
    assert np.max(residual) == pytest.approx(0.4 - 0.4 / 3, abs=0.02)
    flipped = law_residual(vctrl, nominal - bend, nominal)
    assert np.allclose(flipped, -residual)


def test_combine_is_root_sum_square_in_any_order():
    first, second = np.array([0.3, 0.0]), np.array([0.4, 0.1])
    assert np.allclose(combine([first, second]), [0.5, 0.1])
    assert np.allclose(combine([second, first]), [0.5, 0.1])
    with pytest.raises(ValueError):
        combine([])


def test_garbled_law_fails():
    vctrl = np.linspace(0.1, 0.9, 5)
    with pytest.raises(ValueError):
        law_residual(vctrl, np.array([1.0, 2.0, np.nan, 4.0, 5.0]), np.zeros(5))
    with pytest.raises(ValueError):
        law_residual(vctrl, np.zeros(4), np.zeros(5))
