"""Steady-tone levels and compression"""

import numpy as np

from .checks import number, series, same_length
from .spectrum import coherent_spectrum


def fundamental_vpp(t, v, freq, t_start, periods):
    """Return the peak-to-peak amplitude of the tone at freq over whole periods from t_start."""
    freq = number("freq", freq, positive=True)
    periods = number("periods", periods, positive=True)
    if periods != round(periods):
        raise ValueError(f"periods must be whole, got {periods}")
    spacing, spectrum = coherent_spectrum(t, v, t_start, periods / freq)
    index = freq / spacing
    if abs(index - round(index)) > 1e-6 or round(index) >= len(spectrum):
        raise ValueError(f"the tone at {freq:g} Hz is not on a bin of {spacing:g} Hz")
    return 2 * float(spectrum[int(round(index))])


def compression_point(inputs, outputs, drop_db=1.0):
    """Interpolate the output level where the gain has fallen by drop_db.

    The gain of the smallest input is the reference. Levels are taken in
    rising input order, and the output is interpolated linearly in compression
    between the first level at or beyond drop_db and the one below it.
    """
    inputs = series("inputs", inputs)
    outputs = series("outputs", outputs)
    same_length(inputs=inputs, outputs=outputs)
    drop_db = number("drop_db", drop_db, positive=True)
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("every level must be positive")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("two levels have the same input")

    gains = 20 * np.log10(outputs / inputs)
    compression = gains[0] - gains
    reached = np.nonzero(compression >= drop_db)[0]
    if reached.size == 0:
        raise ValueError(f"no level compresses by {drop_db} dB (largest {compression.max():.3f} dB)")
    upper = int(reached[0])
    if upper == 0:
        raise ValueError("the reference level is already compressed")
    lower = upper - 1
    share = (drop_db - compression[lower]) / (compression[upper] - compression[lower])
    output = outputs[lower] + share * (outputs[upper] - outputs[lower])
    return {"inputs": inputs, "outputs": outputs, "gains_db": gains, "compression_db": compression,
            "output": float(output)}
