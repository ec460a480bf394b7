"""Model threshold against code at one corner."""

import csv
import os
import sys
from pathlib import Path

from benches import model
from benches.model_blocks import BlockError, environment, log, parameters

CODES = range(16)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    log("model record at %s" % env["SIGNOFF_CORNER"])

    # Take every parameter from its own block
    values = parameters(env)

    # Find the model's threshold at every code
    rows = []
    for code in CODES:
        found = model.model_threshold(folder / ("code%d" % code), values, code)
        settled = model.analytic_threshold(values, code)
        rows.append((code, found * 1e3, settled * 1e3))
        log("code %d: %.4f mA (settled %.4f mA)" % rows[-1])

    # Keep the record beside the run
    with open(folder / "record.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd", "temp", "code", "threshold_ma", "settled_ma"])
        for row in rows:
            writer.writerow([env["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS", ""),
                             env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], row[0],
                             "%.5f" % row[1], "%.5f" % row[2]])
    for code, found, _ in rows:
        print("threshold_code%d_ma = %.5f" % (code, found))
    for name in ("r_on_ohm", "delta", "v_os_v", "tau_s", "r_sense_ohm", "r_ladder_ohm", "h_rise",
                 "h_fall", "t_cmp_s", "t_fall_s"):
        print("%s = %.6g" % (name, values[name]))


if __name__ == "__main__":
    try:
        main()
    except (BlockError, OSError) as error:
        print("model record failed: %s" % error, file=sys.stderr)
        sys.exit(1)
