"""Steady-tone level and compression point"""

import numpy as np
import pytest

from vga_measure.tone import compression_point, fundamental_vpp

STEP = 20e-12
FREQ = 50e6


def record(amplitude, offset=0.02, third=0.0, stop=400e-9):
    t = np.arange(0, stop + STEP / 2, STEP)
    v = offset + amplitude * np.sin(2 * np.pi * FREQ * t + 0.4) + third * np.sin(6 * np.pi * FREQ * t)
    return t, v


def test_fundamental_known_answer():
    print("a 0.3 V sine with an offset and a third harmonic reads 0.6 Vpp")
    t, v = record(0.3, third=0.05)
    assert fundamental_vpp(t, v, FREQ, 200e-9, 10) == pytest.approx(0.6, rel=1e-6)


def test_fundamental_off_bin_fails():
    t, v = record(0.3)
    with pytest.raises(ValueError):
        fundamental_vpp(t, v, FREQ, 200e-9, 9.5)
    with pytest.raises(ValueError):
        fundamental_vpp(t, v, 47e6, 200e-9, 10)


def test_fundamental_short_record_fails():
    t, v = record(0.3, stop=300e-9)
    with pytest.raises(ValueError):
        fundamental_vpp(t, v, FREQ, 200e-9, 10)


def test_fundamental_garbled_fails():
    t, v = record(0.3)
    v[100] = np.nan
    with pytest.raises(ValueError):
        fundamental_vpp(t, v, FREQ, 200e-9, 10)
    with pytest.raises(ValueError):
        fundamental_vpp(None, v, FREQ, 200e-9, 10)


def levels():
    # gain 8 at small signal, then 0.5 dB and 1.5 dB down
    inputs = np.array([5.0, 80.0, 100.0])
    gains = 8 * 10 ** (-np.array([0.0, 0.5, 1.5]) / 20)
    return inputs, inputs * gains


def test_compression_known_answer():
    print("1 dB lies halfway between 0.5 and 1.5 dB of compression")
    inputs, outputs = levels()
    result = compression_point(inputs, outputs)
    assert result["output"] == pytest.approx((outputs[1] + outputs[2]) / 2, rel=1e-9)
    assert result["compression_db"][1] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_compression_any_order(order):
    inputs, outputs = levels()
    result = compression_point(inputs[order], outputs[order])
    assert result["output"] == pytest.approx((outputs[1] + outputs[2]) / 2, rel=1e-9)


def test_compression_expansion_is_not_compression():
    print("a level that expands has negative compression and is passed over")
    inputs = np.array([5.0, 50.0, 80.0, 100.0])
    outputs = inputs * 8 * 10 ** (-np.array([0.0, -0.4, 0.6, 1.4]) / 20)
    result = compression_point(inputs, outputs)
    assert result["output"] == pytest.approx(outputs[2] + 0.5 * (outputs[3] - outputs[2]), rel=1e-9)


def test_compression_not_reached_fails():
    inputs, outputs = levels()
    with pytest.raises(ValueError):
        compression_point(inputs[:2], outputs[:2])


def test_compression_swapped_or_garbled_fails():
    inputs, outputs = levels()
    with pytest.raises(ValueError):
        compression_point(inputs, outputs[:2])
    with pytest.raises(ValueError):
        compression_point([5.0, 5.0, 100.0], outputs)
    with pytest.raises(ValueError):
        compression_point(inputs, [40.0, -1.0, 700.0])
    with pytest.raises(ValueError):
        compression_point(inputs, None)
