"""Trip threshold from a load ramp."""

import math

import numpy as np

NOMINAL_THRESHOLD_MA = 40.0


class ThresholdError(ValueError):
    """A waveform can't give the measurement asked of it."""


def _series(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ThresholdError("waveform is not numeric") from None
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ThresholdError("time and values must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ThresholdError("waveform has non-finite points")
    if np.any(np.diff(time) <= 0):
        raise ThresholdError("time must rise at every point")
    return time, values


def _instant(time, instant, what):
    instant = float(instant)
    if not time[0] <= instant <= time[-1]:
        raise ThresholdError("%s at %.4g s is outside the waveform (%.4g s to %.4g s)"
                             % (what, instant, time[0], time[-1]))
    return instant


def value_at(time, values, instant):
    """Linear interpolation of a waveform at one instant."""
    time, values = _series(time, values)
    return float(np.interp(_instant(time, instant, "instant"), time, values))


def window_average(time, values, start, stop):
    """Time average of a waveform from start to stop, trapezoidal."""
    time, values = _series(time, values)
    start = _instant(time, start, "window start")
    stop = _instant(time, stop, "window stop")
    if stop <= start:
        raise ThresholdError("window stop %.4g s is not after its start %.4g s" % (stop, start))
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def exceeds(time, values, level, start):
    """True if the waveform is above level anywhere from start on."""
    time, values = _series(time, values)
    start = _instant(time, start, "start")
    after = time >= start
    return bool(value_at(time, values, start) > level or np.any(values[after] > level))


def rising_crossing(time, values, level, start):
    """Instant of the first rising crossing of level after start, interpolated.

    The waveform must be below level at start, so an edge that came before start is never
    taken for the crossing.
    """
    time, values = _series(time, values)
    start = _instant(time, start, "start")
    if value_at(time, values, start) >= level:
        raise ThresholdError("waveform is already at %.4g, above %.4g, at %.4g s"
                             % (value_at(time, values, start), level, start))
    index = np.nonzero((time > start) & (values >= level))[0]
    if index.size == 0:
        raise ThresholdError("waveform never rises through %.4g after %.4g s" % (level, start))
    high = index[0]
    low = high - 1
    if time[low] < start:
        t_low, v_low = start, value_at(time, values, start)
    else:
        t_low, v_low = time[low], values[low]
    share = (level - v_low) / (values[high] - v_low)
    return float(t_low + share * (time[high] - t_low))


def threshold_at_crossing(time, trip, load, level, start):
    """Load at the first rising crossing of trip through level after start."""
    crossing = rising_crossing(time, trip, level, start)
    return value_at(time, load, crossing), crossing


def untrimmed_error_pct(threshold_ma, nominal_ma=NOMINAL_THRESHOLD_MA):
    """Error of a threshold against the nominal, in percent."""
    try:
        threshold_ma = float(threshold_ma)
    except (TypeError, ValueError):
        raise ThresholdError("threshold %r is not a number" % (threshold_ma,)) from None
    if not math.isfinite(threshold_ma) or threshold_ma <= 0:
        raise ThresholdError("threshold %r mA is not a positive current" % threshold_ma)
    return 100.0 * (threshold_ma / nominal_ma - 1.0)
