# ------------------------------------------------------------------------------
# loop.py  loop gain, unity crossing and phase margin
# ------------------------------------------------------------------------------
"""Figures of a loop gain T(f) written by an AC analysis.

T is taken with the sign that makes it positive and real at low frequency
for negative feedback, so the phase margin is 180 degrees plus its phase at
the unity crossing.
"""

from dataclasses import dataclass

import numpy as np

from nakim.measure import MeasureError


@dataclass
class Margin:
    dc_gain_db: float      # |T| at the lowest frequency
    unity_hz: float        # first frequency at which |T| falls through 1
    phase_margin_deg: float


LOW_PHASE = 135    # beyond this at the lowest frequency the loop is not negative feedback


def margin(frequency, gain):
    """Gain, unity frequency and phase margin at the first unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain) or np.any(frequency <= 0):
        raise MeasureError("a loop gain needs two or more points at positive frequencies")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LOW_PHASE:
        raise MeasureError(f"phase {phase[0]:.0f} degrees at {frequency[0]:g} Hz: positive feedback")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is under unity at {frequency[0]:g} Hz")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"the loop gain never crosses unity up to {frequency[-1]:g} Hz")
    after = below[0]
    before = after - 1

    # log-log interpolation of the crossing, phase linear in log f
    log_f = np.log10(frequency[[before, after]])
    log_m = np.log10(magnitude[[before, after]])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    unity = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    crossing_phase = phase[before] + fraction * (phase[after] - phase[before])
    return Margin(20 * np.log10(magnitude[0]), float(unity), float(180 + crossing_phase))


def worst_gain_db(gains):
    """Smallest magnitude among complex gains, in dB."""
    gains = np.abs(np.asarray(gains, dtype=complex))
    if len(gains) == 0 or np.any(gains == 0) or not np.all(np.isfinite(gains)):
        raise MeasureError("no gain, or a zero gain")
    return float(20 * np.log10(gains.min()))
