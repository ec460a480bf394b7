"""One-point trim of the ELMAS trip threshold."""

import argparse
import csv
import math
import re
import sys

# Ladder of 43 equal rppd units from IREF to VSS; code k taps (28 + k) units
LADDER_UNITS = 43
TAP_BASE_UNITS = 28
CODES = range(16)

# Sense resistor of 9 units and the 1000:1 replica set the threshold
SENSE_UNITS = 9
REPLICA_RATIO = 1000
REFERENCE_CURRENT = 10e-6

# Trim condition
TRIM_CURRENT = 40e-3
TRIM_CODE = 15

# Rising trip point of the comparator above REF at 27 C and 1.2 V, as a share of REF
# (4.0 mV at 0.25 V on the comparator bench at tt, schematic)
RISING_HYSTERESIS = 0.016

# Wide limits that only catch an open or shorted pin
IREF_PIN_RANGE = (0.1, 0.6)
VSENSE_PIN_RANGE = (0.05, 0.8)

# rppd unit (w = 2 um, l = 5.257 um) at 27 C at the kit's res_bcs and res_wcs corners
# The sheet moves 10% either way (234 and 286 ohm/sq), but the unit's two heads add about
# 35 ohm that stay put, so the unit moves only 9.5%.
UNIT_OHM_RANGE = (646.4, 782.3)

# Meter on the pins, at its lowest allowed resistance
METER_OHM = 10e6

# V(IREF) that the rppd spread allows on the tester
# IREF is the tester's own 10 uA, which does not follow rppd, so V(IREF) is that current times
# the 43-unit ladder. The low end is read through the meter, which takes about 0.3% off the
# ladder top. The kit's mismatch model lifts the ladder by about 0.4% on average with a sigma of
# about 0.08%, so each end gets 0.8% more, or a die at a corner would be refused for its
# mismatch. Both ends are rounded outward to 0.1 mV, the resolution of the readings.
LADDER_MISMATCH = 0.008
_LADDER_LOW, _LADDER_HIGH = (LADDER_UNITS * ohm for ohm in UNIT_OHM_RANGE)
IREF_RANGE = (
    math.floor(1e4 * REFERENCE_CURRENT * _LADDER_LOW * METER_OHM / (_LADDER_LOW + METER_OHM)
               * (1 - LADDER_MISMATCH)) / 1e4,
    math.ceil(1e4 * REFERENCE_CURRENT * _LADDER_HIGH * (1 + LADDER_MISMATCH)) / 1e4)

# Guard's own VIN current in ON at tt, taken off the VIN current to give the switch current
# (quiescent row, analog blocks measured and logic at 10 MHz from the flow's power report)
GUARD_QUIESCENT = 52.8e-6

# Switch currents that a forced load near the trim current can give; anything else is a
# misread supply current
SWITCH_CURRENT_RANGE = (30e-3, 50e-3)


class TrimError(ValueError):
    """The measurement can't give a valid code."""


def threshold_ma(code):
    """Nominal trip current of a code, in mA."""
    _check_code(code)
    units = TAP_BASE_UNITS + code
    return REPLICA_RATIO * REFERENCE_CURRENT * units / SENSE_UNITS * 1e3


def _check_code(code):
    if code not in CODES:
        raise TrimError("code %r is not one of 0 to 15" % (code,))


def _voltage(name, value, limits):
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError("%s reading %r is not a number" % (name, value)) from None
    if not math.isfinite(volts):
        raise TrimError("%s reading is %r" % (name, volts))
    low, high = limits
    if not low <= volts <= high:
        raise TrimError("%s reads %.4f V, outside %.2f V to %.2f V: check the pin for an open or short"
                        % (name, volts, low, high))
    return volts


def _reference(volts):
    low, high = IREF_RANGE
    if not low <= volts <= high:
        raise TrimError("V(IREF) reads %.4f V, outside the %.4f V to %.4f V that %.0f uA gives "
                        "across the ladder at any rppd corner: check the reference current and "
                        "the ladder"
                        % (volts, low, high, REFERENCE_CURRENT * 1e6))
    return volts


def _trip_message():
    return ("TRIP rose at %.0f mA with code %d: the untrimmed threshold is more than %.0f%% low"
            % (TRIM_CURRENT * 1e3, TRIM_CODE,
               100 * (1 - TRIM_CURRENT * 1e3 / threshold_ma(TRIM_CODE))))


def switch_current(vin_current, quiescent=GUARD_QUIESCENT):
    """Switch current from the VIN current of a forced-current reading.

    The guard's quiescent current comes off first, and the replica's share of what is left
    (one part in 1001) flows in the sense resistor, not in the switch.
    """
    try:
        amps = float(vin_current)
    except (TypeError, ValueError):
        raise TrimError("VIN current reading %r is not a number" % (vin_current,)) from None
    if not math.isfinite(amps):
        raise TrimError("VIN current reading is %r" % amps)
    return (amps - quiescent) / (1 + 1 / REPLICA_RATIO)


def _switch_current(amps):
    try:
        amps = float(amps)
    except (TypeError, ValueError):
        raise TrimError("switch current %r is not a number" % (amps,)) from None
    low, high = SWITCH_CURRENT_RANGE
    if not (math.isfinite(amps) and low <= amps <= high):
        raise TrimError("switch current %.4g mA is outside %.0f mA to %.0f mA: check the forced "
                        "load and the supply current reading" % (amps * 1e3, low * 1e3, high * 1e3))
    return amps


def ideal_code(v_sense, v_iref, hysteresis=RISING_HYSTERESIS, switch_amps=TRIM_CURRENT):
    """Code, not yet rounded, that puts the rising trip point at the trim current.

    The wanted tap voltage is V(VSENSE) less the rising hysteresis, scaled from the measured
    switch current to the trim current, and the ladder top V(IREF) gives it in units, so no
    absolute resistance enters.
    """
    v_sense = _voltage("V(VSENSE)", v_sense, VSENSE_PIN_RANGE)
    v_iref = _voltage("V(IREF)", v_iref, IREF_PIN_RANGE)
    scale = TRIM_CURRENT / _switch_current(switch_amps)
    wanted_units = LADDER_UNITS * v_sense * scale / (v_iref * (1 + hysteresis))
    return wanted_units - TAP_BASE_UNITS


def trim_code(v_sense, v_iref, tripped, hysteresis=RISING_HYSTERESIS, switch_amps=TRIM_CURRENT):
    """Code from one forced-current reading at code 15.

    switch_amps is the switch current during the reading (see switch_current). Fails if TRIP
    rose during the reading, if a pin or current reading is implausible, or if the code falls
    outside 0 to 15, which is the same as a corrected ratio V(VSENSE) / V(IREF) outside the
    range the ladder can match.
    """
    if tripped is None or tripped not in (True, False, 0, 1):
        raise TrimError("TRIP reading %r is not a flag" % (tripped,))
    if tripped:
        raise TrimError(_trip_message())
    exact = ideal_code(v_sense, v_iref, hysteresis, switch_amps)
    code = int(math.floor(exact + 0.5))
    if code not in CODES:
        low = (TAP_BASE_UNITS - 0.5) * (1 + hysteresis) / LADDER_UNITS
        high = (TAP_BASE_UNITS + 15.5) * (1 + hysteresis) / LADDER_UNITS
        raise TrimError("V(VSENSE) / V(IREF) scaled to %.0f mA = %.4f asks for code %.2f; the "
                        "ladder covers "
                        "%.4f to %.4f (codes 0 to 15)"
                        % (TRIM_CURRENT * 1e3,
                           float(v_sense) * TRIM_CURRENT / float(switch_amps) / float(v_iref),
                           exact, low, high))
    return code


# Test-floor tool

DIE_COLUMN = "die"
VSENSE_COLUMN = "vsense_v"
IREF_COLUMN = "viref_v"
SWITCH_COLUMN = "isw_ma"
VIN_COLUMN = "ivin_ma"
TRIP_COLUMN = "tripped"
RESULT_COLUMNS = ("die", "code", "threshold_ma", "error")

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FLAGS = {"0": False, "no": False, "false": False, "1": True, "yes": True, "true": True}

EXIT_TRIMMED = 0
EXIT_DIE_FAILED = 1
EXIT_UNUSABLE = 2

TOOL_HELP = """\
Trim code of each die from its reading at TRIM = 15, in ON, with the load forced so that the
switch carries 40 mA in all, the core's own current included.

Give the switch current in mA (--isw-ma, column isw_ma), or the VIN current in mA (--ivin-ma,
column ivin_ma), from which the tool takes off the guard's quiescent current (%.1f uA) and the
replica's share (one part in %d). Either way the ratio is corrected by 40 mA over the switch
current.

A die whose V(IREF) lies outside %.4f V to %.4f V, which is what 10 uA gives across the
ladder at any rppd corner, is refused. The threshold follows IREF one to one and the trim
can't remove it.

A CSV file has a header line with the columns die, vsense_v, viref_v, tripped, and exactly one
of isw_ma or ivin_ma, in any order. Other columns are ignored. tripped is 1, yes or true if TRIP
rose during the reading, and 0, no or false if not.

Exit status: 0 if every die got a code, 1 if any die failed, 2 if the input can't be used
(missing or empty file, missing column, wrong options) or the output can't be written.
""" % (GUARD_QUIESCENT * 1e6, REPLICA_RATIO + 1, IREF_RANGE[0], IREF_RANGE[1])


class InputError(Exception):
    """The tool's input or output can't be used at all."""


def _reading(name, value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        number = float(value)
    else:
        text = "" if value is None else str(value).strip()
        if not text:
            raise TrimError("no %s reading" % name)
        if not NUMBER.fullmatch(text):
            raise TrimError("%s reading %r is not a number" % (name, text))
        number = float(text)
    if not math.isfinite(number):
        raise TrimError("%s reading is %r" % (name, number))
    return number


def _flag(value):
    if isinstance(value, bool):
        return value
    text = "" if value is None else str(value).strip().lower()
    if not text:
        raise TrimError("no TRIP reading")
    if text not in FLAGS:
        raise TrimError("TRIP reading %r is not 1, 0, yes, no, true or false"
                        % (str(value).strip(),))
    return FLAGS[text]


def die_code(v_sense, v_iref, tripped, switch_ma=None, vin_ma=None):
    """Code and unrounded code of one die from its readings, as numbers or text.

    Give exactly one of switch_ma (switch current, mA) and vin_ma (VIN current, mA). Every bad
    reading is named in one TrimError.

    Only the tester's dies are held to IREF_RANGE. trim_code keeps the wide pin limits, because
    the trim bench calls it on simulated dies whose reference current is exact by construction.
    """
    if (switch_ma is None) == (vin_ma is None):
        raise TrimError("give either the switch current or the VIN current")

    # Parse every reading before giving up on the die
    problems = []

    def parse(read, *arguments):
        try:
            return read(*arguments)
        except TrimError as error:
            problems.append(str(error))
            return None

    v_sense = parse(_reading, "V(VSENSE)", v_sense)
    v_iref = parse(_reading, "V(IREF)", v_iref)
    if vin_ma is None:
        current = parse(_reading, "switch current", switch_ma)
    else:
        current = parse(_reading, "VIN current", vin_ma)
    tripped = parse(_flag, tripped)

    # Check every reading that parsed against its own range
    if v_sense is not None:
        parse(_voltage, "V(VSENSE)", v_sense, VSENSE_PIN_RANGE)
    if v_iref is not None:
        parse(_reference, v_iref)
    switch_amps = None
    if current is not None:
        amps = current * 1e-3 if vin_ma is None else switch_current(current * 1e-3)
        switch_amps = parse(_switch_current, amps)
    if tripped:
        problems.append(_trip_message())
    if problems:
        raise TrimError("; ".join(problems))

    code = trim_code(v_sense, v_iref, tripped, switch_amps=switch_amps)
    exact = ideal_code(v_sense, v_iref, switch_amps=switch_amps)
    return code, exact


def read_dies(path):
    """Dies of a tester's CSV file as dicts of die, line, readings and any row error."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            lines = list(_numbered_rows(handle))
    except OSError as error:
        raise InputError("can't read %s: %s" % (path, error.strerror or error)) from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise InputError("can't read %s as CSV: %s" % (path, error)) from None
    if not lines:
        raise InputError("%s is empty" % path)

    # Check the header
    header_line, header = lines[0]
    names = [name.strip().lower() for name in header]
    repeated = sorted({name for name in names if name and names.count(name) > 1})
    if repeated:
        raise InputError("%s has the column %s more than once" % (path, ", ".join(repeated)))
    missing = [name for name in (DIE_COLUMN, VSENSE_COLUMN, IREF_COLUMN, TRIP_COLUMN)
               if name not in names]
    currents = [name for name in (SWITCH_COLUMN, VIN_COLUMN) if name in names]
    if not currents:
        missing.append("%s or %s" % (SWITCH_COLUMN, VIN_COLUMN))
    if missing:
        raise InputError("%s has no column %s (header on line %d: %s)"
                         % (path, ", ".join(missing), header_line, ", ".join(header)))
    if len(currents) > 1:
        raise InputError("%s has both %s and %s; give one of them"
                         % (path, SWITCH_COLUMN, VIN_COLUMN))
    if len(lines) == 1:
        raise InputError("%s has a header but no dies" % path)

    # Collect the dies
    dies = []
    for line, row in lines[1:]:
        cells = dict(zip(names, (cell.strip() for cell in row)))
        die = {"die": cells.get(DIE_COLUMN, ""), "line": line, "error": None,
               "v_sense": cells.get(VSENSE_COLUMN), "v_iref": cells.get(IREF_COLUMN),
               "tripped": cells.get(TRIP_COLUMN), "switch_ma": None, "vin_ma": None}
        if currents[0] == SWITCH_COLUMN:
            die["switch_ma"] = cells.get(SWITCH_COLUMN, "")
        else:
            die["vin_ma"] = cells.get(VIN_COLUMN, "")
        if not die["die"]:
            die["die"] = "line %d" % line
            die["error"] = "no die id"
        elif len(row) > len(names):
            # A decimal comma or a stray separator shifts every later field of the row
            die["error"] = ("line %d has %d fields but the header has %d (check for a decimal "
                            "comma)" % (line, len(row), len(names)))
        dies.append(die)

    # Refuse a die id that appears twice, because the tester can't tell which code is meant
    seen = {}
    for die in dies:
        seen.setdefault(die["die"], []).append(die["line"])
    for die in dies:
        lines_of_die = seen[die["die"]]
        if len(lines_of_die) > 1 and die["error"] is None:
            die["error"] = "die id %s appears on lines %s" % (
                die["die"], ", ".join(str(line) for line in lines_of_die))
    return dies


def _numbered_rows(handle):
    reader = csv.reader(handle)
    for row in reader:
        if any(cell.strip() for cell in row):
            yield reader.line_num, row


def trim_dies(dies):
    """Add each die's code, unrounded code and nominal threshold, or its error, and print it."""
    for die in dies:
        die.setdefault("error", None)
        die["code"] = None
        if die["error"] is None:
            try:
                die["code"], die["exact"] = die_code(die["v_sense"], die["v_iref"], die["tripped"],
                                                     die.get("switch_ma"), die.get("vin_ma"))
            except TrimError as error:
                die["error"] = str(error)
        if die["code"] is None:
            print("%s: error: %s" % (die["die"], die["error"]))
        else:
            print("%s: code %d (%.2f unrounded), nominal threshold %.2f mA"
                  % (die["die"], die["code"], die["exact"], threshold_ma(die["code"])))
    return dies


def write_results(path, dies):
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(RESULT_COLUMNS)
            for die in dies:
                if die["code"] is None:
                    writer.writerow((die["die"], "", "", die["error"]))
                else:
                    writer.writerow((die["die"], die["code"], "%.2f" % threshold_ma(die["code"]),
                                     ""))
    except OSError as error:
        raise InputError("can't write %s: %s" % (path, error.strerror or error)) from None


def _count(dies):
    return "1 die" if dies == 1 else "%d dies" % dies


def parser():
    arguments = argparse.ArgumentParser(
        prog="python3 -m elmas.trim", description=TOOL_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    arguments.add_argument("readings", nargs="?", metavar="FILE",
                           help="CSV file with one die a line")
    arguments.add_argument("--out", metavar="FILE",
                           help="write die, code, threshold_ma and error of every die to a "
                                "CSV file")
    die = arguments.add_argument_group("one die on the command line")
    die.add_argument("--die", default="die", help="die id (default: die)")
    die.add_argument("--vsense", metavar="VOLTS", help="V(VSENSE) averaged over one frame, in V")
    die.add_argument("--viref", metavar="VOLTS", help="V(IREF) averaged over one frame, in V")
    current = die.add_mutually_exclusive_group()
    current.add_argument("--isw-ma", metavar="MA",
                         help="switch current during the reading, in mA, core current included")
    current.add_argument("--ivin-ma", metavar="MA",
                         help="VIN current during the reading, in mA; the guard's quiescent "
                              "current and the replica's share are taken off")
    die.add_argument("--tripped", metavar="FLAG",
                     help="whether TRIP rose during the reading (1, yes, true or 0, no, false)")
    return arguments


def main(argv=None):
    arguments = parser()
    options = arguments.parse_args(argv)
    single = [options.vsense, options.viref, options.isw_ma, options.ivin_ma, options.tripped]

    # Gather the dies from the file or the command line
    if options.readings is not None:
        if any(value is not None for value in single):
            arguments.error("give a file or one die's readings, not both")
        try:
            dies = read_dies(options.readings)
        except InputError as error:
            print("trim failed: %s" % error, file=sys.stderr)
            return EXIT_UNUSABLE
        print("trimming %s from %s" % (_count(len(dies)), options.readings))
    else:
        absent = [flag for flag, value in (("--vsense", options.vsense),
                                           ("--viref", options.viref),
                                           ("--tripped", options.tripped)) if value is None]
        if options.isw_ma is None and options.ivin_ma is None:
            absent.append("one of --isw-ma and --ivin-ma")
        if len(absent) == 4:
            arguments.error("give a CSV file, or one die's readings (see --help)")
        if absent:
            arguments.error("one die also needs %s" % ", ".join(absent))
        dies = [{"die": options.die, "v_sense": options.vsense, "v_iref": options.viref,
                 "tripped": options.tripped, "switch_ma": options.isw_ma,
                 "vin_ma": options.ivin_ma, "error": None}]
        print("trimming one die from the command line")

    trim_dies(dies)

    # Write the results before the summary
    if options.out:
        try:
            write_results(options.out, dies)
        except InputError as error:
            print("trim failed: %s" % error, file=sys.stderr)
            return EXIT_UNUSABLE
        print("results written to %s" % options.out)

    failed = sum(die["code"] is None for die in dies)
    print("%s: %d trimmed, %d failed" % (_count(len(dies)), len(dies) - failed, failed))
    return EXIT_DIE_FAILED if failed else EXIT_TRIMMED


if __name__ == "__main__":
    sys.exit(main())
