"""Two-tone spectrum reading"""

import numpy as np
import pytest

from vga_measure.spectrum import coherent_spectrum, two_tone_im3

STEP = 25e-12
SETTLE = 50e-9
RECORD = 200e-9


def record(low=1e-4, high=1e-4, f1=100e6, f2=110e6, offset=0.01):
    t = np.arange(0, SETTLE + RECORD + STEP / 2, STEP)
    v = (offset + 0.025 * np.sin(2 * np.pi * f1 * t) + 0.025 * np.sin(2 * np.pi * f2 * t)
         + low * np.sin(2 * np.pi * (2 * f1 - f2) * t + 0.3) + high * np.cos(2 * np.pi * (2 * f2 - f1) * t))
    return t, v


def test_cubic_known_answer():
    print("two tones of 25 mV through y = x - x^3/3: IM3 = a^2/4 against the tone")
    t = np.arange(0, SETTLE + RECORD + STEP / 2, STEP)
    x = 0.1 * (np.sin(2 * np.pi * 100e6 * t) + np.sin(2 * np.pi * 110e6 * t))
    y = x - x ** 3 / 3
    result = two_tone_im3(t, y, 100e6, 110e6, SETTLE, RECORD)
    tone = 0.1 * (1 - 0.75 * 0.1 ** 2 / 3 - 1.5 * 0.1 ** 2 / 3)
    product = 0.75 * 0.1 ** 3 / 3
    assert result["tone1"] == pytest.approx(tone, rel=1e-3)
    assert result["im3_low"] == pytest.approx(product, rel=1e-3)
    assert result["im3_high"] == pytest.approx(product, rel=1e-3)
    assert result["dbc"] == pytest.approx(20 * np.log10(product / tone), abs=0.01)


@pytest.mark.parametrize("low, high", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_worst_product_both_orders(low, high):
    t, v = record(low, high)
    result = two_tone_im3(t, v, 100e6, 110e6, SETTLE, RECORD)
    assert result["tone1"] == pytest.approx(0.025, rel=1e-4)
    assert result["dbc"] == pytest.approx(20 * np.log10(3e-4 / 0.025), abs=0.01)


def test_weaker_tone_is_the_carrier():
    t = np.arange(0, SETTLE + RECORD + STEP / 2, STEP)
    v = (0.025 * np.sin(2 * np.pi * 100e6 * t) + 0.0125 * np.sin(2 * np.pi * 110e6 * t)
         + 1e-4 * np.sin(2 * np.pi * 90e6 * t))
    result = two_tone_im3(t, v, 100e6, 110e6, SETTLE, RECORD)
    assert result["dbc"] == pytest.approx(20 * np.log10(1e-4 / 0.0125), abs=0.01)


def test_spectrum_amplitude_and_offset():
    t, v = record(0, 0)
    spacing, spectrum = coherent_spectrum(t, v, SETTLE, RECORD)
    assert spacing == pytest.approx(5e6)
    assert spectrum[0] == pytest.approx(0.01, rel=1e-6)
    assert spectrum[20] == pytest.approx(0.025, rel=1e-6)


def test_refuses_tone_off_bin():
    t, v = record(f1=101e6)
    with pytest.raises(ValueError, match="coherent"):
        two_tone_im3(t, v, 101e6, 110e6, SETTLE, RECORD)


def test_refuses_short_record():
    t, v = record()
    with pytest.raises(ValueError):
        two_tone_im3(t[:4000], v[:4000], 100e6, 110e6, SETTLE, RECORD)


def test_refuses_uneven_steps():
    t, v = record()
    t = t.copy()
    t[100] += STEP / 3
    with pytest.raises(ValueError, match="uniformly"):
        two_tone_im3(t, v, 100e6, 110e6, SETTLE, RECORD)


@pytest.mark.parametrize("bad", [None, "text", [0.0, 1.0]])
def test_refuses_missing_record(bad):
    t, _ = record()
    with pytest.raises(ValueError):
        two_tone_im3(t, bad, 100e6, 110e6, SETTLE, RECORD)


def test_refuses_missing_tone():
    t = np.arange(0, SETTLE + RECORD + STEP / 2, STEP)
    v = 0.025 * np.sin(2 * np.pi * 100e6 * t)
    with pytest.raises(ValueError, match="tone"):
        two_tone_im3(t, v, 100e6, 110e6, SETTLE, RECORD)
