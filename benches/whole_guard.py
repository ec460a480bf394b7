"""Figures of the whole-guard benches, read from the waveforms that each deck writes."""

import os
import sys

import numpy as np

from benches.flow import POWER_REPORT, logic_current_ua
from elmas.demo import STEP_LEVEL
from elmas.flow_reports import FlowReportError
from elmas.threshold import ThresholdError, window_average
from elmas.trim import CODES, RISING_HYSTERESIS, threshold_ma
from elmas.waveform import (MeasurementError, count_crossings, entered_band, fall_time,
                            first_crossing, peak_over_pct, read_wrdata, value_at)

# Limits that the figures are judged against in the function checks
RESPONSE_LIMIT = 2e-6
HOLD_OFF = 10e-6
HOLD_OFF_TOLERANCE = 0.2e-6
CORE_ERROR_LIMIT = 0.02
# Highest code's nominal rising trip point, 48.5 mA
HIGHEST_TRIP_MA = threshold_ma(CODES[-1]) * (1 + RISING_HYSTERESIS)

# Load levels, in amps on the ILOAD node
OFF_CURRENT = 5e-3

# Supply current before the turn-off is averaged over this span before TRIP rises
ON_WINDOW = 100e-9


def _logic_level(wave):
    return 0.5 * float(np.median(wave["vin"]))


def _core_error(wave):
    return (wave["vin"] - wave["vcore"]) / wave["vin"]


def guard(wave):
    """Trip on a load pulse, hold-off, restart, then retry into a persisting overcurrent."""
    time, level = wave["time"], _logic_level(wave)
    step1 = first_crossing(time, wave["iload"], STEP_LEVEL, "rise", what="first load step")
    step2 = first_crossing(time, wave["iload"], STEP_LEVEL, "rise", after=step1 + 1e-6,
                           what="persisting overcurrent")
    trip1 = first_crossing(time, wave["trip"], level, "rise", after=step1, what="trip")
    release1 = first_crossing(time, wave["trip"], level, "fall", after=trip1, what="release")
    full1 = first_crossing(time, wave["sw_full"], level, "rise", after=release1,
                           what="SW_FULL after retry")
    settle_end = min(full1 + 3e-6, step2)
    error = _core_error(wave)
    restart_error = float(np.max(np.abs(error[(time >= full1) & (time <= settle_end)])))
    try:
        entered = entered_band(time, error, CORE_ERROR_LIMIT, release1, settle_end)
        settle_margin = full1 - entered
    except MeasurementError:
        settle_margin = full1 - settle_end
    false_trips = count_crossings(time, wave["trip"], level, "rise", after=release1, before=step2)

    trip2 = first_crossing(time, wave["trip"], level, "rise", after=step2, what="second trip")
    release2 = first_crossing(time, wave["trip"], level, "fall", after=trip2, what="second release")
    retried_into_fault = count_crossings(time, wave["trip"], level, "rise", after=release2) > 0

    delay = trip1 - step1
    hold_off = release1 - trip1
    function = (delay < RESPONSE_LIMIT and abs(hold_off - HOLD_OFF) <= HOLD_OFF_TOLERANCE
                and restart_error < CORE_ERROR_LIMIT and false_trips == 0
                and trip2 - step2 < RESPONSE_LIMIT)
    return {
        "trip_delay_us": delay * 1e6,
        "hold_off_us": hold_off * 1e6,
        "restart_error_pct": restart_error * 100,
        "settle_margin_us": settle_margin * 1e6,
        "retry_overcurrent_ok": int(retried_into_fault),
        "function_ok": int(function),
    }


def trip(wave):
    """Response to a 10 to 200 mA step in a hold window, then a retry into a dead short."""
    time, level = wave["time"], _logic_level(wave)
    step = first_crossing(time, wave["iload"], STEP_LEVEL, "rise", what="load step")
    if value_at(time, wave["phi_amp"], step) > level or value_at(time, wave["phi_az"], step) > level:
        raise MeasurementError("the load step at %.3f us is not in a hold window" % (step * 1e6))
    switch_off = first_crossing(time, wave["isupply"], OFF_CURRENT, "fall", after=step,
                                what="switch turn-off")
    trip1 = first_crossing(time, wave["trip"], level, "rise", after=step, what="trip")
    release = first_crossing(time, wave["trip"], level, "fall", after=trip1, what="release")
    short = first_crossing(time, wave["short"], level, "rise", what="dead short")
    if not trip1 < short < release:
        raise MeasurementError("the dead short must begin while the switch is held off")
    retries = count_crossings(time, wave["trip"], level, "rise", after=release)

    # Turn-off of the supply current and the VIN overshoot it causes through the package
    on_current = window_average(time, wave["isupply"], trip1 - ON_WINDOW, trip1)
    turnoff, _ = fall_time(time, wave["isupply"], on_current, trip1 - ON_WINDOW,
                           what="supply current at the turn-off")
    source = float(np.median(wave["level"][(time >= step) & (time <= release)]))
    vin_peak = peak_over_pct(time, wave["vin"], source, step, release)

    figures = {"response_us": (switch_off - step) * 1e6, "retry_short_ok": int(retries > 0),
               "turnoff_ns": turnoff * 1e9, "on_current_ma": on_current * 1e3,
               "vin_peak_pct": vin_peak}
    if retries:
        trip2 = first_crossing(time, wave["trip"], level, "rise", after=release)
        figures["short_trip_us"] = (trip2 - release) * 1e6
    return figures


def load_steps(wave):
    """Trips over a restart with load and a train of load steps."""
    time, level = wave["time"], _logic_level(wave)
    full = first_crossing(time, wave["sw_full"], level, "rise", what="SW_FULL")
    return {
        "trips": count_crossings(time, wave["trip"], level, "rise"),
        "full_error_pct": abs(value_at(time, _core_error(wave), full)) * 100,
    }


def scr(wave):
    """Recovery from a latched SCR, 20 us after the retry."""
    time, level = wave["time"], _logic_level(wave)
    trigger = first_crossing(time, wave["trigger"], 0.5, "rise", what="SCR trigger")
    trip1 = first_crossing(time, wave["trip"], level, "rise", after=trigger, what="trip")
    release = first_crossing(time, wave["trip"], level, "fall", after=trip1, what="retry")
    window = (time >= trigger) & (time <= trip1)
    latched = float(np.max(wave["isupply"][window])) * 1e3
    check = release + 20e-6
    return {
        "core_error_pct": abs(value_at(time, _core_error(wave), check)) * 100,
        "scr_state": value_at(time, wave["scr_state"], check),
        "latched_ma": latched,
        "latched_margin_pct": 100 * (latched / HIGHEST_TRIP_MA - 1),
    }


def quiescent(wave, power_report=None):
    """Mean supply current over one zeroing frame in ON at zero load, with the logic's share."""
    time, level = wave["time"], _logic_level(wave)
    full = first_crossing(time, wave["sw_full"], level, "rise", what="SW_FULL")
    start, end = full + 1e-6, full + 1e-6 + 6.4e-6
    if end > time[-1]:
        raise MeasurementError("the record ends before one frame in ON")
    analog = window_average(time, wave["isupply"], start, end) * 1e6

    # Add the sequencer's current from the flow's power report
    # In Icarus the sequencer draws nothing from VIN, so the transient holds the analog blocks only.
    logic = logic_current_ua(power_report or POWER_REPORT)
    return {"analog_ua": analog, "logic_ua": logic, "iq_ua": analog + logic}


BENCHES = {
    "guard": (guard, ["vin", "vcore", "trip", "sw_full", "iload"]),
    "trip": (trip, ["vin", "level", "trip", "iload", "isupply", "phi_amp", "phi_az", "short"]),
    "load_steps": (load_steps, ["vin", "vcore", "trip", "sw_full"]),
    "scr": (scr, ["vin", "vcore", "trip", "trigger", "isupply", "scr_state"]),
    "quiescent": (quiescent, ["vin", "sw_full", "isupply"]),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: python3 -m benches.whole_guard {%s}" % ",".join(BENCHES), file=sys.stderr)
        return 2
    name = argv[1]
    measure, columns = BENCHES[name]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name + ".dat")
    try:
        figures = measure(read_wrdata(path, columns))
    except (MeasurementError, ThresholdError, FlowReportError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1
    for key, value in figures.items():
        print("%s = %.6g" % (key, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
