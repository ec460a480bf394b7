import os

import numpy as np
import pytest

from benches import whole_guard
from elmas.flow_reports import FlowReportError
from elmas.waveform import MeasurementError

POWER_CASE = os.path.join(os.path.dirname(__file__), "cases", "flow", "power.rpt")

VIN = 1.2
US = 1e-6


def record(end_us):
    return np.arange(0.0, end_us * US, 5e-9)


def pulses(time, spans_us, high=VIN):
    signal = np.zeros_like(time)
    for start, stop in spans_us:
        signal[(time >= start * US) & (time < stop * US)] = high
    return signal


def guard_wave(trip_spans=((18.65, 28.65), (46.65, 56.65), (66.9, 76.9)),
               full_spans=((13.65, 18.65), (38.65, 46.65), (66.65, 66.9)), core_ok_from=31.0):
    time = record(80)
    vcore = np.full_like(time, VIN)
    vcore[(time >= 18.65 * US) & (time < core_ok_from * US)] = 0.5
    return {
        "time": time,
        "vin": np.full_like(time, VIN),
        "vcore": vcore,
        "trip": pulses(time, trip_spans),
        "sw_full": pulses(time, full_spans),
        "iload": 10e-3 + pulses(time, [(18, 20), (46, 80)], 50e-3),
    }


def test_guard_figures_of_a_good_record():
    figures = whole_guard.guard(guard_wave())
    assert figures["trip_delay_us"] == pytest.approx(0.65, abs=0.01)
    assert figures["hold_off_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_margin_us"] == pytest.approx(38.65 - 31.0, abs=0.01)
    assert figures["restart_error_pct"] == pytest.approx(0.0)
    assert figures["retry_overcurrent_ok"] == 1
    assert figures["function_ok"] == 1


def test_guard_fails_a_short_hold_off():
    wave = guard_wave(trip_spans=((18.65, 23.65), (46.65, 56.65), (66.9, 76.9)))
    assert whole_guard.guard(wave)["function_ok"] == 0


def test_guard_fails_a_late_trip():
    wave = guard_wave(trip_spans=((20.9, 30.9), (46.65, 56.65), (66.9, 76.9)))
    figures = whole_guard.guard(wave)
    assert figures["trip_delay_us"] == pytest.approx(2.9, abs=0.01)
    assert figures["function_ok"] == 0


def test_guard_fails_a_core_that_is_still_low_after_sw_full():
    figures = whole_guard.guard(guard_wave(core_ok_from=40.0))
    assert figures["settle_margin_us"] == pytest.approx(38.65 - 40.0, abs=0.01)
    assert figures["function_ok"] == 0


def test_guard_reports_a_retry_that_stays_on_into_the_fault():
    wave = guard_wave(trip_spans=((18.65, 28.65), (46.65, 56.65)))
    assert whole_guard.guard(wave)["retry_overcurrent_ok"] == 0


def test_guard_without_a_trip_fails():
    with pytest.raises(MeasurementError):
        whole_guard.guard(guard_wave(trip_spans=()))


def trip_wave(step_us=22.36, off_us=23.2, retry_trip=True, fall_ns=30.0, overshoot=0.05):
    time = record(38)
    trip_spans = [(23.1, 33.1)] + ([(33.6, 38)] if retry_trip else [])
    switch_on = pulses(time, [(0, off_us)] + ([] if retry_trip else [(33.1, 38)]), 1.0)

    # Linear fall of the switch current from 100% to 0 over fall_ns, ending at off_us
    ramp = np.clip((off_us * US - time) / (fall_ns * 1e-9), 0.0, 1.0)
    switch_on = np.where(time < (off_us - 0.1) * US, switch_on, ramp)
    if not retry_trip:
        switch_on = np.maximum(switch_on, pulses(time, [(33.1, 38)], 1.0))
    vin = np.full_like(time, VIN)
    vin[(time > off_us * US) & (time < (off_us + 0.01) * US)] = VIN + overshoot
    return {
        "time": time,
        "vin": vin,
        "level": np.full_like(time, VIN),
        "trip": pulses(time, trip_spans),
        "iload": 10e-3 + pulses(time, [(step_us, 25)], 190e-3),
        "isupply": switch_on * (10e-3 + pulses(time, [(step_us, 25)], 190e-3)),
        "phi_amp": pulses(time, [(16.55, 22.35), (22.95, 28.85)]),
        "phi_az": pulses(time, [(22.45, 22.85)]),
        "short": pulses(time, [(27, 38)]),
    }


def test_trip_response_from_the_step_to_the_switch_current():
    figures = whole_guard.trip(trip_wave())
    assert figures["response_us"] == pytest.approx(23.2 - 22.36, abs=0.01)
    assert figures["retry_short_ok"] == 1
    assert figures["short_trip_us"] == pytest.approx(0.5, abs=0.01)


def test_trip_turnoff_is_ninety_to_ten_percent_of_the_supply_current():
    figures = whole_guard.trip(trip_wave(fall_ns=30.0))
    assert figures["on_current_ma"] == pytest.approx(200.0, rel=1e-3)
    assert figures["turnoff_ns"] == pytest.approx(24.0, abs=0.5)
    assert whole_guard.trip(trip_wave(fall_ns=60.0))["turnoff_ns"] == pytest.approx(48.0, abs=0.5)


def test_trip_vin_peak_is_percent_over_the_source_level():
    assert whole_guard.trip(trip_wave(overshoot=0.12))["vin_peak_pct"] == pytest.approx(10.0)
    assert whole_guard.trip(trip_wave(overshoot=0.24))["vin_peak_pct"] == pytest.approx(20.0)


def test_trip_without_the_source_level_fails(tmp_path, monkeypatch):
    wave = trip_wave()
    columns = [name for name in wave if name not in ("time", "level")]
    rows = np.column_stack([wave["time"]] + [wave[name] for name in columns])
    np.savetxt(tmp_path / "trip.dat", rows, header=" ".join(["time"] + columns), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert whole_guard.main(["whole_guard", "trip"]) == 1


def test_trip_reports_a_retry_that_stays_on_into_the_short():
    assert whole_guard.trip(trip_wave(retry_trip=False))["retry_short_ok"] == 0


def test_trip_rejects_a_step_outside_the_hold_window():
    with pytest.raises(MeasurementError):
        whole_guard.trip(trip_wave(step_us=20.0))


def test_load_steps_counts_every_trip():
    time = record(25)
    wave = {"time": time, "vin": np.full_like(time, VIN), "vcore": np.full_like(time, VIN),
            "trip": pulses(time, [(5, 6), (20, 21)]), "sw_full": pulses(time, [(13.65, 25)])}
    assert whole_guard.load_steps(wave)["trips"] == 2
    wave["trip"] = np.zeros_like(time)
    assert whole_guard.load_steps(wave)["trips"] == 0


def test_scr_error_twenty_microseconds_after_the_retry():
    time = record(47.5)
    vcore = np.full_like(time, VIN)
    vcore[time >= 46.0 * US] = 1.14
    wave = {"time": time, "vin": np.full_like(time, VIN), "vcore": vcore,
            "trip": pulses(time, [(16.5, 26.5)]), "trigger": pulses(time, [(16, 16.05)], 1.0),
            "isupply": 10e-3 + pulses(time, [(16.01, 16.5)], 0.3),
            "scr_state": pulses(time, [(16.01, 16.6)], 1.0)}
    figures = whole_guard.scr(wave)
    assert figures["core_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["latched_ma"] == pytest.approx(310.0)
    assert figures["latched_margin_pct"] == pytest.approx(100 * (310.0 / 48.54 - 1), abs=0.1)
    assert figures["scr_state"] == pytest.approx(0.0)


def test_quiescent_is_the_mean_over_one_frame():
    time = record(21.5)
    isupply = np.where(time < 14 * US, 1e-3, 45e-6)
    isupply[(time > 16 * US) & (time < 16.64 * US)] += 10e-6
    wave = {"time": time, "vin": np.full_like(time, VIN), "isupply": isupply,
            "sw_full": pulses(time, [(13.65, 21.5)])}
    figures = whole_guard.quiescent(wave, POWER_CASE)
    assert figures["analog_ua"] == pytest.approx(46.0, abs=0.02)
    assert figures["logic_ua"] == pytest.approx(15.5, abs=0.001)
    assert figures["iq_ua"] == pytest.approx(61.5, abs=0.02)


def test_quiescent_fails_without_the_power_report(tmp_path, monkeypatch, capsys):
    time = record(21.5)
    wave = {"time": time, "vin": np.full_like(time, VIN), "isupply": np.full_like(time, 45e-6),
            "sw_full": pulses(time, [(13.65, 21.5)])}
    with pytest.raises(FlowReportError):
        whole_guard.quiescent(wave, str(tmp_path / "power.rpt"))
    garbled = tmp_path / "power.rpt"
    garbled.write_text(open(POWER_CASE).read().replace("Total ", "Totl "))
    with pytest.raises(FlowReportError):
        whole_guard.quiescent(wave, str(garbled))

    # Run the post script on a good record with the report missing
    columns = np.column_stack([time, wave["vin"], wave["isupply"], wave["sw_full"]])
    np.savetxt(tmp_path / "quiescent.dat", columns, header="time vin isupply sw_full",
               comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(whole_guard, "POWER_REPORT", str(tmp_path / "missing.rpt"))
    assert whole_guard.main(["whole_guard", "quiescent"]) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.setattr(whole_guard, "POWER_REPORT", POWER_CASE)
    assert whole_guard.main(["whole_guard", "quiescent"]) == 0
    out = capsys.readouterr().out
    assert "analog_ua = 45\n" in out and "logic_ua = 15.5\n" in out and "iq_ua = 60.5\n" in out


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert whole_guard.main(["whole_guard", "guard"]) == 1
    assert "function_ok" not in capsys.readouterr().out
    assert whole_guard.main(["whole_guard", "nothing"]) == 2
