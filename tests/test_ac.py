"""Band edges"""

import numpy as np
import pytest

from vga_measure.ac import band_edges

FL = 50e3
FH = 2e9


def band_pass(freq, peak_at=None, peak_db=0.0):
    s = 1j * freq
    response = (s / (s + FL)) / (1 + s / FH)
    mag_db = 20 * np.log10(np.abs(response)) + 12.0
    if peak_at is not None:
        mag_db += peak_db * np.exp(-np.log10(freq / peak_at) ** 2 / 0.01)
    return mag_db


def test_first_order_edges():
    freq = np.logspace(2, 11, 901)
    result = band_edges(freq, band_pass(freq), 10e6)
    assert result["ref_db"] == pytest.approx(12.0, abs=0.01)
    assert result["bw_hz"] == pytest.approx(FH, rel=0.01)
    assert result["fl_hz"] == pytest.approx(FL, rel=0.01)
    assert result["peaking_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0, 0.4), (0.4, 1.0)])
def test_peaking_picks_the_highest(first, second):
    freq = np.logspace(2, 11, 901)
    mag_db = band_pass(freq, 20e6, first) + band_pass(freq, 100e6, second) - band_pass(freq)
    result = band_edges(freq, mag_db, 1e6)
    assert result["peaking_db"] == pytest.approx(1.0, abs=0.03)


def test_reference_off_grid_is_interpolated():
    freq = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    mag_db = np.array([-10.0, 0.0, 0.0, -2.0, -10.0])
    result = band_edges(freq, mag_db, 3e4)
    assert result["ref_db"] == pytest.approx(0.0)
    assert result["bw_hz"] == pytest.approx(10 ** (6 + 1 / 8))
    assert result["fl_hz"] == pytest.approx(10 ** (3 + 0.7))


@pytest.mark.parametrize("f_ref", [1e2, 1e12])
def test_reference_outside_sweep_raises(f_ref):
    freq = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        band_edges(freq, band_pass(freq), f_ref)


def test_missing_crossing_raises():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(ValueError):
        band_edges(freq, band_pass(freq), 10e6)
    freq = np.logspace(2, 8, 61)
    with pytest.raises(ValueError, match="above"):
        band_edges(freq, band_pass(freq), 10e6)


@pytest.mark.parametrize("freq, mag_db", [
    ([1e3, 1e5, 1e4, 1e6], [0, 0, 0, -5]),
    ([1e3, 1e4, 1e5, 1e6], [0, 0, np.inf, -5]),
    ([1e3, 1e4, 1e5], [0, 0, -5, -6]),
    ([-1e3, 1e4, 1e5, 1e6], [0, 0, 0, -5]),
    (None, [0, 0, 0]),
])
def test_bad_input_raises(freq, mag_db):
    with pytest.raises(ValueError):
        band_edges(freq, mag_db, 2e4)


@pytest.mark.parametrize("low_db, high_db", [(0.8, 0.3), (0.3, 0.8)])
def test_peaking_counts_the_whole_sweep(low_db, high_db):
    print("a bump below and a bump above the reference: the larger one is the peaking")
    freq = np.logspace(2, 11, 901)
    mag_db = band_pass(freq, 1e6, low_db) + band_pass(freq, 200e6, high_db) - band_pass(freq)
    result = band_edges(freq, mag_db, 50e6)
    assert result["peaking_db"] == pytest.approx(max(low_db, high_db), abs=0.05)


def test_upper_edge_alone():
    print("a sweep that never reaches the lower corner still gives the upper edge")
    freq = np.logspace(6, 11, 501)
    result = band_edges(freq, band_pass(freq), 50e6, lower=False)
    assert result["bw_hz"] == pytest.approx(FH, rel=0.01)
    assert result["fl_hz"] is None
    with pytest.raises(ValueError, match="below"):
        band_edges(freq, band_pass(freq), 50e6)
