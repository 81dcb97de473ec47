#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from vga_measure.dataio import read_table  # noqa: E402

# The PNG files in doc/ are written by this script (make plots) from a whole sign-off run and
# committed with it; never edit them by hand.

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (6.0, 3.6)


def finish(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def label(axes, xlabel, ylabel, title, legend_size=8):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=legend_size)


def gain_plot(spec, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(spec / "gain" / corner / "gain.dat")
        axes.plot(table["vctrl"], table["gain_db"], label=corner)
    label(axes, "vctrl scaled to 1.2 V supply (V)", "gain at 50 MHz (dB)", "Gain against control, extracted core")
    finish(figure, path, run)


def model_plot(spec, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        table = read_table(spec / "model" / corner / "model_gain.dat")
        colour = f"C{index}"
        axes.plot(table["vctrl"], table["top_db"], color=colour, label=f"{corner} transistors")
        axes.plot(table["vctrl"], table["model_db"], color=colour, linestyle="none", marker="o",
                  markersize=3)
    label(axes, "vctrl scaled to 1.2 V supply (V)", "gain at 50 MHz (dB)",
          "Model (dots) against transistors (lines)", legend_size=7)
    finish(figure, path, run)


def ac_plot(spec, path, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(spec / "ac" / corner / "ac.dat")
        axes.semilogx(table["frequency"], table["mag_db_0p9"], label=corner)
    label(axes, "frequency (Hz)", "gain (dB)", "Frequency response at maximum gain, extracted core")
    finish(figure, path, run)


def read_figures(path, names):
    """Read the named figures from a post script's log, failing on any that is missing."""
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"plots: {path} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def large_signal_plot(spec, path, run):
    levels = [0.1, 0.5, 0.9]
    figure, (compression, harmonic) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner in CORNERS:
        log = spec / "p1db" / corner / "post.log"
        compression.plot(levels, read_figures(log, ["out_0p1_mvppd", "out_0p5_mvppd", "out_mvppd"]),
                         marker="o", label=corner)
        harmonic.plot(levels, read_figures(log, ["hd3_0p1_dbc", "hd3_0p5_dbc", "hd3_0p9_dbc"]),
                      marker="o", label=corner)
    label(compression, "vctrl scaled to 1.2 V supply (V)", "output 1 dB compression (mVppd)",
          "Compression, 10 MHz, extracted core")
    label(harmonic, "vctrl scaled to 1.2 V supply (V)", "HD3 at 100 mVppd out (dBc)",
          "Third harmonic, 10 MHz, extracted core")
    compression.set_ylim(bottom=0)
    compression.legend(fontsize=8, loc="lower right")
    finish(figure, path, run)


def wake_plot(spec, path, run):
    table = read_table(spec / "wake" / "tt_vctrl_0.5" / "wake.dat")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["time"] * 1e6, table["vout_diff"] * 1e3, linewidth=0.4)
    axes.axvline(0.1, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (us), en rises at 0.1 us")
    axes.set_ylabel("differential output (mV)")
    axes.set_title("Wake-up at tt, vctrl 0.5 V, 10 mVppd 12.5 MHz input")
    axes.grid(True, alpha=0.3)
    finish(figure, path, run)


PLOTS = {
    "gain": (gain_plot, "gain_vs_vctrl.png"),
    "ac": (ac_plot, "ac_max_gain.png"),
    "wake": (wake_plot, "wake_tt.png"),
    "model": (model_plot, "model_vs_transistors.png"),
    "large_signal": (large_signal_plot, "large_signal_vs_vctrl.png"),
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/vga/spec", help="the run's spec folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw these plots alone")
    args = parser.parse_args()

    # Draw each plot from the run's own records
    spec, out = Path(args.spec), Path(args.out)
    if not spec.is_dir():
        raise SystemExit(f"plots: {spec} is not a sign-off run's spec folder")
    for name in args.only or PLOTS:
        draw, file_name = PLOTS[name]
        draw(spec, out / file_name, args.run)


if __name__ == "__main__":
    main()
