"""Model records of the threshold against code and temperature."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
RECORD = DOC / "model_records.rst"
CODE_PLOT = DOC / "model_threshold_code.png"
TEMPERATURE_PLOT = DOC / "model_threshold_temperature.png"
BENCH = "model_record"
CODES = range(16)
TEMPERATURE_CODE = 8


class RecordError(RuntimeError):
    """A record can't be read."""


def nominal_ma(code):
    return 10.0 * (28 + code) / 9


def read_record(folder, corner):
    """Thresholds of one corner's run, by code, with its process, supply and temperature."""
    path = Path(folder) / corner / "spec" / BENCH / corner / "record.csv"
    if not path.is_file():
        log = Path(folder) / ("%s.log" % corner)
        last = log.read_text().strip().splitlines()[-3:] if log.is_file() else ["no log"]
        raise RecordError("%s: no record (%s)" % (corner, " / ".join(last)))
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        thresholds = {int(row["code"]): float(row["threshold_ma"]) for row in rows}
        first = rows[0]
        condition = (first["process"], float(first["vdd"]), float(first["temp"]))
    except (KeyError, ValueError, IndexError) as error:
        raise RecordError("%s: garbled record %s (%s)" % (corner, path, error)) from None
    if not condition[0]:
        raise RecordError("%s: the record names no process" % corner)
    if sorted(thresholds) != list(CODES):
        raise RecordError("%s: the record holds codes %s, not 0 to 15" % (corner, sorted(thresholds)))
    return condition, thresholds


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width)
                                  for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def read_commit(folder):
    """The commit that the records' runs were made on, as make wrote it."""
    path = Path(folder) / "commit.txt"
    commit = path.read_text().strip() if path.is_file() else ""
    if not commit:
        raise RecordError("no commit in %s; run the records through make records" % path)
    return commit


def write_doc(found, failed, folder):
    corners = list(found)
    commit = read_commit(folder)
    lines = ["Model records", "=============", "",
             ".. Written by benches/records.py from the runs of `make records`; do not edit.", "",
             "These records come from the real-number model alone, with every parameter taken",
             "from the block simulations at each corner (sense amplifier and switch extracted,",
             "the other blocks from their schematics). They were made by ``make records`` on",
             "commit %s. No transistor-level threshold search was run for them." % commit, ""]

    lines += ["Threshold against code", "----------------------", "",
              "The table gives the model's rising trip point in mA at each code before trim, found",
              "on a 0.1 mA/us ramp of the core current, beside the nominal tap value",
              "10 mA × (28 + code) / 9.", ""]
    header = ["Code", "Tap"] + corners
    rows = [[code, "%.2f" % nominal_ma(code)] + ["%.2f" % found[corner][1][code]
                                                  for corner in corners] for code in CODES]
    lines += table(header, rows) + [""]

    lines += ["Threshold against temperature", "-----------------------------", "",
              "The table gives the model's threshold at code %d against temperature." %
              TEMPERATURE_CODE, ""]
    rows = [[corner, found[corner][0][0], "%.2f" % found[corner][0][1],
             "%.0f" % found[corner][0][2], "%.3f" % found[corner][1][TEMPERATURE_CODE]]
            for corner in corners]
    lines += table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Threshold (mA)"], rows)
    lines += [""]

    if failed:
        lines += ["Failed runs", "-----------", ""]
        lines += ["- %s" % reason for reason in failed] + [""]
    lines += [".. image:: model_threshold_code.png", "",
              ".. image:: model_threshold_temperature.png", ""]
    RECORD.write_text("\n".join(lines))


def plot(found):
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    axes.plot(list(CODES), [nominal_ma(code) for code in CODES], "k--", label="tap value")
    for corner, (_, thresholds) in found.items():
        axes.plot(list(CODES), [thresholds[code] for code in CODES], ".-", lw=0.8, label=corner)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("rising trip point (mA)")
    axes.set_title("Model threshold against code, before trim")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(CODE_PLOT, dpi=110)
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    for process, style in (("ss", "b.-"), ("ff", "r.-")):
        points = sorted((condition[2], thresholds[TEMPERATURE_CODE])
                        for condition, thresholds in found.values() if condition[0] == process)
        if points:
            axes.plot(*zip(*points), style, label="%s, code %d" % (process, TEMPERATURE_CODE))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("rising trip point (mA)")
    axes.set_title("Model threshold against temperature")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(TEMPERATURE_PLOT, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m benches.records RUN_FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = argv[1], argv[2:]
    found, failed = {}, []
    for corner in corners:
        try:
            found[corner] = read_record(folder, corner)
            print("%s: code %d at %.3f mA" % (corner, TEMPERATURE_CODE,
                                              found[corner][1][TEMPERATURE_CODE]))
        except RecordError as error:
            print("record failed: %s" % error, file=sys.stderr)
            failed.append(str(error))
    if not found:
        print("no corner has a record, so nothing is written", file=sys.stderr)
        return 1
    try:
        write_doc(found, failed, folder)
    except RecordError as error:
        print("record failed: %s" % error, file=sys.stderr)
        return 1
    plot(found)
    print("wrote %s, %s and %s" % (RECORD.name, CODE_PLOT.name, TEMPERATURE_PLOT.name))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
