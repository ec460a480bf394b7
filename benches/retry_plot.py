"""Plot of the retry bench: the retries into a persisting overcurrent up to FAULT."""

import sys

import numpy as np

from elmas.waveform import MeasurementError, read_wrdata

COLUMNS = ["iload", "isupply", "sw_on", "trip", "fault"]


def plot(wave, path, title):
    """Supply and load current above, SW_ON, TRIP and FAULT below, offset so that none hides."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"] * 1e6
    level = float(np.max(wave["trip"]))
    if level <= 0:
        raise MeasurementError("TRIP never rises above 0 V, so the logic level is unknown")
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    axes[0].plot(time, 1e3 * wave["isupply"], label="supply current")
    axes[0].plot(time, 1e3 * wave["iload"], "--", label="load on VCORE")
    axes[0].set_ylabel("mA")
    axes[0].legend(loc="upper left")
    axes[0].set_title(title)
    # Each logic trace sits on its own line, one and a half logic levels apart
    for row, name in enumerate(("sw_on", "trip", "fault")):
        axes[1].plot(time, wave[name] / level + 1.5 * (2 - row), label=name.upper())
    axes[1].set_yticks([0.5 + 1.5 * (2 - row) for row in range(3)])
    axes[1].set_yticklabels(["SW_ON", "TRIP", "FAULT"])
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m benches.retry_plot RETRY_DAT PLOT_PNG TITLE", file=sys.stderr)
        return 2
    try:
        wave = read_wrdata(argv[1], COLUMNS)
        plot(wave, argv[2], argv[3])
    except MeasurementError as error:
        print("retry plot: %s" % error, file=sys.stderr)
        return 1
    print("plot written to %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
