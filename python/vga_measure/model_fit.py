"""Behavioural model parameters from block results"""

import numpy as np

from .checks import increasing, number, same_length, series

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (number("temp_c", temp_c) + 273.15) / CHARGE


def _least_squares(columns, target):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is degenerate: the data do not span its terms")
    residual = target - matrix @ solution
    return solution, residual


def ekv_current(vg, vs, i_spec, v_t, n, phi_t):
    """Forward EKV drain current of a device with its bulk at vss."""
    u = (vg - v_t - n * vs) / (2 * n * phi_t)
    return i_spec * np.log1p(np.exp(u)) ** 2


def fit_load_current(vcn, vout, current, floor=50e-9):
    """Fit the NMOS follower load's EKV law I = I_spec ln^2(1 + exp((vcn - V_T - n v)/(2 n U))).

    U is fitted too, so it takes up what the slope of the real device adds to
    phi_t. Returns i_spec, v_t, n, u and the largest relative error over the
    points above floor.
    """
    vcn = series("vcn", vcn, min_length=6)
    vout = series("vout", vout, min_length=6)
    current = series("current", current, min_length=6)
    same_length(vcn=vcn, vout=vout, current=current)
    used = current > floor
    if used.sum() < 6:
        raise ValueError(f"only {used.sum()} points carry more than {floor:g} A")
    if np.ptp(vout[used]) < 1e-3:
        raise ValueError("the output level does not vary, so the body factor cannot be fitted")

    # Search the specific current, solve the rest linearly
    best = None
    for i_spec in np.logspace(-7, -3, 161):
        q = np.sqrt(current[used] / i_spec)
        target = np.log(np.expm1(q))
        (a, b, c), residual = _least_squares(
            [vcn[used], vout[used], np.ones(used.sum())], target)
        if a <= 0 or b >= 0:
            continue
        n = -b / a
        fitted_phi = -1 / (2 * b)
        v_t = -c / a
        model = ekv_current(vcn[used], vout[used], i_spec, v_t, n, fitted_phi)
        error = np.max(np.abs(model / current[used] - 1))
        if best is None or error < best["error"]:
            best = {"i_spec": float(i_spec), "v_t": float(v_t), "n": float(n),
                    "u": float(fitted_phi), "error": float(error)}
    if best is None:
        raise ValueError("no specific current gives a rising load current")
    return best


def load_conductance_ratio(current, r_par, i_spec, phi_t):
    """Return G = g_N R_par, the NMOS loads' share against the resistors, for a load current.

    The follower's source conductance falls below I/phi_t as it leaves weak
    inversion, by the EKV factor 2/(1 + sqrt(1 + 4 I/I_spec)).
    """
    current = np.maximum(np.asarray(current, dtype=float), 0.0)
    return r_par * current / phi_t * 2 / (1 + np.sqrt(1 + 4 * current / i_spec))


def fit_conductance(current, share, phi_t, floor=0.2e-6):
    """Fit R_par and I_spec of G = R_par (I / phi_t) 2 / (1 + sqrt(1 + 4 I / I_spec)).

    share is the measured G = A0/A - 1 at each load current. Returns r_par,
    i_spec and the largest error in G over the points above floor.
    """
    current = series("current", current, min_length=4)
    share = series("share", share, min_length=4)
    same_length(current=current, share=share)
    phi_t = number("phi_t", phi_t, positive=True)
    used = current > floor
    if used.sum() < 4:
        raise ValueError(f"only {used.sum()} points carry more than {floor:g} A")
    best = None
    for i_spec in np.logspace(-6, -2, 201):
        shape = load_conductance_ratio(current[used], 1.0, i_spec, phi_t)
        r_par = float(shape @ share[used] / (shape @ shape))
        error = float(np.max(np.abs(r_par * shape - share[used])))
        if best is None or error < best["error"]:
            best = {"r_par": r_par, "i_spec": float(i_spec), "error": error}
    if best["r_par"] <= 0:
        raise ValueError("the gain falls as the load current falls: sign of the share is wrong")
    return best


def fit_supply_branch(vcp, vout, current, vdd):
    """Fit a side's vdd current, R_L in parallel with the PMOS load.

    I = g_L (vdd - v) + (beta/2) (vdd - vcp - V_TP)^2 (1 + lambda (vdd - v)).
    Returns g_l, beta, v_tp, lam and the largest error in amperes.
    """
    vcp = series("vcp", vcp, min_length=6)
    vout = series("vout", vout, min_length=6)
    current = series("current", current, min_length=6)
    same_length(vcp=vcp, vout=vout, current=current)
    vdd = number("vdd", vdd, positive=True)
    if np.ptp(vcp) < 1e-3:
        raise ValueError("vcp does not vary, so the PMOS load cannot be fitted")
    drop = vdd - vout
    best = None
    for v_tp in np.linspace(0.0, float(np.min(vdd - vcp)) - 0.01, 241):
        overdrive = vdd - vcp - v_tp
        (half_beta, half_beta_lam, g_l), residual = _least_squares(
            [overdrive ** 2, overdrive ** 2 * drop, drop], current)
        error = float(np.max(np.abs(residual)))
        if half_beta <= 0 or g_l < 0:
            continue
        if best is None or error < best["error"]:
            best = {"g_l": float(g_l), "beta": float(2 * half_beta), "v_tp": float(v_tp),
                    "lam": float(half_beta_lam / half_beta), "error": error}
    if best is None:
        raise ValueError("no threshold gives a PMOS current that rises with its gate drive and a positive R_L")
    return best


def supply_branch_current(vcp, vout, vdd, g_l, beta, v_tp, lam):
    overdrive = np.maximum(vdd - vcp - v_tp, 0.0)
    return g_l * (vdd - vout) + beta / 2 * overdrive ** 2 * (1 + lam * (vdd - vout))


def generator_current(ratio, i_0, slope, ratio_hi, floor=0.0):
    """Exponential law of the generator, I_N = I_0 (exp(m (r_hi - r)) - 1), zero above r_hi, plus a floor."""
    ratio = np.asarray(ratio, dtype=float)
    return i_0 * np.maximum(np.expm1(slope * (ratio_hi - ratio)), 0.0) + floor


def generator_floor(ratio, current, ratio_top):
    """Return the standing load current that the generator leaves at ratio_top, the top of the range.

    The law reaches zero there, so the current of the sweep at ratio_top is the
    standing part. ratio_top must lie inside the sweep.
    """
    ratio = series("ratio", ratio, min_length=2)
    current = series("current", current, min_length=2)
    same_length(ratio=ratio, current=current)
    increasing("ratio", ratio)
    ratio_top = number("ratio_top", ratio_top)
    if not ratio[0] <= ratio_top <= ratio[-1]:
        raise ValueError(f"ratio_top {ratio_top:g} lies outside the sweep")
    if np.any(current < 0):
        raise ValueError("load currents must not be negative")
    return float(np.interp(ratio_top, ratio, current))


def fit_generator(ratio, current, scale, floor=0.3e-6):
    """Fit I_0, m and r_hi of the generator's law to load currents against vctrl/vdd.

    The error of each point is taken against I + scale, so it weighs as the
    error in 1 + G does when scale is phi_t / R_par. Points below floor (the
    knee's rounding and the clamp) are left out. Returns i_0, slope, ratio_hi
    and the largest weighted error.
    """
    ratio = series("ratio", ratio, min_length=5)
    current = series("current", current, min_length=5)
    same_length(ratio=ratio, current=current)
    scale = number("scale", scale, positive=True)
    used = current > floor
    if used.sum() < 5:
        raise ValueError(f"only {used.sum()} points carry more than {floor:g} A")
    r = ratio[used]
    i = current[used]
    if np.corrcoef(r, i)[0, 1] >= 0:
        raise ValueError("the load current must fall as vctrl rises")
    best = None
    for ratio_hi in np.linspace(r.max() + 0.001, r.max() + 0.3, 300):
        x = ratio_hi - r
        for i_0 in np.logspace(-8, -3, 101):
            y = np.log1p(i / i_0)
            slope = float(x @ y / (x @ x))
            error = float(np.max(np.abs(generator_current(r, i_0, slope, ratio_hi) - i) / (i + scale)))
            if best is None or error < best["error"]:
                best = {"i_0": float(i_0), "slope": slope, "ratio_hi": float(ratio_hi), "error": error}
    return best


def fit_stage_gain(current, gain, phi_t):
    """Fit a stage's A0, R_par and I_spec of A = A0 / (1 + G(I)) to its gains at several load currents.

    1/A is linear in the share, so A0 and R_par are solved for each trial
    I_spec. Returns gain_off (A0), r_par, i_spec and the largest error in dB.
    """
    current = series("current", current, min_length=4)
    gain = series("gain", gain, min_length=4)
    same_length(current=current, gain=gain)
    phi_t = number("phi_t", phi_t, positive=True)
    if np.any(gain <= 0) or np.any(current < 0):
        raise ValueError("gains must be positive and currents not negative")
    if np.corrcoef(current, gain)[0, 1] >= 0:
        raise ValueError("the gain must fall as the load current rises")
    best = None
    for i_spec in np.logspace(-6, -2, 201):
        shape = load_conductance_ratio(current, 1.0, i_spec, phi_t)
        (inverse, slope), _ = _least_squares([np.ones_like(shape), shape], 1 / gain)
        if inverse <= 0 or slope <= 0:
            continue
        model = 1 / (inverse + slope * shape)
        error = float(np.max(np.abs(20 * np.log10(model / gain))))
        if best is None or error < best["error"]:
            best = {"gain_off": float(1 / inverse), "r_par": float(slope / inverse), "i_spec": float(i_spec),
                    "error": error}
    if best is None:
        raise ValueError("no specific current gives a positive gain and share")
    return best


def fit_tanh_limit(vin, vout, span=0.2):
    """Fit vout = A V_L tanh(vin / V_L) to a DC transfer curve.

    Uses the points whose gain has fallen by less than span (as a fraction of
    the small-signal gain), where a tanh limit describes a degenerated pair.
    Returns gain and v_lim (input-referred) with the largest error in volts.
    """
    vin = series("vin", vin, min_length=7)
    vout = series("vout", vout, min_length=7)
    same_length(vin=vin, vout=vout)
    if not (vin.min() < 0 < vin.max()):
        raise ValueError("the sweep must cross zero input")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    slope = np.gradient(vout, vin)
    centre = int(np.argmin(np.abs(vin)))
    gain = float(slope[centre])
    if gain == 0:
        raise ValueError("no gain at zero input")
    vout = vout - float(np.interp(0.0, vin, vout))
    used = np.abs(slope / gain) > 1 - span
    best = None
    for v_lim in np.logspace(-2.5, 0.5, 601):
        shape = gain * v_lim * np.tanh(vin[used] / v_lim)
        error = float(np.max(np.abs(shape - vout[used])))
        if best is None or error < best["error"]:
            best = {"gain": gain, "v_lim": float(v_lim), "error": error}
    return best


def lead_lag(freq, zero_hz, ratio):
    """Capacitive degeneration, (1 + s/z) / (1 + s/(z D))."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (2 * np.pi * zero_hz * ratio))


def stage_response(freq, gain, share, zero_hz, ratio, pole_hz):
    """A stage's response: gain, degeneration lead and an output pole at p0 (1 + G)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return gain * lead_lag(freq, zero_hz, ratio) / (1 + s / (2 * np.pi * pole_hz * (1 + share)))


def fit_stage_response(freq, responses, band=(10e6, 400e6)):
    """Fit one stage's output pole and degeneration zero to its responses at several settings.

    responses lists complex transfer functions, the first at maximum gain,
    where the loads are off (G = 0). Each other setting's share G follows from
    its gain against the first. Returns pole_hz, zero_hz, ratio, the gain of
    each setting and the largest error in dB over the band.
    """
    freq = series("freq", freq, min_length=8)
    if responses is None or len(responses) < 2:
        raise ValueError("at least two settings are needed")
    responses = [series(f"response {k}", h, min_length=8, complex_ok=True) for k, h in enumerate(responses)]
    for h in responses:
        same_length(freq=freq, response=h)
    used = (freq >= band[0]) & (freq <= band[1])
    if used.sum() < 6:
        raise ValueError("fewer than six points in the band")
    f = freq[used]
    measured = np.array([20 * np.log10(np.abs(h[used])) for h in responses])

    # Grid of pole, zero and lead ratio, broadcast over frequency
    poles = np.logspace(8.3, 10.3, 41)[:, None, None, None]
    zeros = np.logspace(7.7, 9.7, 41)[None, :, None, None]
    ratios = np.array([1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.3, 2.6, 3.0])[None, None, :, None]
    s = 2j * np.pi * f[None, None, None, :]
    lead = 20 * np.log10(np.abs((1 + s / (2 * np.pi * zeros)) / (1 + s / (2 * np.pi * zeros * ratios))))

    # Solve each setting's gain, its share from the first setting's
    gains = [10 ** (mag[0] / 20) * np.ones(lead.shape[:3]) for mag in measured]
    for _ in range(3):
        errors = []
        for k, mag in enumerate(measured):
            share = np.maximum(gains[0] / gains[k] - 1, 0.0) if k else np.zeros(lead.shape[:3])
            pole = -20 * np.log10(np.abs(1 + s / (2 * np.pi * poles * (1 + share[..., None]))))
            shape = lead + pole
            gains[k] = 10 ** (np.mean(mag - shape, axis=-1) / 20)
            errors.append(np.max(np.abs(20 * np.log10(gains[k])[..., None] + shape - mag), axis=-1))
    worst = np.max(np.array(errors), axis=0)
    index = np.unravel_index(int(np.argmin(worst)), worst.shape)
    return {
        "pole_hz": float(poles[index[0], 0, 0, 0]),
        "zero_hz": float(zeros[0, index[1], 0, 0]),
        "ratio": float(ratios[0, 0, index[2], 0]),
        "gains": [float(g[index]) for g in gains],
        "error": float(worst[index]),
    }


def low_corner(freq, response):
    """Lower -3 dB corner of a high-pass response, referred to its largest value below 100 MHz."""
    freq = series("freq", freq, min_length=4)
    magnitude = np.abs(series("response", response, min_length=4, complex_ok=True))
    same_length(freq=freq, response=magnitude)
    below = freq < 100e6
    if below.sum() < 4:
        raise ValueError("fewer than four points below 100 MHz")
    reference = float(np.max(magnitude[below]))
    top = int(np.argmax(np.where(below, magnitude, 0)))
    target = reference / np.sqrt(2)
    for k in range(top, 0, -1):
        if magnitude[k - 1] <= target < magnitude[k]:
            fraction = (np.log(magnitude[k]) - np.log(target)) / (np.log(magnitude[k]) - np.log(magnitude[k - 1]))
            return float(np.exp(np.log(freq[k]) - fraction * (np.log(freq[k]) - np.log(freq[k - 1]))))
    raise ValueError("the response never falls 3 dB below its peak within the sweep")


def input_noise(freq, density, point, source_ohms, temp_c):
    """Return the amplifier's own input-referred noise density at point, less the source resistance's."""
    freq = series("freq", freq, min_length=2)
    density = series("density", density, min_length=2)
    same_length(freq=freq, density=density)
    point = number("point", point, positive=True)
    source_ohms = number("source_ohms", source_ohms)
    if not freq[0] <= point <= freq[-1]:
        raise ValueError(f"{point:g} Hz lies outside the noise sweep")
    if np.any(density <= 0):
        raise ValueError("noise densities must be positive")
    total = float(np.exp(np.interp(np.log(point), np.log(freq), np.log(density))))
    source = 4 * BOLTZMANN * (number("temp_c", temp_c) + 273.15) * source_ohms
    if total ** 2 <= source:
        raise ValueError("the input-referred noise lies below the source resistance's own")
    return float(np.sqrt(total ** 2 - source))


def largest_difference(control, first_db, second_db):
    """Return the largest absolute difference of two gain curves and the control value where it lies."""
    control = series("control", control, min_length=2)
    first_db = series("first_db", first_db, min_length=2)
    second_db = series("second_db", second_db, min_length=2)
    same_length(control=control, first_db=first_db, second_db=second_db)
    difference = np.abs(first_db - second_db)
    worst = int(np.argmax(difference))
    return float(difference[worst]), float(control[worst])
