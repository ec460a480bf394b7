import os

import numpy as np
import pytest

from benches import whole_guard
from elmas.flow_reports import FlowReportError
from elmas.waveform import MeasurementError

POWER_CASE = os.path.join(os.path.dirname(__file__), "cases", "flow", "power.rpt")

VIN = 1.2
US = 1e-6

# The bridges give an undefined output half their own supply, a little above half of VIN
UNDEFINED = 0.501 * VIN


def record(end_us):
    return np.arange(0.0, end_us * US, 5e-9)


def pulses(time, spans_us, high=VIN):
    signal = np.zeros_like(time)
    for start, stop in spans_us:
        signal[(time >= start * US) & (time < stop * US)] = high
    return signal


# TRIP rises with each cut and falls 10.25 us later, at the end of OFF
def guard_wave(trip_spans=((18.4, 28.65), (46.4, 56.65), (66.9, 76.9)),
               on_spans=((3.65, 18.4), (28.65, 46.4), (56.65, 66.9)),
               full_spans=((13.65, 18.4), (38.65, 46.4), (66.65, 66.9)), core_ok_from=31.0,
               fault_spans=()):
    time = record(80)
    vcore = np.full_like(time, VIN)
    vcore[(time >= 18.4 * US) & (time < core_ok_from * US)] = 0.5
    return {
        "time": time,
        "vin": np.full_like(time, VIN),
        "vcore": vcore,
        "trip": pulses(time, trip_spans),
        "sw_full": pulses(time, full_spans),
        "sw_on": pulses(time, on_spans),
        "fault": pulses(time, fault_spans),
        "iload": 10e-3 + pulses(time, [(18, 20), (46, 80)], 50e-3),
    }


def test_guard_figures_of_a_good_record():
    figures = whole_guard.guard(guard_wave())
    assert figures["trip_delay_us"] == pytest.approx(0.4, abs=0.01)
    assert figures["hold_off_us"] == pytest.approx(10.25, abs=0.01)
    assert figures["settle_margin_us"] == pytest.approx(38.65 - 31.0, abs=0.01)
    assert figures["restart_error_pct"] == pytest.approx(0.0)
    assert figures["false_trips"] == 0
    assert figures["retry_overcurrent_ok"] == 1
    assert figures["function_ok"] == 1


def test_guard_fails_a_short_hold_off():
    wave = guard_wave(trip_spans=((18.4, 23.65), (46.4, 56.65), (66.9, 76.9)))
    assert whole_guard.guard(wave)["function_ok"] == 0


def test_guard_hold_off_is_off_and_the_synchroniser():
    # TRIP that rises only when OFF begins hides the cut for 2 to 3 clocks
    wave = guard_wave(trip_spans=((18.65, 28.65), (46.4, 56.65), (66.9, 76.9)))
    figures = whole_guard.guard(wave)
    assert figures["hold_off_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["function_ok"] == 0

    # A synchroniser with a third flop
    wave = guard_wave(trip_spans=((18.4, 28.8), (46.4, 56.65), (66.9, 76.9)))
    assert whole_guard.guard(wave)["function_ok"] == 0


def test_guard_fails_a_late_trip():
    wave = guard_wave(trip_spans=((20.9, 31.15), (46.4, 56.65), (66.9, 76.9)))
    figures = whole_guard.guard(wave)
    assert figures["trip_delay_us"] == pytest.approx(2.9, abs=0.01)
    assert figures["function_ok"] == 0


def test_guard_fails_a_core_that_is_still_low_after_sw_full():
    figures = whole_guard.guard(guard_wave(core_ok_from=40.0))
    assert figures["settle_margin_us"] == pytest.approx(38.65 - 40.0, abs=0.01)
    assert figures["function_ok"] == 0


def test_guard_counts_a_cut_with_trip_low_as_a_false_trip():
    wave = guard_wave(on_spans=((3.65, 18.4), (28.65, 40.0), (40.3, 46.4), (56.65, 66.9)))
    figures = whole_guard.guard(wave)
    assert figures["false_trips"] == 1
    assert figures["function_ok"] == 0


def test_guard_counts_a_trip_pulse_as_a_false_trip():
    wave = guard_wave(trip_spans=((18.4, 28.65), (40.0, 40.2), (46.4, 56.65), (66.9, 76.9)))
    figures = whole_guard.guard(wave)
    assert figures["false_trips"] == 1
    assert figures["function_ok"] == 0


def test_guard_fails_a_trip_that_leaves_the_switch_on():
    wave = guard_wave(on_spans=((3.65, 18.65), (28.65, 46.4), (56.65, 66.9)))
    assert whole_guard.guard(wave)["function_ok"] == 0


def test_guard_fails_on_fault():
    assert whole_guard.guard(guard_wave(fault_spans=((67.2, 80),)))["function_ok"] == 0


def test_guard_ignores_outputs_at_the_undefined_level_before_the_start():
    wave = guard_wave()
    early = wave["time"] < 0.1 * US
    for name in ("sw_on", "fault", "trip"):
        wave[name][early] = UNDEFINED
    assert whole_guard.guard(wave)["function_ok"] == 1


def test_guard_reports_a_retry_that_stays_on_into_the_fault():
    wave = guard_wave(trip_spans=((18.4, 28.65), (46.4, 56.65)),
                      on_spans=((3.65, 18.4), (28.65, 46.4), (56.65, 80)))
    assert whole_guard.guard(wave)["retry_overcurrent_ok"] == 0


def test_guard_reports_a_retry_whose_trip_leaves_the_switch_on():
    wave = guard_wave(on_spans=((3.65, 18.4), (28.65, 46.4), (56.65, 80)))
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


def load_steps_wave(trip_spans=(), on_spans=((3.65, 25),)):
    time = record(25)
    sw_on = pulses(time, on_spans)
    sw_on[time < 0.1 * US] = UNDEFINED
    return {"time": time, "vin": np.full_like(time, VIN), "vcore": np.full_like(time, VIN),
            "trip": pulses(time, trip_spans), "sw_full": pulses(time, [(13.65, 25)]),
            "sw_on": sw_on}


def load_steps_counts(wave):
    figures = whole_guard.load_steps(wave)
    return figures["trips"], figures["trip_rises"], figures["switch_cuts"]


def test_load_steps_of_a_clean_record():
    assert load_steps_counts(load_steps_wave()) == (0, 0, 0)
    assert whole_guard.load_steps(load_steps_wave())["full_error_pct"] == pytest.approx(0.0)


def test_load_steps_counts_every_trip():
    wave = load_steps_wave(trip_spans=[(5, 6), (20, 21)], on_spans=[(3.65, 5), (6, 20), (21, 25)])
    assert load_steps_counts(wave) == (2, 2, 2)


def test_load_steps_counts_cuts_with_trip_low():
    wave = load_steps_wave(on_spans=[(3.65, 16.6), (16.9, 20), (20.2, 25)])
    assert load_steps_counts(wave) == (2, 0, 2)


def test_load_steps_counts_trip_rises_without_a_cut():
    wave = load_steps_wave(trip_spans=[(5, 6), (10, 11), (20, 21)], on_spans=[(3.65, 5), (6, 25)])
    assert load_steps_counts(wave) == (3, 3, 1)


# SCR latched at 16 us and tripped at 16.75 us, retry at 26.95 us. Then 20 mA from 48 us and
# 80 mA from 48.85 us, with the clock stopped from 48.70 us to the restart.
def scr_wave(cut_us=49.30, restart_us=51.05, retry_us=61.25, trip_rise_us=None, release_us=None,
             fault_spans=(), phi_amp_spans=((42.15, 47.95), (48.55, 62)), fall_ns=200.0):
    time = record(62)
    vcore = np.full_like(time, VIN)
    vcore[time >= 46.0 * US] = 1.14

    # Supply current, falling linearly from the cut
    iload = 10e-3 + pulses(time, [(48.0, 62)], 10e-3) + pulses(time, [(48.85, 62)], 60e-3)
    share = np.clip((cut_us * US + fall_ns * 1e-9 - time) / (fall_ns * 1e-9), 0.0, 1.0)
    isupply = 50e-6 + iload * share + pulses(time, [(16.01, 16.75)], 0.3)
    isupply[(time >= 16.75 * US) & (time < 26.95 * US)] = 50e-6
    isupply[time >= retry_us * US] = 5e-3

    # Clock with its rising edges at 50 ns and every 100 ns after
    clk = np.where((np.mod(time - 50e-9, 100e-9) < 50e-9) & (time >= 50e-9), VIN, 0.0)
    clk[(time >= 48.70 * US) & (time < restart_us * US)] = 0.0

    trip_rise = cut_us if trip_rise_us is None else trip_rise_us
    release = retry_us if release_us is None else release_us
    return {
        "time": time,
        "vin": np.full_like(time, VIN),
        "vcore": vcore,
        "trip": pulses(time, [(16.75, 26.95), (trip_rise, release)]),
        "trigger": pulses(time, [(16, 16.05)], 1.0),
        "isupply": isupply,
        "scr_state": pulses(time, [(16.01, 16.8)], 1.0),
        "iload": iload,
        "clk": clk,
        "sw_on": pulses(time, [(3.65, 16.75), (26.95, cut_us), (retry_us, 62)]),
        "fault": pulses(time, fault_spans),
        "phi_amp": pulses(time, phi_amp_spans),
    }


def test_scr_error_twenty_microseconds_after_the_retry():
    figures = whole_guard.scr(scr_wave())
    assert figures["core_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["latched_ma"] == pytest.approx(310.0, abs=0.1)
    assert figures["latched_margin_pct"] == pytest.approx(100 * (310.0 / 48.54 - 1), abs=0.2)
    assert figures["scr_state"] == pytest.approx(0.0)


def test_scr_clock_stop_cut_and_retry():
    # 10% of the 80 mA peak is crossed 180 ns into the 200 ns fall, and the sampled step at
    # 48.8475 us
    figures = whole_guard.scr(scr_wave())
    assert figures["clock_stop_cut_us"] == pytest.approx(49.48 - 48.8475, abs=0.002)
    assert figures["clock_stop_ok"] == 1
    figures = whole_guard.scr(scr_wave(cut_us=49.9, fall_ns=30.0))
    assert figures["clock_stop_cut_us"] == pytest.approx(49.927 - 48.8475, abs=0.002)
    assert figures["clock_stop_ok"] == 1


def test_scr_clock_stop_fails_a_cut_after_the_restart():
    figures = whole_guard.scr(scr_wave(cut_us=51.2))
    assert figures["clock_stop_cut_us"] == pytest.approx(51.38 - 48.8475, abs=0.002)
    assert figures["clock_stop_ok"] == 0


def test_scr_clock_stop_fails_a_cut_with_trip_low():
    # TRIP rises only when OFF begins, two clocks after the restart
    assert whole_guard.scr(scr_wave(trip_rise_us=51.25))["clock_stop_ok"] == 0


def test_scr_clock_stop_fails_a_retry_at_the_wrong_time():
    for retry_us in (56.05, 61.15, 61.35):
        assert whole_guard.scr(scr_wave(retry_us=retry_us))["clock_stop_ok"] == 0
    assert whole_guard.scr(scr_wave(release_us=58.0))["clock_stop_ok"] == 0


def test_scr_clock_stop_fails_without_a_retry():
    wave = scr_wave()
    wave["sw_on"] = pulses(wave["time"], [(3.65, 16.75), (26.95, 49.3)])
    assert whole_guard.scr(wave)["clock_stop_ok"] == 0


def test_scr_clock_stop_fails_on_fault():
    assert whole_guard.scr(scr_wave(fault_spans=((51.25, 62),)))["clock_stop_ok"] == 0


def test_scr_clock_stop_needs_a_restart():
    wave = scr_wave()
    wave["clk"][wave["time"] >= 48.70 * US] = 0.0
    with pytest.raises(MeasurementError, match="never runs again"):
        whole_guard.scr(wave)


def test_scr_clock_stop_needs_the_step_in_the_stop_with_phi_amp_high():
    with pytest.raises(MeasurementError, match="PHI_AMP"):
        whole_guard.scr(scr_wave(phi_amp_spans=((42.15, 47.95),)))
    wave = scr_wave()
    running = scr_wave(restart_us=48.70)["clk"]
    early = wave["time"] < 49.0 * US
    wave["clk"][early] = running[early]
    with pytest.raises(MeasurementError, match="not inside the clock stop"):
        whole_guard.scr(wave)


def test_scr_clock_stop_fails_a_switch_that_stays_on():
    wave = scr_wave()
    wave["isupply"][wave["time"] >= 48.85 * US] = 80e-3
    with pytest.raises(MeasurementError):
        whole_guard.scr(wave)


# Four cuts, the first in ON and the others in RAMP, each retried 10.25 us later
RETRY_CUTS = (14.1, 25.55, 37.05, 48.55)


def retry_wave(cuts=RETRY_CUTS, fault_us=48.8, fault_end_us=None, end_us=61.1, silent=None):
    time = record(end_us)
    retries = [cut + 10.25 for cut in cuts[:-1]]
    on_spans = [(3.65, cuts[0])] + list(zip(retries, cuts[1:]))
    trip = pulses(time, list(zip(cuts[:-1], retries)) + [(cuts[-1], end_us + 1)])
    if silent is not None:
        trip[(time >= cuts[silent] * US) & (time < (cuts[silent] + 0.25) * US)] = 0.0
    sw_on = pulses(time, on_spans)
    sw_on[time < 0.1 * US] = UNDEFINED
    fault_end = end_us + 1 if fault_end_us is None else fault_end_us
    return {
        "time": time,
        "vin": np.full_like(time, VIN),
        "trip": trip,
        "fault": pulses(time, [(fault_us, fault_end)]),
        "iload": 10e-3 + pulses(time, [(13.7, end_us + 1)], 110e-3),
        "isupply": 50e-6 + pulses(time, on_spans, 120e-3),
        "sw_on": sw_on,
    }


def test_retry_of_a_good_record():
    figures = whole_guard.retry(retry_wave())
    assert figures == pytest.approx({"fault_ok": 1, "trips": 4, "fault_us": 48.8}, abs=0.006)


def test_retry_ignores_outputs_at_the_undefined_level_before_the_start():
    wave = retry_wave()
    early = wave["time"] < 0.1 * US
    wave["fault"][early] = UNDEFINED
    wave["fault"][wave["time"] < 0.05 * US] = 0.0
    assert whole_guard.retry(wave)["fault_ok"] == 1


def test_retry_fails_a_fifth_retry():
    figures = whole_guard.retry(retry_wave(cuts=RETRY_CUTS + (60.05,), fault_us=60.3, end_us=72.6))
    assert (figures["fault_ok"], figures["trips"]) == (0, 5)
    assert figures["fault_us"] == pytest.approx(60.3, abs=0.006)


def test_retry_fails_fault_one_trip_early():
    figures = whole_guard.retry(retry_wave(cuts=RETRY_CUTS[:3], fault_us=37.3, end_us=49.6))
    assert (figures["fault_ok"], figures["trips"]) == (0, 3)


def test_retry_fails_fault_before_the_fourth_cut():
    assert whole_guard.retry(retry_wave(fault_us=48.0))["fault_ok"] == 0
    wave = retry_wave()
    wave["fault"][(wave["time"] >= 30 * US) & (wave["time"] < 30.1 * US)] = VIN
    assert whole_guard.retry(wave)["fault_ok"] == 0


def test_retry_fails_fault_more_than_three_clocks_after_the_cut():
    assert whole_guard.retry(retry_wave(fault_us=48.95))["fault_ok"] == 0


def test_retry_fails_fault_that_falls_before_twelve_microseconds():
    assert whole_guard.retry(retry_wave(fault_end_us=60.0))["fault_ok"] == 0


def test_retry_fails_a_switch_that_conducts_in_fault():
    wave = retry_wave()
    wave["isupply"][(wave["time"] >= 55 * US) & (wave["time"] < 55.5 * US)] = 20e-3
    assert whole_guard.retry(wave)["fault_ok"] == 0
    wave = retry_wave()
    wave["sw_on"][(wave["time"] >= 55 * US) & (wave["time"] < 55.5 * US)] = VIN
    assert whole_guard.retry(wave)["fault_ok"] == 0


def test_retry_fails_a_cut_with_trip_low():
    for silent in (0, 2):
        assert whole_guard.retry(retry_wave(silent=silent))["fault_ok"] == 0


def test_retry_counts_cuts_from_sw_on_not_from_trip():
    # The third cut shows on SW_ON alone, so TRIP rises three times and the switch is cut four
    wave = retry_wave()
    wave["trip"] = pulses(wave["time"], [(14.1, 24.35), (25.55, 35.85), (48.55, 62)])
    figures = whole_guard.retry(wave)
    assert (figures["fault_ok"], figures["trips"]) == (0, 4)


def test_retry_needs_twelve_microseconds_of_fault_in_the_record():
    with pytest.raises(MeasurementError):
        whole_guard.retry(retry_wave(end_us=60.5))


def test_retry_needs_fault_and_a_cut():
    with pytest.raises(MeasurementError):
        whole_guard.retry(retry_wave(fault_us=70.0))
    wave = retry_wave()
    wave["sw_on"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        whole_guard.retry(wave)


def write_record(folder, name, wave, drop=()):
    columns = [key for key in wave if key != "time" and key not in drop]
    rows = np.column_stack([wave["time"]] + [wave[key] for key in columns])
    path = folder / (name + ".dat")
    np.savetxt(path, rows, header=" ".join(["time"] + columns), comments="")
    return path


def test_retry_post_script_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, "retry", retry_wave())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert whole_guard.main(["whole_guard", "retry"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))
    assert figures == pytest.approx({"fault_ok": 1, "trips": 4, "fault_us": 48.8}, abs=0.006)


@pytest.mark.parametrize("bench, wave", [("retry", retry_wave), ("scr", scr_wave),
                                         ("load_steps", load_steps_wave), ("guard", guard_wave)])
def test_post_script_fails_without_sw_on_or_on_a_garbled_record(tmp_path, monkeypatch, capsys,
                                                               bench, wave):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path, bench, wave(), drop=("sw_on",))
    assert whole_guard.main(["whole_guard", bench]) == 1

    # Replace one number in the middle of the record with text
    path = write_record(tmp_path, bench, wave())
    lines = path.read_text().split("\n")
    middle = len(lines) // 2
    lines[middle] = " ".join(lines[middle].split()[:-1] + ["x"])
    path.write_text("\n".join(lines))
    assert whole_guard.main(["whole_guard", bench]) == 1
    assert " = " not in capsys.readouterr().out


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
