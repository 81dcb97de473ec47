"""Wake bench's post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "wake_post.py"
TONE = 12.5e6
VDD = 1.2
GAIN = 2.0
COLUMNS = ("vin_diff", "vout_diff", "ready_level", "supply", "enable")


def write_record(folder, name, enable, wake, ready, columns=COLUMNS, pulse=None):
    """Write a wrdata record that settles and raises ready at the given times after enable.

    With pulse, a (fall, rise) pair before enable, en rises first at 100 ns and falls for the pulse.
    """
    t = np.arange(0, enable + 3.9e-6, 1e-9)
    gain = np.where(t >= enable + wake, GAIN, 0.5)
    en = np.where(t >= enable, VDD, 0.0)
    if pulse is not None:
        en = np.where((t >= 100e-9) & (t < pulse[0]), VDD, en)
    data = {
        "vin_diff": 0.01 + 0.005 * np.sin(2 * np.pi * TONE * t),
        "vout_diff": gain * 0.005 * np.sin(2 * np.pi * TONE * t + 0.3) + 0.002,
        "ready_level": np.where(t >= enable + ready, VDD, 0.0),
        "supply": np.full_like(t, VDD),
        "enable": en,
    }
    write_columns(folder / name, t, "time", {column: data[column] for column in columns})


def write_settled(folder, name, gain=GAIN, frequency=TONE, fast=0.0, enable=VDD, offset=0.0021):
    """Write the settled point: the complex gain at the tone, the fast and en levels and the offset."""
    phase = np.exp(0.3j)
    write_columns(folder / name, np.array([frequency]), "frequency",
                  {"settled_gain": np.array([gain * phase]), "fast_level": np.array([fast]),
                   "enable_level": np.array([enable]), "offset_level": np.array([offset])})


def write_columns(path, scale, scale_name, columns):
    """Write columns as wrdata does, a complex column as its real and imaginary parts."""
    names, values = [scale_name], [scale]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    rows = np.column_stack(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in output.splitlines() if " = " in line)}


def test_wake_record_gives_margin(tmp_path):
    print("wake_post: settled 1.6 us and ready 2.08 us after enable")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6)
    write_settled(tmp_path, "wake_settled.dat")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_us"] == pytest.approx(1.6, abs=0.041)
    assert values["ready_us"] == pytest.approx(2.08, abs=0.002)
    assert values["ready_after_wake_us"] == pytest.approx(2.08 - values["time_us"], abs=1e-3)
    assert values["enable_us"] == pytest.approx(0.1, abs=0.002)
    assert values["input_offset_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["settled_gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.001)
    assert values["settled_offset_mv"] == pytest.approx(2.1, abs=1e-3)
    assert abs(values["end_error_db"]) < 0.01


def test_restart_record_counts_from_the_second_enable(tmp_path):
    print("wake_post: restart record, ready before the wake time")
    write_record(tmp_path, "restart.dat", 500.1e-9, 1.9e-6, 1.8e-6, pulse=(400e-9, 500.1e-9))
    write_settled(tmp_path, "restart_settled.dat")
    result = run_post(tmp_path, "restart.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["enable_us"] == pytest.approx(0.5, abs=0.002)
    assert values["ready_us"] == pytest.approx(1.8, abs=0.002)
    assert values["ready_after_wake_us"] < -0.05


def test_settled_gain_sets_the_final_gain(tmp_path):
    print("wake_post: settled gain 0.4 dB above the end of the record")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6)
    write_settled(tmp_path, "wake_settled.dat", gain=GAIN * 10 ** (0.4 / 20))
    values = figures(run_post(tmp_path).stdout)
    assert values["end_error_db"] == pytest.approx(-0.4, abs=0.01)
    assert values["settled_gain_db"] == pytest.approx(20 * np.log10(GAIN) + 0.4, abs=0.001)


@pytest.mark.parametrize("settled, reason", [
    ({"fast": 1.2}, "fast sits"),
    ({"enable": 0.0}, "en sits"),
    ({"frequency": 25e6}, "single point"),
    ({"gain": GAIN * 10 ** (0.6 / 20)}, "no wake-up"),
])
def test_bad_settled_point_fails(tmp_path, settled, reason):
    print(f"wake_post: settled point with {settled}")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6)
    write_settled(tmp_path, "wake_settled.dat", **settled)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "time_us" not in result.stdout


def test_missing_settled_point_fails(tmp_path):
    print("wake_post: record without its settled point")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


@pytest.mark.parametrize("dropped", ["ready_level", "enable"])
def test_record_without_a_column_fails(tmp_path, dropped):
    print(f"wake_post: record without {dropped}")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6,
                 columns=tuple(column for column in COLUMNS if column != dropped))
    write_settled(tmp_path, "wake_settled.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_garbled_record_fails(tmp_path):
    print("wake_post: garbled record")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6)
    write_settled(tmp_path, "wake_settled.dat")
    path = tmp_path / "wake.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_missing_record_fails(tmp_path):
    print("wake_post: no record")
    write_settled(tmp_path, "wake_settled.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout
