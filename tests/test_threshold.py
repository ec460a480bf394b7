"""Threshold measurement"""

import math

import numpy as np
import pytest

from elmas import threshold

LEVEL = 0.6


def ramp_and_trip(edge_at=4.25e-6, width=0.1e-6):
    """A 1 mA/us load ramp from 30 mA and a trip that rises through LEVEL at edge_at."""
    time = np.linspace(0, 10e-6, 1001)
    load = 30e-3 + 1e3 * time
    trip = np.clip((time - (edge_at - width / 2)) / width, 0, 1) * 2 * LEVEL
    return time, trip, load


def test_threshold_at_known_crossing():
    print("checking a crossing at 4.25 us on a 1 mA/us ramp")
    time, trip, load = ramp_and_trip()
    current, when = threshold.threshold_at_crossing(time, trip, load, LEVEL, 1e-6)
    assert when == pytest.approx(4.25e-6, abs=1e-12)
    assert current == pytest.approx(34.25e-3, abs=1e-9)


def test_crossing_is_interpolated_at_the_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.2, 1.2])
    assert threshold.rising_crossing(time, values, 0.6, 0.0) == pytest.approx(1.5)
    assert threshold.rising_crossing(time, values, 0.3, 0.0) == pytest.approx(1.25)


def test_falling_edge_is_not_a_crossing():
    time = np.linspace(0, 10, 101)
    falling = np.where(time < 5, 1.2, 0.0)
    with pytest.raises(threshold.ThresholdError, match="never rises"):
        threshold.rising_crossing(time, falling, LEVEL, 6.0)
    with pytest.raises(threshold.ThresholdError, match="already"):
        threshold.rising_crossing(time, falling, LEVEL, 0.0)


def test_edge_before_start_is_skipped():
    print("checking that a start-up edge before the search is ignored")
    time = np.linspace(0, 10, 1001)
    trip = np.where((time < 2) | (time >= 7.005), 1.2, 0.0)
    assert threshold.rising_crossing(time, trip, LEVEL, 3.0) == pytest.approx(7.005, abs=0.01)


def test_crossing_right_after_start():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.0, 1.2])
    assert threshold.rising_crossing(time, values, 0.6, 1.25) == pytest.approx(1.5)


def test_window_average():
    time = np.linspace(0, 4, 9)
    assert threshold.window_average(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)
    assert threshold.window_average(time, 2 * time, 1.25, 2.75) == pytest.approx(4.0)
    period = np.linspace(0, 1, 2001)
    assert threshold.window_average(period, 0.3 + np.sin(2 * math.pi * period), 0, 1) == \
        pytest.approx(0.3, abs=1e-6)


def test_window_outside_or_reversed_fails():
    time = np.linspace(0, 4, 9)
    with pytest.raises(threshold.ThresholdError):
        threshold.window_average(time, time, 3.0, 5.0)
    with pytest.raises(threshold.ThresholdError):
        threshold.window_average(time, time, 3.0, 1.0)


def test_exceeds_looks_only_after_start():
    time = np.linspace(0, 10, 101)
    early = np.where(time < 2, 1.2, 0.0)
    late = np.where((time > 6) & (time < 6.5), 1.2, 0.0)
    assert not threshold.exceeds(time, early, LEVEL, 3.0)
    assert threshold.exceeds(time, early, LEVEL, 1.0)
    assert threshold.exceeds(time, late, LEVEL, 3.0)


def test_untrimmed_error_sign():
    assert threshold.untrimmed_error_pct(44.0) == pytest.approx(10.0)
    assert threshold.untrimmed_error_pct(36.0) == pytest.approx(-10.0)
    assert threshold.untrimmed_error_pct(40.0) == pytest.approx(0.0)


@pytest.mark.parametrize("value", [None, "4O", float("nan"), 0.0, -40.0, float("inf")])
def test_garbled_threshold_fails(value):
    with pytest.raises(threshold.ThresholdError):
        threshold.untrimmed_error_pct(value)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.2]),
    ([0.0, 1.0, 1.0], [0.0, 0.0, 1.2]),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 1.2]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.2]),
    ([0.0], [0.0]),
    ([], []),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.0], [1.2, 1.2]]),
    ([0.0, 1.0, 2.0], ["0", "x", "1.2"]),
    (None, None),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(threshold.ThresholdError):
        threshold.rising_crossing(time, values, LEVEL, 0.0)
