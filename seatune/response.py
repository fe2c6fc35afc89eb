# ==============================================================================
# response.py  Ideal first-order section and its -90 degree point
# ==============================================================================

import math

import numpy as np

# gm*Rx of the conveyor in each mode
GM_RX = {"allpass": 2.0, "lowpass": 1.0}


def first_order(frequency, pole_hz, mode):
    """K = (1 - s/wp (gm Rx - 1)) / (1 + s/wp)."""
    if mode not in GM_RX:
        raise ValueError(f"unknown mode {mode!r} (have {', '.join(GM_RX)})")
    if not pole_hz > 0:
        raise ValueError(f"pole {pole_hz} Hz is not positive")
    s_over_wp = 1j * np.asarray(frequency, dtype=float) / pole_hz
    return (1 - s_over_wp * (GM_RX[mode] - 1)) / (1 + s_over_wp)


def minus90_hz(frequencies, response):
    """First -90 degree crossing of the unwrapped phase, interpolated on log f."""
    frequencies = np.asarray(frequencies, dtype=float)
    phase = np.degrees(np.unwrap(np.angle(np.asarray(response))))
    if len(frequencies) != len(phase) or len(phase) < 2:
        raise ValueError("frequencies and response differ in length or are too short")
    if not (np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(phase)):
        raise ValueError("response holds NaN")

    below = np.flatnonzero(phase <= -90.0)
    if len(below) == 0 or below[0] == 0:
        raise ValueError("phase does not cross -90 degrees in the sweep")

    # Interpolate on log f, since AC sweeps are logarithmic.
    index = below[0]
    low, high = np.log(frequencies[index - 1]), np.log(frequencies[index])
    fraction = (-90.0 - phase[index - 1]) / (phase[index] - phase[index - 1])
    return float(math.exp(low + fraction * (high - low)))

