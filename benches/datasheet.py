"""Electrical characteristics table of the datasheet, from one sign-off run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATION = ROOT / "signoff" / "elmas.toml"
TABLE = ROOT / "doc" / "characteristics.rst"
TYPICAL = "tt"

# Rows in datasheet order, with the source of their figure
ROWS = [
    ("threshold_trimmed", "Trip threshold after trim, 3 sigma", "extracted"),
    ("threshold_untrimmed", "Threshold error at code 8 before trim, 3 sigma", "extracted"),
    ("offset_after_autozero", "Sense amplifier offset after auto-zero, 3 sigma", "extracted"),
    ("residual_change", "Residual offset change against 27 C and 1.2 V, 3 sigma", "extracted"),
    ("model_agreement", "Model threshold against the transistors", "model"),
    ("trip_response", "Trip response, 10 to 200 mA step in a hold window", "extracted"),
    ("clock_stop_cut", "Cut with CLK stopped, 20 to 80 mA step, to 10% of the peak", "extracted"),
    ("turnoff", "Turn-off of 200 mA, 90% to 10%", "extracted"),
    ("vin_peak", "VIN peak over the source at the trip", "extracted"),
    ("switch_drop", "Switch drop at 20 mA", "extracted"),
    ("phase_margin_1ma", "Sense loop phase margin at 1 mA", "extracted"),
    ("phase_margin_35ma", "Sense loop phase margin at 35 mA", "extracted"),
    ("phase_margin_nulling", "Nulling loop phase margin", "extracted"),
    ("phase_margin_saturated", "Phase margin, replica saturated in RAMP", "extracted"),
    ("first_stage_gain", "First-stage gain", "extracted"),
    ("comparator_delay", "Comparator delay at 10% overdrive", "schematic"),
    ("scr_recovery", "Core error 20 us after retry from a latched SCR", "extracted"),
    ("no_false_trip", "False trips, 0 to 20 mA steps and restart", "extracted"),
    ("soft_start_settled", "VCORE settled before SW_FULL at the retry", "extracted"),
    ("bias_startup", "Bias settling after supply ramps and dips", "schematic"),
    ("quiescent", "Quiescent current, analog blocks and logic", "extracted"),
    ("noise_share", "Noise, rms share of the switch drop at 40 mA", "estimate"),
]

# IREF row, derived from the trimmed threshold, which follows IREF one to one
IREF_ROW = "threshold_trimmed"
IREF_LABEL = "IREF in use against IREF at trim, within the threshold limit"


class DatasheetError(RuntimeError):
    """The run's figures can't be read."""


def limits():
    """Limits and units of every row, the locked ones and the project's own."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    included = tomllib.loads((ROOT / configuration["include"]).read_text())
    rows = {}
    for row in included.get("spec", []) + configuration.get("spec", []):
        rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "%g to %g" % (low, high)
    if low is not None:
        return "at least %g" % low
    if high is not None:
        return "at most %g" % high
    raise DatasheetError("row %s has no limit" % row["name"])


def read_values(path):
    """Every figure of the run by row, as (corner, value) pairs."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("no values file %s" % path)
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError("%s has no row, where and value columns" % path)
        for line in reader:
            corner = re.split(r"[ ,]", line["where"].strip())[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError("%s: %s at %s reads %r" % (path, line["row"], line["where"],
                                                                line["value"])) from None
            found.setdefault(line["row"], []).append((corner, value))
    return found


def characteristics(found, rows):
    """Least, typical and greatest figure of each row, with its limit and unit."""
    table = []
    for name, label, source in ROWS:
        row = rows[name]
        if name not in found:
            # signoff leaves out a stretch row that was not measured at every corner
            if row.get("stretch"):
                table.append([label, "", "", "", row.get("unit", ""), limit_text(row),
                              "%s, not measured in this run" % source])
                continue
            raise DatasheetError("the run has no figure for %s" % name)
        values = [value for _, value in found[name]]
        typical = [value for corner, value in found[name] if corner == TYPICAL]
        table.append([label, "%.4g" % min(values),
                      " / ".join("%.4g" % value for value in typical) if typical else "",
                      "%.4g" % max(values), row.get("unit", ""), limit_text(row),
                      source])
    return table


def iref_allowance(found, rows):
    """How far IREF may move from its value at trim before the trimmed threshold leaves its limit.

    The threshold scales with IREF, so the lowest threshold sets the allowance downwards and the
    highest sets it upwards.
    """
    values = [value for _, value in found.get(IREF_ROW, [])]
    if not values:
        raise DatasheetError("the run has no figure for %s" % IREF_ROW)
    row = rows[IREF_ROW]
    if row.get("min") is None or row.get("max") is None:
        raise DatasheetError("row %s needs both limits for the IREF allowance" % IREF_ROW)
    if min(values) <= 0:
        raise DatasheetError("%s reads %g, not a threshold" % (IREF_ROW, min(values)))
    low = 100 * (row["min"] / min(values) - 1)
    high = 100 * (row["max"] / max(values) - 1)
    if low >= 0 or high <= 0:
        raise DatasheetError("the trimmed threshold is outside its limit, so IREF has no allowance")
    return [IREF_LABEL, "%.3g" % low, "", "%.3g" % high, "%", "", "from the row above"]


def write(table, run):
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *table)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths))
    lines = [".. Written by benches/datasheet.py from %s; do not edit." % run, "",
             rule, line(header), rule] + [line(row) for row in table] + [rule, ""]
    TABLE.write_text("\n".join(lines))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m benches.datasheet VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    try:
        found = read_values(argv[1])
        rows = limits()
        table = characteristics(found, rows)
        table.insert(1, iref_allowance(found, rows))
    except DatasheetError as error:
        print("datasheet table failed: %s" % error, file=sys.stderr)
        return 1
    write(table, argv[2])
    print("wrote %s with %d rows" % (TABLE.relative_to(ROOT), len(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
