"""Transient waveforms written by ngspice and the events read from them."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform is missing, garbled, or lacks the event a figure needs."""


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time and each named vector as arrays. Every name must be present,
    every value a finite number, and time strictly increasing.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError("can't read waveform file %s: %s" % (path, error)) from None
    if not header or header[0].lower() != "time":
        raise MeasurementError("%s does not start with a time column header" % path)
    columns = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError("%s has no column %s" % (path, ", ".join(missing)))
    if len(rows) < 2:
        raise MeasurementError("%s holds fewer than two time points" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError("%s has a line that is not numbers" % path) from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise MeasurementError("%s has lines of unequal length" % path)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s holds a value that is not finite" % path)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("%s has time that does not increase" % path)
    result = {"time": time}
    for name in names:
        result[name] = data[:, columns.index(name.lower())]
    return result


def crossings(time, signal, level, edge, after=-math.inf, before=math.inf):
    """Interpolated times inside (after, before) at which signal crosses level on an edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError("edge must be rise or fall, not %r" % (edge,))
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times > after) & (times < before)]


def first_crossing(time, signal, level, edge, after=-math.inf, before=math.inf, what="crossing"):
    """First crossing inside (after, before), or MeasurementError if there is none."""
    times = crossings(time, signal, level, edge, after, before)
    if times.size == 0:
        raise MeasurementError("no %s between %.3g s and %.3g s" % (what, after, before))
    return float(times[0])


def count_crossings(time, signal, level, edge, after=-math.inf, before=math.inf):
    return int(crossings(time, signal, level, edge, after, before).size)


def value_at(time, signal, at):
    """Signal interpolated at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError("%.3g s lies outside the record (%.3g s to %.3g s)"
                               % (at, time[0], time[-1]))
    return float(np.interp(at, time, signal))


def entered_band(time, error, limit, after, before):
    """Time after which |error| stays within limit up to `before`.

    Raises MeasurementError if the error is still outside the band at `before`.
    """
    window = (time > after) & (time <= before)
    if not np.any(window):
        raise MeasurementError("no samples between %.3g s and %.3g s" % (after, before))
    t = time[window]
    outside = np.abs(error[window]) > limit
    if outside[-1]:
        raise MeasurementError("error is still outside %.3g at %.3g s" % (limit, before))
    if not np.any(outside):
        return float(after)
    last = np.nonzero(outside)[0][-1]
    return float(t[last + 1])


def fall_time(time, signal, reference, after, high=0.9, low=0.1, what="fall"):
    """Time for signal to fall from high to low shares of reference, first fall after `after`.

    Returns the fall time and the instant of the high crossing.
    """
    reference = float(reference)
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError("%s: reference %r must be a positive number" % (what, reference))
    if not 0 < low < high < 1:
        raise MeasurementError("%s: shares must satisfy 0 < low < high < 1" % what)
    start = first_crossing(time, signal, high * reference, "fall", after=after,
                           what="%s through %.0f%%" % (what, 100 * high))
    end = first_crossing(time, signal, low * reference, "fall", after=start,
                         what="%s through %.0f%%" % (what, 100 * low))
    return end - start, start


def peak_over_pct(time, signal, reference, after, before):
    """Highest value of signal inside [after, before], in percent over reference."""
    reference = float(reference)
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError("reference %r must be a positive number" % (reference,))
    window = (time >= after) & (time <= before)
    if not np.any(window):
        raise MeasurementError("no samples between %.3g s and %.3g s" % (after, before))
    return 100 * (float(np.max(signal[window])) / reference - 1)


def falls_after_first_rise(time, signal, level):
    """Falls of a logic signal after its first rise.

    A logic output can start at its undefined level, so a fall before the first rise is no event.
    """
    rises = crossings(time, signal, level, "rise")
    if rises.size == 0:
        return rises
    return crossings(time, signal, level, "fall", after=rises[0])


def first_pause(time, signal, level, span):
    """First pause of a clock: its last edge before a gap longer than span and its first edge after.

    Raises MeasurementError if the clock never pauses, or if it never runs again.
    """
    edges = np.sort(np.concatenate([crossings(time, signal, level, "rise"),
                                    crossings(time, signal, level, "fall")]))
    if edges.size == 0:
        raise MeasurementError("the clock has no edges")
    gaps = np.nonzero(np.diff(edges) > span)[0]
    if gaps.size == 0:
        if time[-1] - edges[-1] > span:
            raise MeasurementError("the clock stops at %.3g s and never runs again" % edges[-1])
        raise MeasurementError("the clock never pauses for %.3g s" % span)
    return float(edges[gaps[0]]), float(edges[gaps[0] + 1])


def samples_between(time, signal, after, before):
    """Samples of signal inside [after, before], which the record must cover."""
    if after > before:
        raise MeasurementError("window from %.3g s to %.3g s is reversed" % (after, before))
    if after < time[0] or before > time[-1]:
        raise MeasurementError("%.3g s to %.3g s lies outside the record (%.3g s to %.3g s)"
                               % (after, before, time[0], time[-1]))
    inside = (time >= after) & (time <= before)
    if not np.any(inside):
        raise MeasurementError("no samples between %.3g s and %.3g s" % (after, before))
    return signal[inside]
