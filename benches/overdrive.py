"""Trip response against overdrive."""

import csv
import math
import os
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from benches.model import MODEL, analytic_threshold, icarus, parameter_text
from benches.model_blocks import BlockError, ROOT, environment, figures, log, parameters
from benches.records import RecordError, read_commit, table
from benches.sequencer import SEQUENCER
from benches.whole_guard import OFF_CURRENT, RESPONSE_LIMIT
from elmas.demo import STEP_LEVEL
from elmas.threshold import NOMINAL_THRESHOLD_MA
from elmas.waveform import MeasurementError, crossings, first_crossing, read_wrdata, value_at

TESTBENCH = ROOT / "benches" / "overdrive_tb.sv"
RECORD = ROOT / "doc" / "response_overdrive.rst"
PLOT = ROOT / "doc" / "response_overdrive.png"
MODEL_BENCH = "overdrive_model"
GUARD_BENCH = "overdrive"

# Steps from the base load to multiples of the specified threshold, at the fixture's code
THRESHOLD = NOMINAL_THRESHOLD_MA * 1e-3
BASE = 10e-3
OVERDRIVES = (1.2, 1.5, 2.0, 5.0)
GUARD_OVERDRIVE = 1.5
CODE = 8

# Step offsets in ns after PHI_AMP falls, four to a clock over the whole 64-clock frame
FIRST_OFFSET = 12.5
OFFSET_SPACING = 25.0
OFFSET_COUNT = 256

# Reset release after the first falling clock edge, in the fixture and in the testbench
RELEASE_NS = 201.0

# Responses within the model's 1 ns step of the slowest count as equally slow
TIE_NS = 1.0
# The whole-guard step must land this close to the offset it was placed at
PLACEMENT_NS = 10.0
GUARD_COLUMNS = ["vin", "iload", "isupply", "phi_amp", "sw_on", "sw_full"]
GUARD_FIGURES = ("offset_ns", "level_ma", "on_ma", "cut_us", "response_us", "turnoff_ns")

_RESPONSE = re.compile(r"^response offset_ns=(\S+) frame_ns=(\S+) cut_ns=(\S+) off_ns=(\S+)$")


def offsets(first=FIRST_OFFSET, spacing=OFFSET_SPACING, count=OFFSET_COUNT):
    return [round(first + index * spacing, 1) for index in range(count)]


OFFSETS = offsets()


def level_name(overdrive):
    return "%.0fma" % (overdrive * THRESHOLD * 1e3)


def read_responses(text, expected=OFFSETS):
    """Frame start and the (offset, cut, off) of every case in ns, None where nothing came."""
    cases, frames = {}, set()
    for line in text.splitlines():
        if not line.startswith("response"):
            continue
        match = _RESPONSE.match(line.strip())
        try:
            offset, frame = float(match.group(1)), float(match.group(2))
            cut, off = [None if value == "none" else float(value) for value in match.group(3, 4)]
        except (AttributeError, ValueError):
            raise BlockError("garbled response line %r" % line) from None
        if not all(value is None or math.isfinite(value) for value in (offset, frame, cut, off)):
            raise BlockError("response line %r holds a value that is not finite" % line)
        if offset in cases:
            raise BlockError("the step at %.1f ns into the frame is reported twice" % offset)
        if any(value is not None and value < 0 for value in (cut, off)):
            raise BlockError("the switch was cut before the step at %.1f ns into the frame"
                             % offset)
        cases[offset] = (cut, off)
        frames.add(frame)
    if sorted(cases) != list(expected):
        raise BlockError("the sweep reports %d of the %d step offsets"
                         % (len(set(cases) & set(expected)), len(expected)))
    if figures(text, ["cases"])["cases"] != len(cases):
        raise BlockError("the sweep counts other cases than it reports")
    if len(frames) != 1:
        raise BlockError("the frame starts at %d different times" % len(frames))
    return frames.pop(), [(offset, *cases[offset]) for offset in expected]


def slowest(cases, column):
    """Slowest response of one column (1 the cut, 2 the synchronised OFF), None if any is missing."""
    if not cases:
        raise BlockError("no cases to take the slowest of")
    values = [case[column] for case in cases]
    return None if None in values else max(values)


def slow_window(cases, column):
    """First, middle and last offset of the longest run of neighbouring slowest cases.

    A case within TIE_NS of the slowest, or one that never responded where any did not, belongs
    to the slowest. The middle is where a whole-guard step stays among the slowest cases even when
    the transistors settle somewhat faster or slower than the model.
    """
    worst = slowest(cases, column)
    runs, run = [], []
    for case in cases:
        value = case[column]
        if worst is None:
            among = value is None
        else:
            among = value >= worst - TIE_NS
        if among:
            run.append(case[0])
        elif run:
            runs.append(run)
            run = []
    runs.append(run)
    longest = max(runs, key=len)
    return longest[0], longest[len(longest) // 2], longest[-1]


def model_sweep(folder, values, level, sweep=(FIRST_OFFSET, OFFSET_SPACING, OFFSET_COUNT)):
    """Steps at every offset of the sweep to one level, from the model in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first, spacing, count = sweep
    extra = [("BASE", BASE), ("LEVEL", level), ("FIRST_OFFSET", first),
             ("OFFSET_SPACING", spacing)]
    text = parameter_text(values, CODE, extra, writer="benches/overdrive.py")
    text += "localparam int OFFSET_COUNT = %d;\n" % count
    (folder / "model_parameters.svh").write_text(text)
    log("simulating %d steps from %.0f mA to %.0f mA in Icarus" % (count, BASE * 1e3, level * 1e3))
    log_text = icarus(folder, "overdrive", [SEQUENCER, MODEL, TESTBENCH])
    return read_responses(log_text, offsets(first, spacing, count))


def model_main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    log("overdrive model at %s" % env["SIGNOFF_CORNER"])

    # Take every parameter from its own block
    values = parameters(env)
    settled = analytic_threshold(values, CODE)
    log("model: code %d settles at %.4f mA" % (CODE, settled * 1e3))

    # Step to each level at every offset
    rows, results = [], {}
    for overdrive in OVERDRIVES:
        name = level_name(overdrive)
        frame, cases = model_sweep(folder / name, values, overdrive * THRESHOLD)
        rows += [(overdrive, frame) + case for case in cases]
        untripped = sum(case[1] is None for case in cases)
        results["no_trip_%s" % name] = untripped
        cut, off = slowest(cases, 1), slowest(cases, 2)
        if cut is None or off is None:
            log("%s: %d of %d steps were not cut within the testbench's limit"
                % (name, untripped, len(cases)))
            continue
        first, _, last = slow_window(cases, 1)
        fastest = min(case[1] for case in cases)
        log("%s: cut %.3f us to %.3f us (slowest from %.1f ns to %.1f ns), OFF at worst %.3f us"
            % (name, fastest * 1e-3, cut * 1e-3, first, last, off * 1e-3))
        results.update({"cut_%s_us" % name: cut * 1e-3, "off_%s_us" % name: off * 1e-3,
                        "gain_%s_us" % name: (off - cut) * 1e-3,
                        "fastest_cut_%s_us" % name: fastest * 1e-3})

    # Keep every case and the parameters beside the run
    with open(folder / "responses.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["overdrive", "frame_ns", "offset_ns", "cut_ns", "off_ns"])
        for row in rows:
            writer.writerow(["" if value is None else value for value in row])
    with open(folder / "model.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name, value in [("process", os.environ.get("SIGNOFF_PROCESS", "")),
                            ("vdd", env["SIGNOFF_VDD"]), ("temp", env["SIGNOFF_TEMP"]),
                            ("settled_ma", settled * 1e3), ("tau_ns", values["tau_s"] * 1e9),
                            ("t_cmp_ns", values["t_cmp_s"] * 1e9),
                            ("t_fall_ns", values["t_fall_s"] * 1e9)]:
            writer.writerow([name, value])

    times = os.times()
    log("cpu time %.1f s, with the block and Icarus runs"
        % (times.user + times.system + times.children_user + times.children_system))
    print("settled_ma = %.6g" % (settled * 1e3))
    for name, value in results.items():
        print("%s = %.6g" % (name, value))
    return 0


def read_model(folder, corner):
    """Frame start, cases by overdrive and the parameters of one corner's model run."""
    run = Path(folder) / ("model_%s" % corner) / "spec" / MODEL_BENCH / corner
    try:
        with open(run / "responses.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        with open(run / "model.csv", newline="") as handle:
            found = {row["name"]: row["value"] for row in csv.DictReader(handle)}
        number = lambda text: None if text == "" else float(text)
        cases, frames = {}, set()
        for row in rows:
            cases.setdefault(float(row["overdrive"]), []).append(
                (float(row["offset_ns"]), number(row["cut_ns"]), number(row["off_ns"])))
            frames.add(float(row["frame_ns"]))
        model = {name: found[name] if name == "process" else float(found[name])
                 for name in ("process", "vdd", "temp", "settled_ma", "tau_ns", "t_cmp_ns",
                              "t_fall_ns")}
    except OSError:
        raise RecordError("%s: no model record in %s" % (corner, run)) from None
    except (KeyError, ValueError, TypeError) as error:
        raise RecordError("%s: garbled model record in %s (%s)" % (corner, run, error)) from None
    if not model["process"]:
        raise RecordError("%s: the model record names no process" % corner)
    if sorted(cases) != sorted(OVERDRIVES):
        raise RecordError("%s: the model record holds the overdrives %s, not %s"
                          % (corner, sorted(cases), list(OVERDRIVES)))
    for overdrive in OVERDRIVES:
        if [case[0] for case in cases[overdrive]] != OFFSETS:
            raise RecordError("%s: the model record lacks steps at %g times" % (corner, overdrive))
    if len(frames) != 1:
        raise RecordError("%s: the model record's frames start at different times" % corner)
    return frames.pop(), cases, model


def step_time(folder, corner):
    """The whole-guard step time in seconds, in the middle of the model's slowest cuts."""
    frame, cases, _ = read_model(folder, corner)
    if slowest(cases[GUARD_OVERDRIVE], 1) is None:
        raise RecordError("%s: the model never cut the switch at %g times"
                          % (corner, GUARD_OVERDRIVE))
    return (frame + slow_window(cases[GUARD_OVERDRIVE], 1)[1]) * 1e-9


def guard_response(wave):
    """Step to SW_ON falling and to the switch off, with the step's place in the frame."""
    time, level = wave["time"], 0.5 * float(np.median(wave["vin"]))
    step = first_crossing(time, wave["iload"], STEP_LEVEL, "rise", what="load step")
    if value_at(time, wave["sw_full"], step) < level:
        raise MeasurementError("the load step at %.3f us is not in ON" % (step * 1e6))
    falls = crossings(time, wave["phi_amp"], level, "fall", before=step)
    if falls.size == 0:
        raise MeasurementError("PHI_AMP never falls before the step")
    cut = first_crossing(time, wave["sw_on"], level, "fall", after=step,
                         what="SW_ON fall after the step (no trip)")
    off = first_crossing(time, wave["isupply"], OFF_CURRENT, "fall", after=step,
                         what="supply current below %.0f mA" % (OFF_CURRENT * 1e3))
    if off < cut:
        raise MeasurementError("the supply current fell below %.0f mA at %.3f us, before SW_ON fell"
                               % (OFF_CURRENT * 1e3, off * 1e6))
    on_window = (time >= cut - 100e-9) & (time <= cut)
    return {"step_us": step * 1e6, "offset_ns": (step - falls[-1]) * 1e9,
            "level_ma": value_at(time, wave["iload"], step + 50e-9) * 1e3,
            "on_ma": float(np.mean(wave["isupply"][on_window])) * 1e3,
            "cut_us": (cut - step) * 1e6, "response_us": (off - step) * 1e6,
            "turnoff_ns": (off - cut) * 1e9}


def guard_main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = guard_response(read_wrdata(folder / "overdrive.dat", GUARD_COLUMNS))
    except MeasurementError as error:
        print("overdrive: %s" % error, file=sys.stderr)
        return 1
    with open(folder / "response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        writer.writerows(results.items())
    for name, value in results.items():
        print("%s = %.6g" % (name, value))
    return 0


def read_guard(folder, corner):
    """Figures of one corner's whole-guard run."""
    base = Path(folder) / ("guard_%s" % corner)
    runs = sorted((base / "spec" / GUARD_BENCH).glob("%s_*" % corner))
    if len(runs) > 1:
        raise RecordError("%s: %d whole-guard runs in %s, not one" % (corner, len(runs), base))
    try:
        if not runs:
            raise OSError
        with open(runs[0] / "response.csv", newline="") as handle:
            found = {row["name"]: float(row["value"]) for row in csv.DictReader(handle)}
    except OSError:
        log_file = Path(folder) / ("guard_%s.log" % corner)
        last = log_file.read_text().strip().splitlines()[-2:] if log_file.is_file() else ["no log"]
        raise RecordError("%s: no whole-guard figures (%s)" % (corner, " / ".join(last))) from None
    except (KeyError, ValueError) as error:
        raise RecordError("%s: garbled whole-guard figures in %s (%s)"
                          % (corner, runs[0], error)) from None
    missing = [name for name in GUARD_FIGURES if name not in found]
    if missing:
        raise RecordError("%s: the whole-guard figures lack %s" % (corner, ", ".join(missing)))
    return found


def response_cell(value_ns):
    if value_ns is None:
        return "no trip"
    shown = "%.2f" % (value_ns * 1e-3)
    return shown + " (over)" if value_ns * 1e-9 > RESPONSE_LIMIT else shown


def misses(models, guards):
    """Every model or whole-guard response over the limit, and every step that was never cut."""
    found = []
    for corner, (_, cases, _) in models.items():
        for overdrive in OVERDRIVES:
            cut = slowest(cases[overdrive], 1)
            if cut is None:
                untripped = sum(case[1] is None for case in cases[overdrive])
                found.append("%s, model, %g times: %d of %d steps were never cut"
                             % (corner, overdrive, untripped, len(cases[overdrive])))
            elif cut * 1e-9 > RESPONSE_LIMIT:
                first, _, last = slow_window(cases[overdrive], 1)
                found.append("%s, model, %g times: %.2f us for steps %.1f ns to %.1f ns after "
                             "PHI_AMP falls" % (corner, overdrive, cut * 1e-3, first, last))
    for corner, figures_found in guards.items():
        if figures_found["response_us"] * 1e-6 > RESPONSE_LIMIT:
            found.append("%s, whole guard, %g times: %.2f us"
                         % (corner, GUARD_OVERDRIVE, figures_found["response_us"]))
    return found


def paragraph(text, width=96):
    """Lines of at most width characters, broken between words, and a blank line after them."""
    return textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False) + [""]


def listed(values):
    values = list(values)
    return values[0] if len(values) == 1 else ", ".join(values[:-1]) + " and " + values[-1]


def write_record(folder, models, guards, failed):
    corners = list(models)
    commit = read_commit(folder)
    frame = next(iter(models.values()))[0]
    limit_us = RESPONSE_LIMIT * 1e6
    levels = listed("%.0f" % (overdrive * THRESHOLD * 1e3) for overdrive in OVERDRIVES)
    times = listed("%g" % overdrive for overdrive in OVERDRIVES)

    lines = ["Trip response against overdrive", "===============================", "",
             ".. Generated by make overdrive (benches/overdrive.py). Do not edit.", ""]
    lines += paragraph(
        "The guard cuts the switch as soon as TRIP_RAW rises, without waiting for the clock. Its "
        "response to an overcurrent is the time that the sense loop needs to carry the replica "
        "current past the comparator's rising trip point, plus the comparator's delay and the "
        "turn-off of the switch. The loop settles more slowly when the step is small against the "
        "threshold. It is also held for the first 6 clocks of every 64-clock zeroing frame "
        "(PHI_AMP low), so a step whose crossing would fall in that hold is cut 600 ns later than "
        "one that arrives while the loop runs. This record gives the slowest response over the "
        "frame against the size of the step.")
    lines += paragraph(
        "This record and ``response_overdrive.png`` are generated by ``make overdrive`` "
        "(``benches/overdrive.py``), here on commit %s. The target runs the model at %s and the "
        "whole guard at %s, and it is not part of CI. You run it again with::"
        % (commit, listed(corners), listed(guards) if guards else "no corner"))
    lines += ["    make overdrive", ""]

    # Model
    lines += ["Model", "-----", ""]
    lines += paragraph(
        "The sequencer's RTL runs with the real-number sense model in Icarus. Every model "
        "parameter is taken from the block simulations at the corner, with the sense amplifier "
        "and the switch extracted and the other blocks from their schematics. TRIM is held at code "
        "%d, as in the whole-guard benches. The core draws %.0f mA and steps to %s mA, which is "
        "%s times the specified 40 mA threshold and not the model's own threshold at the corner. "
        "Each level is stepped at %d offsets in the first frame in ON, %.1f ns to %.1f ns after "
        "PHI_AMP falls in steps of %.0f ns, and each step comes after its own reset. That frame "
        "starts %.3f us after the reset release. The corners and the model's parameters are:"
        % (CODE, BASE * 1e3, levels, times, OFFSET_COUNT, OFFSETS[0], OFFSETS[-1], OFFSET_SPACING,
           (frame - RELEASE_NS) * 1e-3))
    rows = [[corner, models[corner][2]["process"], "%.2f" % models[corner][2]["vdd"],
             "%.0f" % models[corner][2]["temp"], "%.2f" % models[corner][2]["settled_ma"],
             "%.0f" % models[corner][2]["tau_ns"], "%.1f" % models[corner][2]["t_cmp_ns"]]
            for corner in corners]
    lines += table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Settled threshold (mA)",
                    "Tau (ns)", "Comparator delay (ns)"], rows) + [""]

    def by_overdrive(cell):
        rows = [["%g (%.0f mA)" % (overdrive, overdrive * THRESHOLD * 1e3)]
                + [cell(models[corner][1][overdrive]) for corner in corners]
                for overdrive in OVERDRIVES]
        return table(["Overdrive"] + corners, rows) + [""]

    def gain(cases):
        cut, off = slowest(cases, 1), slowest(cases, 2)
        return "none" if None in (cut, off) else "%.0f" % (off - cut)

    def window(cases):
        if slowest(cases, 1) is None:
            return "no trip"
        first, _, last = slow_window(cases, 1)
        return "%.1f to %.1f" % (first, last)

    lines += paragraph(
        "The response with the cut is the time from the step to the fall of SW_ON. The model has "
        "no gate driver, so the turn-off after SW_ON falls is not in it. A response over %.0f us, "
        "the specification's limit for the trip response, is marked (over). The slowest response "
        "with the cut, in us:" % limit_us)
    lines += by_overdrive(lambda cases: response_cell(slowest(cases, 1)))
    lines += paragraph(
        "The slowest steps arrive in a window that ends where the next hold begins, and the "
        "response is the same everywhere in it. The window's first and last offsets after PHI_AMP "
        "falls, in ns:")
    lines += by_overdrive(window)
    lines += paragraph(
        "Without the asynchronous cut, the switch would be cut only when the synchronised trip "
        "moves the sequencer to OFF, at the third rising clock edge after TRIP_RAW rises. The "
        "slowest response through the synchroniser, from the same runs, in us:")
    lines += by_overdrive(lambda cases: response_cell(slowest(cases, 2)))
    lines += paragraph(
        "The gain of the asynchronous cut is the slowest response through the synchroniser less "
        "the slowest response with the cut, in ns:")
    lines += by_overdrive(gain)

    # Whole guard
    lines += ["Whole guard", "-----------", ""]
    lines += paragraph(
        "The whole guard runs in ``benches/overdrive.sp`` on the whole-guard fixture, with the "
        "sense amplifier and the switch extracted, the other blocks from their schematics and the "
        "sequencer in Icarus. The load steps from %.0f mA to %.0f mA with a 10 ns edge, placed in "
        "the middle of the model's slowest window at that corner. The offset that the step landed "
        "at is read back from PHI_AMP in the waveform. SW_ON is the time from the step to the "
        "fall of SW_ON, and the response is the time from the step to the supply current falling "
        "below %.0f mA, as in the trip response row of the sign-off. The model column gives the "
        "model's cut at the offset nearest to where the step landed."
        % (BASE * 1e3, GUARD_OVERDRIVE * THRESHOLD * 1e3, OFF_CURRENT * 1e3))
    if guards:
        rows, lags, turnoffs = [], [], []
        for corner, found in guards.items():
            cases = models[corner][1][GUARD_OVERDRIVE]
            nearest = min(cases, key=lambda case: abs(case[0] - found["offset_ns"]))
            verdict = "met" if found["response_us"] <= limit_us else "missed"
            rows.append([corner, "%.1f" % slow_window(cases, 1)[1], "%.1f" % found["offset_ns"],
                         "%.1f" % found["on_ma"], response_cell(nearest[1]),
                         "%.2f" % found["cut_us"], "%.2f" % found["response_us"],
                         "%.0f" % found["turnoff_ns"], verdict])
            if nearest[1] is not None:
                lags.append("%+.2f us (%s)" % (found["cut_us"] - nearest[1] * 1e-3, corner))
            turnoffs.append("%.0f ns (%s)" % (found["turnoff_ns"], corner))
        lines += table(["Corner", "Placed (ns)", "Landed (ns)", "Current (mA)", "Model (us)",
                        "SW_ON (us)", "Response (us)", "Turn-off (ns)", "2 us"], rows) + [""]
        if lags:
            lines += paragraph(
                "SW_ON falls %s against the model's cut, and the supply current is below %.0f mA "
                "%s after SW_ON falls. A positive difference means that the model reads low. "
                "Note that these differences were simulated at %g times the threshold only, so at "
                "the other levels you can use them as an estimate of the allowance that a model "
                "figure needs, not as a measurement."
                % (listed(lags), OFF_CURRENT * 1e3, listed(turnoffs), GUARD_OVERDRIVE))
    else:
        lines += ["No whole-guard run gave figures.", ""]

    # Misses and failed runs
    lines += ["Misses", "------", ""]
    found = misses(models, guards)
    if found:
        lines += paragraph("These responses are over %.0f us, or never came:" % limit_us)
        lines += ["- %s" % miss for miss in found] + [""]
    else:
        lines += paragraph("No response with the cut was over %.0f us." % limit_us)
    if failed:
        lines += ["Failed runs", "-----------", ""]
        lines += paragraph("These runs gave no figures, and the tables above leave them out:")
        lines += ["- %s" % reason for reason in failed] + [""]
    lines += [".. image:: %s" % PLOT.name, ""]
    RECORD.write_text("\n".join(lines))


def plot(models, guards, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    as_us = lambda value: math.nan if value is None else value * 1e-3
    for colour, (corner, (_, cases, _)) in zip(colours, models.items()):
        axes.plot(OVERDRIVES, [as_us(slowest(cases[overdrive], 1)) for overdrive in OVERDRIVES],
                  ".-", color=colour, lw=1.0, label=corner)
        axes.plot(OVERDRIVES, [as_us(slowest(cases[overdrive], 2)) for overdrive in OVERDRIVES],
                  ".--", color=colour, lw=0.7)
        if corner in guards:
            axes.plot(guards[corner]["level_ma"] * 1e-3 / THRESHOLD, guards[corner]["response_us"],
                      "s", color=colour, mfc="none", ms=7)
    axes.axhline(RESPONSE_LIMIT * 1e6, color="k", lw=0.8, ls=":")
    axes.text(OVERDRIVES[-1], RESPONSE_LIMIT * 1e6, "limit ", fontsize=6, ha="right", va="bottom")
    axes.set_xscale("log")
    axes.set_xticks(OVERDRIVES, ["%g" % overdrive for overdrive in OVERDRIVES])
    axes.minorticks_off()
    axes.set_xlabel("step level / 40 mA")
    axes.set_ylabel("slowest response (us)")
    axes.set_title("Trip response against overdrive", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, title="corner", title_fontsize=6)
    figure.text(0.01, 0.01, "Model to SW_ON: solid with the cut, dashed through the synchroniser. "
                "Squares: whole guard to the switch off,\nextracted sense amplifier and switch. "
                "Generated by make overdrive (benches/overdrive.py) on commit %s." % commit,
                fontsize=5.5, va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(PLOT, dpi=100)
    plt.close(figure)


def record_main(folder, corners, guard_corners):
    models, guards, failed = {}, {}, []
    for corner in corners:
        try:
            models[corner] = read_model(folder, corner)
            print("%s: model record read" % corner)
        except RecordError as error:
            print("record failed: %s" % error, file=sys.stderr)
            failed.append(str(error))
    for corner in guard_corners:
        try:
            if corner not in models:
                raise RecordError("%s: a whole-guard run needs the model record of its corner"
                                  % corner)
            found = read_guard(folder, corner)
            guards[corner] = found
            placed = slow_window(models[corner][1][GUARD_OVERDRIVE], 1)[1]
            if abs(found["offset_ns"] - placed) > PLACEMENT_NS:
                raise RecordError("%s: the whole-guard step landed %.1f ns after PHI_AMP falls, "
                                  "not at %.1f ns" % (corner, found["offset_ns"], placed))
            print("%s: whole-guard response %.3f us" % (corner, found["response_us"]))
        except RecordError as error:
            print("record failed: %s" % error, file=sys.stderr)
            failed.append(str(error))
    if not models:
        print("no corner has a model record, so nothing is written", file=sys.stderr)
        return 1
    write_record(folder, models, guards, failed)
    plot(models, guards, read_commit(folder))
    for miss in misses(models, guards):
        print("over the limit: %s" % miss)
    print("wrote %s and %s" % (RECORD.name, PLOT.name))
    return 1 if failed else 0


def main(argv):
    usage = ("usage: python3 -m benches.overdrive model | guard | step FOLDER CORNER"
             " | record FOLDER 'CORNER ...' 'GUARD_CORNER ...'")
    command = argv[1] if len(argv) > 1 else ""
    try:
        if command == "model" and len(argv) == 2:
            return model_main()
        if command == "guard" and len(argv) == 2:
            return guard_main()
        if command == "step" and len(argv) == 4:
            print("%.7g" % step_time(argv[2], argv[3]))
            return 0
        if command == "record" and len(argv) == 5:
            return record_main(argv[2], argv[3].replace(",", " ").split(),
                               argv[4].replace(",", " ").split())
    except (BlockError, RecordError, OSError) as error:
        print("overdrive %s failed: %s" % (command, error), file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
