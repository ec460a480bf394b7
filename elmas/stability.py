"""Loop gain from a two-injection probe, and its phase margin."""

import numpy as np


class StabilityError(ValueError):
    """The loop gain does not allow a phase margin to be read."""


def loop_gain(voltage_ratio, current_ratio):
    """Combine the two injections into the loop gain (Middlebrook's formula).

    voltage_ratio is -v(driver side) / v(load side) with the series source injecting, and
    current_ratio is i(into driver side) / i(into load side) with the shunt source injecting.
    For negative feedback the result is positive at low frequency.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity crossing of |gain|, and that frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain.shape:
        raise StabilityError("frequency and gain must be equal 1-D arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StabilityError("frequency must rise and stay positive")
    if not np.all(np.isfinite(gain)):
        raise StabilityError("the loop gain has non-finite points")

    magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise StabilityError("loop gain is %.1f dB at %.3g Hz, below unity from the start"
                             % (magnitude[0], frequency[0]))
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise StabilityError("loop gain stays above unity up to %.3g Hz" % frequency[-1])
    index = below[0]

    # Unwrap from the low end, where a negative-feedback loop sits near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.floor(phase[0] / 360 + 0.5)
    if abs(phase[0]) > 90:
        raise StabilityError("loop gain starts at %.0f degrees: positive feedback" % phase[0])

    # Interpolate in log frequency between the points around the crossing
    low, high = index - 1, index
    share = magnitude[low] / (magnitude[low] - magnitude[high])
    log_f = np.log10(frequency[low]) + share * (np.log10(frequency[high]) - np.log10(frequency[low]))
    crossing_phase = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + crossing_phase, 10 ** log_f
