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


def write_record(folder, name, enable, wake, ready, columns=("vin_diff", "vout_diff", "ready_level", "supply")):
    """Write a wrdata record that settles and raises ready at the given times after enable."""
    t = np.arange(0, enable + 3.9e-6, 1e-9)
    gain = np.where(t >= enable + wake, 2.0, 0.5)
    data = {
        "vin_diff": 0.01 + 0.005 * np.sin(2 * np.pi * TONE * t),
        "vout_diff": gain * 0.005 * np.sin(2 * np.pi * TONE * t + 0.3) + 0.002,
        "ready_level": np.where(t >= enable + ready, VDD, 0.0),
        "supply": np.full_like(t, VDD),
    }
    names = ["time", *columns]
    rows = np.column_stack([t] + [data[column] for column in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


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
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["time_us"] == pytest.approx(1.6, abs=0.041)
    assert values["ready_us"] == pytest.approx(2.08, abs=0.002)
    assert values["ready_after_wake_us"] == pytest.approx(2.08 - values["time_us"], abs=1e-3)
    assert values["input_offset_mv"] == pytest.approx(10.0, abs=0.01)


def test_restart_record_counts_from_the_second_enable(tmp_path):
    print("wake_post: restart record, ready before the wake time")
    write_record(tmp_path, "restart.dat", 500.1e-9, 1.9e-6, 1.8e-6)
    result = run_post(tmp_path, "restart.dat", "500.1e-9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ready_us"] == pytest.approx(1.8, abs=0.002)
    assert values["ready_after_wake_us"] < -0.05


def test_record_without_ready_fails(tmp_path):
    print("wake_post: record without ready")
    write_record(tmp_path, "wake.dat", 100.1e-9, 1.6e-6, 2.08e-6,
                 columns=("vin_diff", "vout_diff", "supply"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout


def test_missing_record_fails(tmp_path):
    print("wake_post: no record")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "time_us" not in result.stdout
