import math

import numpy as np
import pytest

from elmas.waveform import (MeasurementError, count_crossings, crossings, entered_band,
                            falls_after_first_rise, fall_time, first_crossing, first_pause,
                            peak_over_pct, read_wrdata, samples_between, value_at)


def triangle():
    time = np.linspace(0.0, 2.0, 201)
    return time, np.where(time <= 1.0, time, 2.0 - time)


def test_crossing_times_on_both_edges():
    time, signal = triangle()
    assert crossings(time, signal, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, "fall") == pytest.approx([1.75])


def test_crossing_of_a_level_between_samples_is_interpolated():
    time = np.array([0.0, 1.0])
    assert crossings(time, np.array([0.0, 4.0]), 1.0, "rise") == pytest.approx([0.25])


def test_crossings_keep_only_those_strictly_inside_the_window():
    time = np.linspace(0.0, 4.0, 401)
    signal = np.where(time % 2.0 <= 1.0, time % 2.0, 2.0 - time % 2.0)
    assert crossings(time, signal, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert crossings(time, signal, 0.5, "rise", after=1.0) == pytest.approx([2.5])
    assert crossings(time, signal, 0.5, "rise", before=2.0) == pytest.approx([0.5])
    assert crossings(time, signal, 0.5, "fall", after=1.5, before=3.5) == pytest.approx([])
    assert crossings(time, signal, 0.5, "fall", after=1.0, before=4.0) == pytest.approx([1.5, 3.5])


def test_first_crossing_honours_the_window_and_fails_without_one():
    time, signal = triangle()
    assert first_crossing(time, signal, 0.5, "fall", after=1.0) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        first_crossing(time, signal, 0.5, "rise", after=1.0)
    with pytest.raises(MeasurementError):
        first_crossing(time, signal, 2.0, "rise")


def test_unknown_edge_fails():
    time, signal = triangle()
    with pytest.raises(MeasurementError):
        crossings(time, signal, 0.5, "up")


def test_count_crossings_of_a_square_wave():
    time = np.linspace(0.0, 10.0, 10001)
    square = (np.floor(time) % 2 == 1).astype(float)
    assert count_crossings(time, square, 0.5, "rise") == 5
    assert count_crossings(time, square, 0.5, "fall") == 5
    assert count_crossings(time, square, 0.5, "rise", after=2.5, before=6.5) == 2


def test_value_at_interpolates_and_rejects_times_outside():
    time, signal = triangle()
    assert value_at(time, signal, 0.333) == pytest.approx(0.333)
    with pytest.raises(MeasurementError):
        value_at(time, signal, 2.5)


def test_entered_band_of_an_exponential_settling():
    tau = 1e-6
    time = np.linspace(0.0, 10e-6, 100001)
    error = np.exp(-time / tau)
    expected = tau * math.log(50)
    assert entered_band(time, error, 0.02, 0.0, 10e-6) == pytest.approx(expected, rel=1e-3)
    assert entered_band(time, -error, 0.02, 0.0, 10e-6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasurementError):
        entered_band(time, error, 0.02, 0.0, 2e-6)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata_by_name(tmp_path):
    path = write(tmp_path / "a.dat", " time  vin  trip \n 0 1.2 0\n 1e-9 1.2 1.1\n")
    wave = read_wrdata(path, ["trip", "vin"])
    assert wave["trip"] == pytest.approx([0.0, 1.1])
    assert wave["vin"] == pytest.approx([1.2, 1.2])
    assert wave["time"] == pytest.approx([0.0, 1e-9])


@pytest.mark.parametrize("text", [
    " time vin\n 0 1.2\n 1e-9 1.2\n",
    " time vin trip\n 0 1.2 0\n 1e-9 1.2 nope\n",
    " time vin trip\n 0 1.2 0\n 1e-9 1.2\n",
    " time vin trip\n 0 1.2 0\n 0 1.2 1\n",
    " time vin trip\n 0 1.2 0\n 1e-9 nan 1\n",
    " time vin trip\n 0 1.2 0\n",
    "",
])
def test_read_wrdata_rejects_missing_or_garbled_data(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path / "bad.dat", text), ["vin", "trip"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(str(tmp_path / "none.dat"), ["vin"])


def falling_ramp(fall_ns, rising=False):
    time = np.linspace(0.0, 100e-9, 1001)
    share = np.clip((60e-9 - time) / (fall_ns * 1e-9), 0.0, 1.0)
    return time, 0.2 * ((1 - share) if rising else share)


def test_fall_time_of_a_linear_ramp():
    time, current = falling_ramp(30.0)
    duration, start = fall_time(time, current, 0.2, 0.0)
    assert duration == pytest.approx(24e-9, rel=1e-3)
    assert start == pytest.approx(33e-9, rel=1e-3)


def test_fall_time_follows_the_ramp_and_the_shares():
    time, current = falling_ramp(15.0)
    assert fall_time(time, current, 0.2, 0.0)[0] == pytest.approx(12e-9, rel=1e-3)
    time, current = falling_ramp(30.0)
    assert fall_time(time, current, 0.2, 0.0, high=0.8, low=0.2)[0] == pytest.approx(18e-9, rel=1e-3)


def test_fall_time_of_a_rising_edge_fails():
    time, current = falling_ramp(30.0, rising=True)
    with pytest.raises(MeasurementError):
        fall_time(time, current, 0.2, 0.0)


def test_fall_time_needs_a_positive_reference_and_a_fall_after_the_start():
    time, current = falling_ramp(30.0)
    for reference in (0.0, -0.2, float("nan")):
        with pytest.raises(MeasurementError):
            fall_time(time, current, reference, 0.0)
    with pytest.raises(MeasurementError):
        fall_time(time, current, 0.2, 70e-9)
    with pytest.raises(MeasurementError):
        fall_time(time, current, 0.2, 0.0, high=0.1, low=0.9)


def test_peak_over_reference_in_percent():
    time = np.linspace(0.0, 1.0, 101)
    vin = np.where((time > 0.5) & (time < 0.6), 1.32, 1.2)
    assert peak_over_pct(time, vin, 1.2, 0.0, 1.0) == pytest.approx(10.0)
    assert peak_over_pct(time, 2 * vin - 1.2, 1.2, 0.0, 1.0) == pytest.approx(20.0)
    assert peak_over_pct(time, vin, 1.2, 0.0, 0.4) == pytest.approx(0.0)


def test_peak_of_a_dip_is_negative():
    time = np.linspace(0.0, 1.0, 101)
    vin = np.where(time > 0.5, 1.08, 1.1)
    assert peak_over_pct(time, vin, 1.2, 0.6, 1.0) == pytest.approx(-10.0)


def test_peak_needs_samples_and_a_positive_reference():
    time = np.linspace(0.0, 1.0, 101)
    vin = np.full_like(time, 1.2)
    with pytest.raises(MeasurementError):
        peak_over_pct(time, vin, 1.2, 2.0, 3.0)
    with pytest.raises(MeasurementError):
        peak_over_pct(time, vin, 0.0, 0.0, 1.0)


def test_peak_takes_the_highest_bump_in_either_order():
    time = np.linspace(0.0, 1.0, 1001)
    early = (time > 0.2) & (time < 0.25)
    late = (time > 0.7) & (time < 0.75)
    first_high = np.where(early, 1.32, np.where(late, 1.26, 1.2))
    last_high = np.where(early, 1.26, np.where(late, 1.32, 1.2))
    assert peak_over_pct(time, first_high, 1.2, 0.0, 1.0) == pytest.approx(10.0)
    assert peak_over_pct(time, last_high, 1.2, 0.0, 1.0) == pytest.approx(10.0)


def logic(time, spans, start=0.0):
    signal = np.full_like(time, start)
    for begin, end in spans:
        signal[(time >= begin) & (time < end)] = 1.0
    return signal


def test_falls_after_first_rise_skip_a_start_at_the_undefined_level():
    time = np.linspace(0.0, 10.0, 1001)
    signal = logic(time, [(2.0, 4.0), (6.0, 8.0)])
    signal[time < 0.5] = 0.6
    assert falls_after_first_rise(time, signal, 0.5) == pytest.approx([4.0, 8.0], abs=0.01)
    assert count_crossings(time, signal, 0.5, "fall") == 3


def test_falls_after_first_rise_of_a_signal_that_never_rises():
    time = np.linspace(0.0, 10.0, 1001)
    assert falls_after_first_rise(time, np.zeros_like(time), 0.5).size == 0
    assert falls_after_first_rise(time, logic(time, [(0.0, 3.0)], 0.0), 0.5).size == 0


def clock(time, stop=None, restart=None, period=1.0):
    phase = np.mod(time, period) < period / 2
    signal = np.where(phase, 1.0, 0.0)
    if stop is not None:
        signal[(time >= stop) & (time < (restart if restart is not None else np.inf))] = 0.0
    return signal


def test_first_pause_gives_the_last_edge_before_the_stop_and_the_restart():
    time = np.linspace(0.0, 40.0, 40001)
    last, first = first_pause(time, clock(time, 10.7, 14.0), 0.5, 2.0)
    assert last == pytest.approx(10.5, abs=0.002)
    assert first == pytest.approx(14.0, abs=0.002)
    last, first = first_pause(time, clock(time, 20.7, 31.0), 0.5, 2.0)
    assert (last, first) == pytest.approx((20.5, 31.0), abs=0.002)


def test_first_pause_fails_without_a_pause_or_a_restart():
    time = np.linspace(0.0, 40.0, 40001)
    with pytest.raises(MeasurementError, match="never pauses"):
        first_pause(time, clock(time), 0.5, 2.0)
    with pytest.raises(MeasurementError, match="never runs again"):
        first_pause(time, clock(time, 10.7), 0.5, 2.0)
    with pytest.raises(MeasurementError, match="no edges"):
        first_pause(time, np.zeros_like(time), 0.5, 2.0)


def test_first_pause_ignores_gaps_shorter_than_the_span():
    time = np.linspace(0.0, 40.0, 40001)
    signal = clock(time, 5.0, 6.0)
    signal = np.minimum(signal, clock(time, 20.0, 25.0) + 0.0)
    last, first = first_pause(time, signal, 0.5, 2.0)
    assert (last, first) == pytest.approx((19.5, 25.0), abs=0.002)


def test_samples_between_cover_the_window():
    time = np.linspace(0.0, 10.0, 11)
    assert samples_between(time, time * 2, 2.0, 4.0) == pytest.approx([4.0, 6.0, 8.0])


def test_samples_between_fail_outside_the_record_or_reversed():
    time = np.linspace(0.0, 10.0, 11)
    for after, before in ((-1.0, 4.0), (6.0, 10.5), (4.0, 2.0)):
        with pytest.raises(MeasurementError):
            samples_between(time, time, after, before)
    with pytest.raises(MeasurementError):
        samples_between(time, time, 2.5, 2.7)
