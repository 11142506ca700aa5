"""Phase margin from the loop gain that a Tian probe bench writes with wrdata."""

import numpy as np

from wrdata import read_columns


def read_loop(path):
    """Return frequency and complex loop gain from a file of the loop's real and imaginary parts."""
    frequency, (real, imaginary) = read_columns(path, 2)
    if len(frequency) < 20 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: not a rising frequency sweep of 20 points or more")
    return frequency, real + 1j * imaginary


def phase_margin(frequency, loop):
    """Return (dc gain, unity-gain frequency, phase margin in degrees) at the first fall of the loop
    gain through 1. A loop that starts below 1 or never falls through 1 in the sweep is refused."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    dc_gain = loop[0].real
    if dc_gain <= 1:
        raise ValueError(f"loop gain at {frequency[0]:.3g} Hz is {dc_gain:.3g}, the loop does not regulate")
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    after = below[0]
    before = after - 1

    # log-log interpolation between the two points around the crossing
    fraction = np.log(magnitude[before]) / (np.log(magnitude[before]) - np.log(magnitude[after]))
    crossing = np.exp(np.log(frequency[before]) + fraction * (np.log(frequency[after]) - np.log(frequency[before])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase_at = phase[before] + fraction * (phase[after] - phase[before])
    return dc_gain, crossing, 180 + phase_at
