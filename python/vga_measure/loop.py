"""Loop gain by double injection"""

import numpy as np

from .checks import number, same_length, series, increasing


def loop_gain_double_injection(v_drv_vrun, v_rcv_vrun, i_probe_irun, inject_current=1.0):
    """Return the complex loop gain T from the two AC runs of a probe.

    The probe is a 0 V source Vp from drv to rcv and a current source that
    injects inject_current into rcv (Ip 0 rcv AC 1). The voltage run has
    Vp at AC 1 and Ip at AC 0, the current run the other way round.
    v_drv_vrun and v_rcv_vrun are v(drv) and v(rcv) of the voltage run,
    i_probe_irun is i(Vp) of the current run (positive from drv into rcv).
    """
    v_drv = series("v_drv_vrun", v_drv_vrun, complex_ok=True)
    v_rcv = series("v_rcv_vrun", v_rcv_vrun, complex_ok=True)
    i_probe = series("i_probe_irun", i_probe_irun, complex_ok=True)
    same_length(v_drv_vrun=v_drv, v_rcv_vrun=v_rcv, i_probe_irun=i_probe)
    inject = number("inject_current", inject_current)
    if inject == 0:
        raise ValueError("inject_current must not be zero")

    # Voltage and current return ratios
    i_load = i_probe + inject
    if np.any(np.abs(v_rcv) == 0) or np.any(np.abs(i_load) == 0):
        raise ValueError("zero voltage or current at the receiving side")
    t_voltage = -v_drv / v_rcv
    t_current = -i_probe / i_load

    # Combine the two
    denominator = t_voltage + t_current + 2
    if np.any(np.abs(denominator) == 0):
        raise ValueError("double-injection combination is singular")
    return (t_voltage * t_current - 1) / denominator


def phase_margin(freq, loop_gain):
    """Return pm_deg, ugf_hz and dc_gain_db of a loop gain T(freq).

    The phase is unwrapped from the lowest frequency, where T must have a
    positive real part (negative feedback) and a magnitude above 1.
    """
    freq = series("freq", freq, min_length=3)
    loop_gain = series("loop_gain", loop_gain, min_length=3, complex_ok=True)
    same_length(freq=freq, loop_gain=loop_gain)
    increasing("freq", freq)
    if freq[0] <= 0:
        raise ValueError("freq must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop_gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise ValueError("|T| starts at or below 1")
    if loop_gain[0].real <= 0:
        raise ValueError("T has a negative real part at the lowest frequency, so the loop is not negative feedback")

    # Unity crossing
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError("|T| never crosses 1 within the sweep")
    k = below[0]
    log_freq = np.log10(freq)
    log_mag = np.log10(magnitude)
    fraction = log_mag[k - 1] / (log_mag[k - 1] - log_mag[k])
    log_ugf = log_freq[k - 1] + fraction * (log_freq[k] - log_freq[k - 1])

    # Phase at the crossing
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_ugf = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    return {
        "pm_deg": float(180.0 + phase_ugf),
        "ugf_hz": float(10.0 ** log_ugf),
        "dc_gain_db": float(20.0 * np.log10(magnitude[0])),
    }


def smallest_margin(margins):
    """Return the name and value of the smallest of a dict of phase margins."""
    if not margins:
        raise ValueError("no margins given")
    for name, value in margins.items():
        number(f"margin of {name}", value)
    name = min(margins, key=lambda key: margins[key])
    return name, float(margins[name])
