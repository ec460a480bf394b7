"""Figures of the whole-guard benches, read from the waveforms that each deck writes."""

import math
import os
import sys

import numpy as np

from benches.flow import POWER_REPORT, logic_current_ua
from elmas.demo import STEP_LEVEL
from elmas.flow_reports import FlowReportError
from elmas.threshold import ThresholdError, window_average
from elmas.trim import CODES, RISING_HYSTERESIS, threshold_ma
from elmas.waveform import (MeasurementError, count_crossings, crossings, entered_band,
                            falls_after_first_rise, fall_time, first_crossing, first_pause,
                            peak_over_pct, read_wrdata, samples_between, value_at)

# Limits that the figures are judged against in the function checks
RESPONSE_LIMIT = 2e-6
HOLD_OFF = 10e-6
CORE_ERROR_LIMIT = 0.02
# Highest code's nominal rising trip point, 48.5 mA
HIGHEST_TRIP_MA = threshold_ma(CODES[-1]) * (1 + RISING_HYSTERESIS)

# Sequencer timing
# TRIP rises with the cut itself, and OFF begins at the third rising edge after it, so TRIP
# and the switch's cut last the 10 us of OFF plus 2 to 3 clocks. A restarted clock samples a
# cut that is already set at its first edge, which gives exactly 2 clocks.
CLOCK = 100e-9
SYNC_MIN = 2 * CLOCK
SYNC_MAX = 3 * CLOCK
EDGE_SLACK = 50e-9
RETRIES = 3
FAULT_HOLD = 12e-6

# Load levels, in amps on the ILOAD node
OFF_CURRENT = 5e-3

# Supply current before the turn-off is averaged over this span before TRIP rises
ON_WINDOW = 100e-9

# Clock-stop case: a gap in the clock's edges longer than CLOCK_PAUSE is a stop, the load step
# is found at the middle of its 20 mA to 80 mA, and the switch counts as cut below CUT_SHARE of
# its peak
CLOCK_PAUSE = 1e-6
CLOCK_STOP_STEP_LEVEL = 50e-3
CUT_SHARE = 0.1


def _logic_level(wave):
    return 0.5 * float(np.median(wave["vin"]))


def _core_error(wave):
    return (wave["vin"] - wave["vcore"]) / wave["vin"]


def _cuts(wave, level, after=-math.inf, before=math.inf):
    """Falls of SW_ON inside (after, before), each a cut of the switch."""
    falls = falls_after_first_rise(wave["time"], wave["sw_on"], level)
    return falls[(falls > after) & (falls < before)]


def _fault_seen(wave, level, before=math.inf):
    """True if FAULT is high anywhere from SW_ON's first rise up to `before`."""
    time = wave["time"]
    start = first_crossing(time, wave["sw_on"], level, "rise", what="first SW_ON rise")
    window = (time >= start) & (time < before)
    return bool(np.any(wave["fault"][window] > level))


def _in_sync_window(span):
    """True if a cut lasted the hold-off plus the synchroniser's 2 to 3 clocks."""
    return HOLD_OFF + SYNC_MIN - EDGE_SLACK <= span <= HOLD_OFF + SYNC_MAX + EDGE_SLACK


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

    # The trip must cut the switch at once
    cuts = _cuts(wave, level, after=step1)
    cut_with_trip = cuts.size > 0 and abs(float(cuts[0]) - trip1) <= EDGE_SLACK

    # Count false trips from TRIP and from SW_ON, so a cut with TRIP low shows too
    false_trips = max(count_crossings(time, wave["trip"], level, "rise", after=release1,
                                      before=step2),
                      _cuts(wave, level, after=release1, before=step2).size)

    # The retry into the persisting overcurrent must cut the switch and raise TRIP again
    trip2 = first_crossing(time, wave["trip"], level, "rise", after=step2, what="second trip")
    release2 = first_crossing(time, wave["trip"], level, "fall", after=trip2, what="second release")
    retried_into_fault = (count_crossings(time, wave["trip"], level, "rise", after=release2) > 0
                          and _cuts(wave, level, after=release2).size > 0)

    delay = trip1 - step1
    hold_off = release1 - trip1
    function = (delay < RESPONSE_LIMIT and cut_with_trip and _in_sync_window(hold_off)
                and restart_error < CORE_ERROR_LIMIT and false_trips == 0
                and trip2 - step2 < RESPONSE_LIMIT and not _fault_seen(wave, level))
    return {
        "trip_delay_us": delay * 1e6,
        "hold_off_us": hold_off * 1e6,
        "restart_error_pct": restart_error * 100,
        "settle_margin_us": settle_margin * 1e6,
        "false_trips": false_trips,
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

    # Count cuts from TRIP and from SW_ON, so a cut with TRIP low shows too
    trip_rises = count_crossings(time, wave["trip"], level, "rise")
    switch_cuts = _cuts(wave, level).size
    return {
        "trips": max(trip_rises, switch_cuts),
        "trip_rises": trip_rises,
        "switch_cuts": switch_cuts,
        "full_error_pct": abs(value_at(time, _core_error(wave), full)) * 100,
    }


def scr(wave):
    """Recovery from a latched SCR, 20 us after the retry, then a load step with CLK stopped."""
    time, level = wave["time"], _logic_level(wave)
    trigger = first_crossing(time, wave["trigger"], 0.5, "rise", what="SCR trigger")
    trip1 = first_crossing(time, wave["trip"], level, "rise", after=trigger, what="trip")
    release = first_crossing(time, wave["trip"], level, "fall", after=trip1, what="retry")
    window = (time >= trigger) & (time <= trip1)
    latched = float(np.max(wave["isupply"][window])) * 1e3
    check = release + 20e-6
    figures = {
        "core_error_pct": abs(value_at(time, _core_error(wave), check)) * 100,
        "scr_state": value_at(time, wave["scr_state"], check),
        "latched_ma": latched,
        "latched_margin_pct": 100 * (latched / HIGHEST_TRIP_MA - 1),
    }
    figures.update(_clock_stop(wave, level, check))
    return figures


def _clock_stop(wave, level, after):
    """Cut of a load step while CLK is stopped with PHI_AMP high, then OFF and the retry."""
    time = wave["time"]
    step = first_crossing(time, wave["iload"], CLOCK_STOP_STEP_LEVEL, "rise", after=after,
                          what="load step of the clock-stop case")
    stop, restart = first_pause(time, wave["clk"], level, CLOCK_PAUSE)
    if not stop < step < restart:
        raise MeasurementError("the load step at %.3f us is not inside the clock stop "
                               "(%.3f us to %.3f us)" % (step * 1e6, stop * 1e6, restart * 1e6))
    if value_at(time, wave["phi_amp"], step) <= level:
        raise MeasurementError("PHI_AMP is low at the load step of the clock-stop case")

    # Switch current from the step until it stays below a tenth of its peak
    retries = crossings(time, wave["sw_on"], level, "rise", after=step)
    end = float(retries[0]) if retries.size else float(time[-1])
    peak = float(np.max(samples_between(time, wave["isupply"], step, end)))
    if peak <= 0:
        raise MeasurementError("the supply current has no positive peak after the load step")
    below = entered_band(time, wave["isupply"], CUT_SHARE * peak, step, end)
    falls = crossings(time, wave["isupply"], CUT_SHARE * peak, "fall")
    falls = falls[(falls > step) & (falls <= below)]
    if falls.size:
        below = float(falls[-1])

    # The cut must come while the clock is stopped, with TRIP high, and end in OFF and a retry
    cuts = _cuts(wave, level, after=step)
    trip_rises = crossings(time, wave["trip"], level, "rise", after=step)
    ok = bool(cuts.size and retries.size and trip_rises.size)
    if ok:
        cut, retry, trip_rise = float(cuts[0]), float(retries[0]), float(trip_rises[0])
        releases = crossings(time, wave["trip"], level, "fall", after=trip_rise)
        ok = (releases.size > 0 and stop < cut < restart and abs(trip_rise - cut) <= EDGE_SLACK
              and abs(retry - restart - HOLD_OFF - SYNC_MIN) <= EDGE_SLACK
              and abs(float(releases[0]) - retry) <= EDGE_SLACK
              and not _fault_seen(wave, level))
    return {"clock_stop_cut_us": (below - step) * 1e6, "clock_stop_ok": int(ok)}


def retry(wave):
    """Retries into a persisting overcurrent, up to FAULT and 12 us held in it."""
    time, level = wave["time"], _logic_level(wave)
    cuts = _cuts(wave, level)
    if cuts.size == 0:
        raise MeasurementError("SW_ON never falls after its first rise")
    retries = count_crossings(time, wave["sw_on"], level, "rise", after=float(cuts[0]))
    start = first_crossing(time, wave["sw_on"], level, "rise", what="first SW_ON rise")
    fault = first_crossing(time, wave["fault"], level, "rise", after=start, what="FAULT rise")

    # FAULT must follow the fourth cut through the synchroniser, and not come before it
    ok = cuts.size == RETRIES + 1 and retries == RETRIES
    if ok:
        last = float(cuts[RETRIES])
        ok = (last < fault <= last + SYNC_MAX + EDGE_SLACK
              and not _fault_seen(wave, level, before=last))

    # Every cut must show on TRIP
    for cut in cuts:
        ok = ok and value_at(time, wave["trip"], min(cut + EDGE_SLACK, time[-1])) > level

    # The switch must stay off with TRIP and FAULT high for 12 us of FAULT
    held = fault + FAULT_HOLD
    sw_on, isupply, trip, fault_level = (samples_between(time, wave[name], fault, held)
                                         for name in ("sw_on", "isupply", "trip", "fault"))
    ok = (ok and np.max(sw_on) < level and np.max(isupply) < OFF_CURRENT
          and np.min(trip) > level and np.min(fault_level) > level)
    return {"fault_ok": int(bool(ok)), "trips": int(cuts.size), "fault_us": fault * 1e6}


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
    "guard": (guard, ["vin", "vcore", "trip", "sw_full", "iload", "sw_on", "fault"]),
    "trip": (trip, ["vin", "level", "trip", "iload", "isupply", "phi_amp", "phi_az", "short"]),
    "load_steps": (load_steps, ["vin", "vcore", "trip", "sw_full", "sw_on"]),
    "scr": (scr, ["vin", "vcore", "trip", "trigger", "isupply", "scr_state", "iload", "clk",
                  "sw_on", "fault", "phi_amp"]),
    "retry": (retry, ["vin", "trip", "fault", "iload", "isupply", "sw_on"]),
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
