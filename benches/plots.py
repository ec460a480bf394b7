"""Loop gain plot of the datasheet, from one stability run."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "doc" / "loop_gain.png"
LOADS = (("1ma", "1 mA", "b"), ("35ma", "35 mA", "r"))


class PlotError(RuntimeError):
    """A run's loop data can't be read."""


def read_loop(path):
    """Frequency, gain in dB and phase in degrees of one saved loop."""
    path = Path(path)
    if not path.is_file():
        raise PlotError("no loop data %s; run the stability bench first" % path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        try:
            rows = [(float(row["frequency_hz"]), float(row["gain_db"]), float(row["phase_deg"]))
                    for row in reader]
        except (KeyError, ValueError, TypeError) as error:
            raise PlotError("garbled loop data %s (%s)" % (path, error)) from None
    if len(rows) < 2:
        raise PlotError("%s holds fewer than two points" % path)
    return [list(column) for column in zip(*rows)]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m benches.plots STABILITY_RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        loops = {label: read_loop(folder / ("loop_%s.csv" % label)) for label, _, _ in LOADS}
    except PlotError as error:
        print("loop plot failed: %s" % error, file=sys.stderr)
        return 1

    # Draw gain over phase, both loads on each
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.5))
    for label, name, colour in LOADS:
        frequency, gain, phase = loops[label]
        gain_axes.semilogx(frequency, gain, colour, label="load %s" % name)
        phase_axes.semilogx(frequency, phase, colour, label="load %s" % name)
    gain_axes.axhline(0, color="k", lw=0.5)
    phase_axes.axhline(-180, color="k", lw=0.5)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Sense loop, broken at the follower gate", fontsize=9)
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)
    plt.close(figure)
    print("wrote %s" % PLOT.relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
