#!/usr/bin/env python3
"""Sequencer logic bench"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from vga_measure.dataio import read_table  # noqa: E402
from vga_measure.logsum import bench_lines, parse_summary  # noqa: E402
from vga_measure.model_blocks import characterise, model_card  # noqa: E402
from vga_measure.sequence import judge_sequence  # noqa: E402
from vga_measure.spice import Corner, run_deck, standard_cell_text, write_init  # noqa: E402

SOURCES = ["rtl/vga_seq.sv", "tb/vga_seq_tb.sv"]
RTL = "rtl/vga_seq.sv"
TONE_HZ = 50e6
INPUT_OFFSET_V = 0.01
CHANNELS = {"bottom": 0.1, "middle": 0.5, "top": 0.9}
RECORD = "sequencer_model.dat"
STOP_S = 5.6e-6

# en rises at 100 ns, falls for 50 ns at 2.81 us, and rises again at 2.86 us.
# Each enable leaves 0.9 us of record after ready, because the settling measurement needs the
# last 0.5 us of each stretch to be steady and a model that settles after ready must still be judged.
ENABLE_PWL = "PWL(0 0 100n 0 100.2n {vdd} 2.81u {vdd} 2.8102u 0 2.86u 0 2.8602u {vdd})"


def run(command, work):
    print("running: " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=work, capture_output=True, text=True)


def compile_image(sources, image, work):
    compiled = run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources], work)
    sys.stdout.write(compiled.stdout)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"compilation of {image.name} failed")


def icarus_bench(work):
    """Run the self-checking bench and reset test in Icarus; returns its summary."""
    image = work / "vga_seq_tb.vvp"
    compile_image(SOURCES, image, work)

    # Simulate
    simulated = run(["vvp", "-n", str(image)], work)
    sys.stderr.write(simulated.stderr)
    (work / "vga_seq_tb.log").write_text(simulated.stdout)
    for line in bench_lines(simulated.stdout):
        print(line)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp exited with {simulated.returncode}")
    try:
        return parse_summary(simulated.stdout)
    except ValueError as error:
        raise RuntimeError(f"bench summary unreadable: {error}") from None


def model_deck(corner, params, image):
    lines = [
        "Sequencer around the behavioural model",
        f".include {corner.header}",
        "",
        "* supply, clock and enable with real edges",
        "Vdd vdd 0 {vdd}",
        "Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)",
        "Rclk clk_src clk 50",
        f"Ven en_src 0 {ENABLE_PWL}",
        "Ren en_src en 50",
        "",
        "* logic levels into the sequencer, one threshold a bridge",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "Ain [clk en bias_ok_top] [clk_d en_d bias_ok_d] to_logic",
        "",
        "* sequencer RTL in Icarus",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] delay=1p",
        "Aseq [clk_d en_d bias_ok_d] [fast_d ready_d] sequencer",
        "",
        "* outputs through kit buffers at transistor level",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)",
        "Aout [fast_d ready_d] [fast_in ready_in] to_analog",
        standard_cell_text("sg13g2_buf_1").rstrip(),
        "XBFAST fast fast_in vdd 0 sg13g2_buf_1",
        "XBREADY ready ready_in vdd 0 sg13g2_buf_1",
        "Cready ready 0 5f",
        "",
        "* model of the analog top at three control levels",
        model_card(params),
    ]
    half = INPUT_OFFSET_V / 2
    for name, level in CHANNELS.items():
        lines += [
            "",
            f"* {name}: 10 mVppd 50 MHz tone on a {INPUT_OFFSET_V * 1e3:g} mV offset, 50 ohm and 200 fF a side",
            f"Vctl_{name} vctrl_{name} 0 {{{level}*vdd/1.2}}",
            f"Bsp_{name} sp_{name} 0 V = 0.65 + {half:g} + 2.5m * sin(2 * pi * 50e6 * time)",
            f"Bsn_{name} sn_{name} 0 V = 0.65 - {half:g} - 2.5m * sin(2 * pi * 50e6 * time)",
            f"Rsp_{name} sp_{name} inp_{name} 50",
            f"Rsn_{name} sn_{name} inn_{name} 50",
            f"N{name} inp_{name} inn_{name} outp_{name} outn_{name} vctrl_{name} en fast "
            f"bias_ok_{name} vdd 0 vga_model",
            f"Cop_{name} outp_{name} 0 200f",
            f"Con_{name} outn_{name} 0 200f",
        ]

    # Record the logic and each channel's differences
    saves = ["en", "fast", "ready", "fast_in", "ready_in"]
    lets = ["let en_level = v(en)", "let fast_level = v(fast)", "let ready_level = v(ready)",
            "let fast_logic = v(fast_in)", "let ready_logic = v(ready_in)"]
    columns = ["en_level", "fast_level", "ready_level", "fast_logic", "ready_logic"]
    for name in CHANNELS:
        saves += [f"inp_{name}", f"inn_{name}", f"outp_{name}", f"outn_{name}"]
        lets += [f"let vin_{name} = v(inp_{name}) - v(inn_{name})",
                 f"let vout_{name} = v(outp_{name}) - v(outn_{name})"]
        columns += [f"vin_{name}", f"vout_{name}"]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran 50p {STOP_S * 1e6:g}u 0 1n",
        *lets,
        f"wrdata {RECORD} " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_bench(corner):
    """Fit the model, run the sequencer around it and judge the record."""
    write_init(corner.folder, with_model=True)
    params = characterise(corner)

    # Compile the sequencer for d_cosim
    image = corner.folder / "vga_seq.vvp"
    compile_image([RTL], image, corner.folder)

    # Simulate
    print("sequencer: RTL in d_cosim around the model, two enables", flush=True)
    run_deck(corner.folder, "sequencer_model", model_deck(corner, params, image), [RECORD])
    table = read_table(corner.folder / RECORD)
    record = {"time": table.get("time"), "en": table.get("en_level"), "fast": table.get("fast_level"),
              "ready": table.get("ready_level"), "fast_logic": table.get("fast_logic"),
              "ready_logic": table.get("ready_logic")}
    channels = {}
    for name in CHANNELS:
        record[f"vin_{name}"] = table.get(f"vin_{name}")
        record[f"vout_{name}"] = table.get(f"vout_{name}")
        channels[name] = (f"vin_{name}", f"vout_{name}")
    return judge_sequence(record, channels, corner.vdd, TONE_HZ)


def main():
    try:
        corner = Corner()
        print("sequencer: self-checking bench and reset test in Icarus", flush=True)
        summary = icarus_bench(corner.folder)
        print(f"sequencer: Icarus failures {summary['failures']}, unknown outputs {summary['unknown_outputs']}")
        result = model_bench(corner)
    except (RuntimeError, ValueError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    # Report the model run
    for failure in result["failures"]:
        print(f"  FAIL around the model: {failure}")
    for enable in result["enables"]:
        ready = "never" if enable["ready_s"] is None else f"{enable['ready_s'] * 1e6:.4f} us"
        print(f"sequencer: {enable['label']} enable at {enable['enable_s'] * 1e6:.4f} us, ready after {ready}, "
              f"model settled after {enable['settled_s'] * 1e6:.4f} us ({enable['last_channel']} control level last)")
    print(f"sequencer: around the model, failures {len(result['failures'])}, "
          f"unknown outputs {result['unknown_outputs']}")
    for enable in result["enables"]:
        if enable["ready_s"] is not None:
            print(f"model_ready_{enable['label']}_us = {enable['ready_s'] * 1e6:.4f}")
        print(f"model_settled_{enable['label']}_us = {enable['settled_s'] * 1e6:.4f}")

    # Add both runs into the rows' figures
    print(f"failures = {summary['failures'] + len(result['failures'])}")
    print(f"unknown_outputs = {summary['unknown_outputs'] + result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
