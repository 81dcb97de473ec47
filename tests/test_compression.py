"""Compression from amplitude steps"""

import numpy as np
import pytest

from vga_measure.compression import check_inputs, hd3_at_output, measure_steps, p1db_from_steps
from vga_measure.sine import check_record, fit_harmonics, fit_sine

FREQ = 50e6
STEP = 200e-9
GAIN = 4.0
INPUTS = [0.005, 0.010, 0.020, 0.040, 0.080, 0.160]


def uneven_time(stop, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.05e-9, 0.35e-9, size=int(stop / 0.1e-9))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def stepped_record(compression_db, gains=None):
    t = uneven_time(STEP * len(INPUTS))
    index = np.minimum((t // STEP).astype(int), len(INPUTS) - 1)
    vin_amp = np.array(INPUTS)[index]
    if gains is None:
        gains = GAIN * 10 ** (-np.array(compression_db) / 20)
    vout_amp = vin_amp * np.array(gains)[index]
    phase = 2 * np.pi * FREQ * t
    vin = vin_amp * np.sin(phase)
    vout = vout_amp * np.sin(phase - 0.7) + 0.1 * vout_amp * np.sin(3 * phase) + 0.03
    windows = [(k * STEP + 40e-9, (k + 1) * STEP - 10e-9) for k in range(len(INPUTS))]
    return t, vin, vout, windows, vin_amp, vout_amp


def test_sine_fit_on_uneven_steps():
    t = uneven_time(100e-9)
    y = 0.3 * np.sin(2 * np.pi * FREQ * t + 0.4) + 0.05 * np.cos(6 * np.pi * FREQ * t) - 0.02
    t, y = check_record(t, y)
    fit = fit_sine(t, y, FREQ, 10e-9, 95e-9)
    assert fit["periods"] == 4
    assert fit["amplitude"] == pytest.approx(0.3, rel=1e-3)
    assert fit["offset"] == pytest.approx(-0.02, abs=1e-4)


def test_one_db_point_between_steps():
    compression = [0.0, 0.0, 0.2, 0.6, 1.4, 3.0]
    t, vin, vout, windows, _, _ = stepped_record(compression)
    result = p1db_from_steps(t, vin, vout, FREQ, windows)
    out3 = 2000 * INPUTS[3] * GAIN * 10 ** (-0.6 / 20)
    out4 = 2000 * INPUTS[4] * GAIN * 10 ** (-1.4 / 20)
    assert result["out_mvppd"] == pytest.approx((out3 + out4) / 2, rel=2e-3)
    assert result["gain_small_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert len(result["steps"]) == len(INPUTS)
    assert result["steps"][0]["in_mvppd"] == pytest.approx(10.0, rel=1e-3)
    assert result["steps"][0]["out_mvppd"] == pytest.approx(40.0, rel=2e-3)
    assert [step["compression_db"] for step in result["steps"]] == pytest.approx(compression, abs=0.01)


@pytest.mark.parametrize("first, second", [(4.1, 3.9), (3.9, 4.1)])
def test_small_signal_gain_is_mean_of_first_two(first, second):
    gains = [first, second, 4.0, 4.0 * 10 ** (-0.5 / 20), 4.0 * 10 ** (-1.5 / 20), 2.0]
    t, vin, vout, windows, _, _ = stepped_record(None, gains)
    result = p1db_from_steps(t, vin, vout, FREQ, windows)
    expected = (20 * np.log10(first) + 20 * np.log10(second)) / 2
    assert result["gain_small_db"] == pytest.approx(expected, abs=0.01)


def test_no_compression_raises():
    t, vin, vout, windows, _, _ = stepped_record([0.0, 0.0, 0.1, 0.2, 0.4, 0.8])
    with pytest.raises(ValueError, match="compresses"):
        p1db_from_steps(t, vin, vout, FREQ, windows)


def test_bad_windows_raise():
    t, vin, vout, windows, _, _ = stepped_record([0.0, 0.0, 0.2, 0.6, 1.4, 3.0])
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, windows[:2])
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, windows[::-1])
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, windows + [(2e-6, 2.1e-6)])
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, [(0, 5e-9)] + windows[1:])
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, None)
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, vout, FREQ, [1, 2, 3])


def test_bad_record_raises():
    t, vin, vout, windows, _, _ = stepped_record([0.0, 0.0, 0.2, 0.6, 1.4, 3.0])
    broken = vout.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin, broken, FREQ, windows)
    with pytest.raises(ValueError):
        p1db_from_steps(t[::-1], vin, vout, FREQ, windows)
    with pytest.raises(ValueError):
        p1db_from_steps(t, vin[:-1], vout, FREQ, windows)
    with pytest.raises(ValueError):
        p1db_from_steps(t[::50], vin[::50], vout[::50], FREQ, windows)


def test_harmonic_fit_on_uneven_steps():
    print("a tone with a -40 dBc third harmonic, an offset and a drift, on uneven steps")
    t = uneven_time(100e-9, seed=3)
    phase = 2 * np.pi * FREQ * t
    y = 0.3 * np.sin(phase + 0.4) + 0.003 * np.cos(3 * phase) + 0.02 * np.sin(2 * phase) - 0.02 + 0.1 * t / 100e-9
    t, y = check_record(t, y)
    fit = fit_harmonics(t, y, FREQ, 10e-9, 95e-9)
    assert fit["periods"] == 4
    assert fit["amplitudes"][1] == pytest.approx(0.3, rel=1e-6)
    assert fit["amplitudes"][2] == pytest.approx(0.02, rel=1e-5)
    assert fit["amplitudes"][3] == pytest.approx(0.003, rel=1e-4)
    assert fit["amplitudes"][5] == pytest.approx(0.0, abs=1e-8)
    assert fit["phases_rad"][1] == pytest.approx(0.4, abs=1e-6)


def test_harmonic_fit_refuses_coarse_steps():
    t = np.linspace(0, 100e-9, 81)
    y = np.sin(2 * np.pi * FREQ * t)
    fit_harmonics(t, y, FREQ, 0, 100e-9, 3)
    with pytest.raises(ValueError, match="too long"):
        fit_harmonics(t, y, FREQ, 0, 100e-9, 7)
    with pytest.raises(ValueError):
        fit_harmonics(t, y, FREQ, 0, 100e-9, 0)
    with pytest.raises(ValueError, match="outside"):
        fit_harmonics(t, y, FREQ, 50e-9, 150e-9, 3)


def test_third_harmonic_of_a_cubic():
    print("y = x - x^3/30 on a 0.5 V tone: HD3 = (a^2/120) / (1 - a^2/40)")
    t = uneven_time(STEP * len(INPUTS), seed=5)
    index = np.minimum((t // STEP).astype(int), len(INPUTS) - 1)
    amplitude = 12.5 * np.array(INPUTS)[index]
    x = amplitude * np.sin(2 * np.pi * FREQ * t)
    windows = [(k * STEP + 40e-9, (k + 1) * STEP - 10e-9) for k in range(len(INPUTS))]
    steps = measure_steps(t, x / 4, x - x ** 3 / 30, FREQ, windows)
    for step, a in zip(steps, 12.5 * np.array(INPUTS)):
        expected = 20 * np.log10((a ** 2 / 120) / (1 - a ** 2 / 40))
        assert step["hd3_dbc"] == pytest.approx(expected, abs=0.01)
        assert step["out_mvppd"] == pytest.approx(2000 * a * (1 - a ** 2 / 40), rel=1e-5)


def test_hd3_interpolates_in_db_of_output():
    steps = [{"out_mvppd": 50.0, "hd3_dbc": -60.0},
             {"out_mvppd": 200.0, "hd3_dbc": -36.0},
             {"out_mvppd": 400.0, "hd3_dbc": -24.0}]
    assert hd3_at_output(steps, 100.0) == pytest.approx(-48.0)
    assert hd3_at_output(steps, 200.0) == pytest.approx(-36.0)
    assert hd3_at_output(steps, 300.0) == pytest.approx(-36.0 + 12.0 * np.log10(1.5) / np.log10(2))


@pytest.mark.parametrize("level", [20.0, 500.0])
def test_hd3_outside_the_steps_raises(level):
    steps = [{"out_mvppd": 50.0, "hd3_dbc": -60.0}, {"out_mvppd": 200.0, "hd3_dbc": -36.0}]
    with pytest.raises(ValueError, match="bracket"):
        hd3_at_output(steps, level)


def test_hd3_bad_steps_raise():
    with pytest.raises(ValueError):
        hd3_at_output([], 100.0)
    with pytest.raises(ValueError):
        hd3_at_output([{"out_mvppd": 50.0, "hd3_dbc": -60.0}], 100.0)
    with pytest.raises(ValueError):
        hd3_at_output([{"out_mvppd": 50.0, "hd3_dbc": -60.0}, {"out_mvppd": 200.0, "hd3_dbc": -36.0}], None)
    with pytest.raises(KeyError):
        hd3_at_output([{"out_mvppd": 50.0}, {"out_mvppd": 200.0}], 100.0)


def test_inputs_follow_the_step_list():
    steps = [{"in_mvppd": value} for value in (2.0, 4.0, 14.0)]
    check_inputs(steps, [0.01, 0.02, 0.07])
    with pytest.raises(ValueError, match="step 2"):
        check_inputs(steps, [0.01, 0.02, 0.1])
    with pytest.raises(ValueError, match="step 1"):
        check_inputs([steps[1], steps[0], steps[2]], [0.01, 0.02, 0.07])


def test_inputs_bad_step_list_raises():
    steps = [{"in_mvppd": value} for value in (2.0, 4.0)]
    with pytest.raises(ValueError):
        check_inputs(steps, [0.01, 0.02, 0.07])
    with pytest.raises(ValueError):
        check_inputs(steps, None)
    with pytest.raises(ValueError):
        check_inputs(steps, [0.01, -0.02])
