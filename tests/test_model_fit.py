"""Model parameter fits"""

import numpy as np
import pytest

from vga_measure.model_fit import (ekv_current, fit_conductance, fit_generator, fit_load_current, generator_floor,
                                   fit_stage_gain, fit_stage_response, fit_supply_branch, fit_tanh_limit,
                                   generator_current, input_noise, largest_difference, load_conductance_ratio, low_corner,
                                   stage_response, supply_branch_current)

PHI_T = 0.02585


def load_grid():
    vcn, vout = np.meshgrid(np.linspace(0.9, 1.2, 16), np.linspace(0.74, 0.83, 5))
    return vcn.ravel(), vout.ravel()


def test_load_law_known_answer():
    print("load law: EKV current with I_spec 300 uA, V_T 0.31 V, n 1.15, U 27 mV")
    vcn, vout = load_grid()
    current = ekv_current(vcn, vout, 300e-6, 0.31, 1.15, 0.027)
    result = fit_load_current(vcn, vout, current)
    assert result["n"] == pytest.approx(1.15, rel=0.02)
    assert result["u"] == pytest.approx(0.027, rel=0.02)
    assert result["v_t"] == pytest.approx(0.31, abs=0.01)
    assert result["i_spec"] == pytest.approx(300e-6, rel=0.1)
    assert result["error"] < 0.01


def test_load_law_rejects_falling_current():
    print("load law: a current that falls with vcn is refused")
    vcn, vout = load_grid()
    current = ekv_current(2.1 - vcn, vout, 300e-6, 0.31, 1.15, 0.027)
    with pytest.raises(ValueError):
        fit_load_current(vcn, vout, current)


@pytest.mark.parametrize("bad", [None, [1.0, 2.0], "text"])
def test_load_law_refuses_bad_input(bad):
    vcn, vout = load_grid()
    with pytest.raises(ValueError):
        fit_load_current(vcn, vout, bad)


def test_load_law_refuses_nan():
    vcn, vout = load_grid()
    current = ekv_current(vcn, vout, 300e-6, 0.31, 1.15, 0.027)
    current[3] = np.nan
    with pytest.raises(ValueError):
        fit_load_current(vcn, vout, current)


def test_conductance_known_answer():
    print("share: R_par 1.6 kohm, I_spec 110 uA")
    current = np.linspace(0.5e-6, 30e-6, 25)
    share = load_conductance_ratio(current, 1600.0, 110e-6, PHI_T)
    result = fit_conductance(current, share, PHI_T)
    assert result["r_par"] == pytest.approx(1600.0, rel=0.03)
    assert result["i_spec"] == pytest.approx(110e-6, rel=0.1)
    doubled = fit_conductance(current, 2 * share, PHI_T)
    assert doubled["r_par"] == pytest.approx(3200.0, rel=0.03)


def test_conductance_refuses_negative_share():
    current = np.linspace(0.5e-6, 30e-6, 25)
    share = -load_conductance_ratio(current, 1600.0, 110e-6, PHI_T)
    with pytest.raises(ValueError):
        fit_conductance(current, share, PHI_T)


def test_supply_branch_known_answer():
    print("supply branch: R_L 15 kohm, beta 2.5 mA/V2, V_TP 0.32 V, lambda 0.2")
    vcp, vout = np.meshgrid(np.linspace(0.6, 0.7, 6), np.linspace(0.6, 0.85, 10))
    vcp, vout = vcp.ravel(), vout.ravel()
    current = supply_branch_current(vcp, vout, 1.2, 1 / 15e3, 2.5e-3, 0.32, 0.2)
    result = fit_supply_branch(vcp, vout, current, 1.2)
    assert 1 / result["g_l"] == pytest.approx(15e3, rel=0.03)
    assert result["beta"] == pytest.approx(2.5e-3, rel=0.05)
    assert result["v_tp"] == pytest.approx(0.32, abs=0.005)
    assert result["lam"] == pytest.approx(0.2, abs=0.02)


def test_supply_branch_refuses_fixed_gate():
    vout = np.linspace(0.6, 0.85, 10)
    with pytest.raises(ValueError):
        fit_supply_branch(np.full(10, 0.65), vout, np.linspace(50e-6, 60e-6, 10), 1.2)


def test_generator_known_answer():
    print("generator: I_0 9 uA, m 2.1, r_hi 0.757")
    ratio = np.linspace(0.08, 0.75, 40)
    current = generator_current(ratio, 9e-6, 2.1, 0.757)
    result = fit_generator(ratio, current, 16e-6)
    assert result["slope"] == pytest.approx(2.1, rel=0.03)
    assert result["ratio_hi"] == pytest.approx(0.757, abs=0.003)
    assert result["i_0"] == pytest.approx(9e-6, rel=0.12)
    assert result["error"] < 0.01


def test_generator_floor_known_answer():
    print("generator: 60 nA standing on the law, read at the top of the range")
    ratio = np.linspace(0.08, 0.8, 60)
    current = generator_current(ratio, 9e-6, 2.1, 0.757, 60e-9)
    assert generator_floor(ratio, current, 0.75) == pytest.approx(
        60e-9 + 9e-6 * np.expm1(2.1 * 0.007), rel=5e-3)
    assert generator_floor(ratio, current, 0.78) == pytest.approx(60e-9, rel=1e-6)
    assert generator_current(0.2, 9e-6, 2.1, 0.757, 60e-9) == pytest.approx(
        generator_current(0.2, 9e-6, 2.1, 0.757) + 60e-9, rel=1e-9)


def test_generator_floor_refuses_bad_input():
    ratio = np.linspace(0.08, 0.8, 60)
    current = generator_current(ratio, 9e-6, 2.1, 0.757, 60e-9)
    with pytest.raises(ValueError, match="outside"):
        generator_floor(ratio, current, 0.85)
    with pytest.raises(ValueError, match="negative"):
        generator_floor(ratio, current - 1e-6, 0.75)
    with pytest.raises(ValueError):
        generator_floor(ratio[::-1], current, 0.75)
    with pytest.raises(ValueError):
        generator_floor(ratio, current[:-1], 0.75)


def test_generator_refuses_rising_current():
    ratio = np.linspace(0.08, 0.75, 40)
    current = generator_current(ratio[::-1], 9e-6, 2.1, 0.757)
    with pytest.raises(ValueError):
        fit_generator(ratio, current, 16e-6)


def test_stage_gain_known_answer():
    print("stage gain: A0 2.0, R_par 2.3 kohm, I_spec 32 uA")
    current = np.array([0.1e-6, 3.5e-6, 9.5e-6, 17e-6, 28e-6])
    gain = 2.0 / (1 + load_conductance_ratio(current, 2300.0, 32e-6, PHI_T))
    result = fit_stage_gain(current, gain, PHI_T)
    assert result["gain_off"] == pytest.approx(2.0, rel=0.005)
    assert result["r_par"] == pytest.approx(2300.0, rel=0.05)
    assert result["error"] < 0.01


def test_stage_gain_refuses_rising_gain():
    current = np.array([0.1e-6, 3.5e-6, 9.5e-6, 17e-6, 28e-6])
    gain = 1 + load_conductance_ratio(current, 2300.0, 32e-6, PHI_T)
    with pytest.raises(ValueError):
        fit_stage_gain(current, gain, PHI_T)


def test_tanh_limit_known_answer():
    print("compression: gain 2.0, input limit 0.27 V")
    vin = np.linspace(-0.6, 0.6, 121)
    vout = 2.0 * 0.27 * np.tanh(vin / 0.27) + 0.01
    result = fit_tanh_limit(vin, vout)
    assert result["gain"] == pytest.approx(2.0, rel=0.01)
    assert result["v_lim"] == pytest.approx(0.27, rel=0.02)
    inverted = fit_tanh_limit(vin, -vout)
    assert inverted["gain"] == pytest.approx(-2.0, rel=0.01)


def test_tanh_limit_refuses_one_sided_sweep():
    vin = np.linspace(0.01, 0.6, 60)
    with pytest.raises(ValueError):
        fit_tanh_limit(vin, np.tanh(vin))


def test_stage_response_known_answer():
    print("stage response: pole 500 MHz at G = 0, zero 250 MHz x 1.4")
    freq = np.logspace(5, 10, 101)
    gains = [2.0, 1.3, 0.8]
    responses = [stage_response(freq, g, 2.0 / g - 1, 250e6, 1.4, 500e6) for g in gains]
    result = fit_stage_response(freq, responses)
    assert result["pole_hz"] == pytest.approx(500e6, rel=0.13)
    assert result["zero_hz"] == pytest.approx(250e6, rel=0.13)
    assert result["gains"] == pytest.approx(gains, rel=0.01)
    assert result["error"] < 0.05


def test_stage_response_refuses_one_setting():
    freq = np.logspace(5, 10, 101)
    with pytest.raises(ValueError):
        fit_stage_response(freq, [stage_response(freq, 2.0, 0.0, 250e6, 1.4, 500e6)])


def test_low_corner_known_answer():
    print("offset loop: high-pass corner 0.5 MHz")
    freq = np.logspace(4, 9, 201)
    s = 1j * freq
    response = 8.0 * s / (s + 0.5e6) / (1 + s / 2e9)
    assert low_corner(freq, response) == pytest.approx(0.5e6, rel=0.01)
    assert low_corner(freq, 2 * response) == pytest.approx(0.5e6, rel=0.01)


def test_low_corner_refuses_flat_response():
    freq = np.logspace(4, 9, 201)
    with pytest.raises(ValueError):
        low_corner(freq, np.ones_like(freq))


@pytest.mark.parametrize("swap", [False, True])
def test_largest_difference_both_orders(swap):
    control = np.linspace(0.1, 0.9, 9)
    first = np.linspace(-5, 18, 9)
    second = first.copy()
    second[2] += 0.3
    second[6] -= 0.45
    if swap:
        first, second = second, first
    worst, where = largest_difference(control, first, second)
    assert worst == pytest.approx(0.45)
    assert where == pytest.approx(0.7)


def test_largest_difference_refuses_short_curve():
    with pytest.raises(ValueError):
        largest_difference(np.linspace(0.1, 0.9, 9), np.zeros(9), np.zeros(8))


def test_input_noise_known_answer():
    print("noise: 8 nV/rtHz behind 100 ohm at 27 C")
    freq = np.logspace(6, 8, 41)
    source = 4 * 1.380649e-23 * 300.15 * 100
    density = np.full_like(freq, np.sqrt(8e-9 ** 2 + source))
    assert input_noise(freq, density, 10e6, 100.0, 27) == pytest.approx(8e-9, rel=0.001)
    assert input_noise(freq, 2 * density, 10e6, 100.0, 27) > 15e-9


def test_input_noise_refuses_point_outside_sweep():
    freq = np.logspace(6, 8, 41)
    with pytest.raises(ValueError):
        input_noise(freq, np.full_like(freq, 8e-9), 1e9, 100.0, 27)
