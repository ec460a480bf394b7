"""Story of one whole-guard run, read from the guard bench's waveforms."""

import sys

import numpy as np

from elmas.waveform import MeasurementError, crossings, read_wrdata

COLUMNS = ["vin", "vcore", "trip", "sw_full", "iload"]

# Load level between the guard bench's base load and its steps, in amps on the ILOAD node
STEP_LEVEL = 35e-3


def events(wave):
    """Time-ordered (time, text) pairs for the load, TRIP, SW_FULL and the core supply."""
    time = wave["time"]
    level = 0.5 * float(np.median(wave["vin"]))
    found = []
    for at in crossings(time, wave["iload"], STEP_LEVEL, "rise"):
        found.append((at, "load steps up to %.0f mA" % (1e3 * np.interp(at + 50e-9, time, wave["iload"]))))
    for at in crossings(time, wave["iload"], STEP_LEVEL, "fall"):
        found.append((at, "load steps down to %.0f mA" % (1e3 * np.interp(at + 50e-9, time, wave["iload"]))))
    for at in crossings(time, wave["trip"], level, "rise"):
        found.append((at, "TRIP rises: switch off, hold-off starts"))
    for at in crossings(time, wave["trip"], level, "fall"):
        found.append((at, "TRIP falls: retry, soft start (RAMP)"))
    for at in crossings(time, wave["sw_full"], level, "rise"):
        vcore = np.interp(at, time, wave["vcore"])
        found.append((at, "SW_FULL rises (ON), VCORE at %.3f V" % vcore))
    error = np.abs(wave["vin"] - wave["vcore"]) / wave["vin"]
    for at in crossings(time, error, 0.02, "fall"):
        found.append((at, "VCORE comes within 2% of VIN"))
    for at in crossings(time, error, 0.02, "rise"):
        found.append((at, "VCORE leaves 2% of VIN"))
    return sorted(found)


def plot(wave, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5))
    axes[0].plot(time, 1e3 * wave["iload"])
    axes[0].set_ylabel("load (mA)")
    axes[1].plot(time, wave["vcore"], label="VCORE")
    axes[1].plot(time, wave["vin"], label="VIN")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right")
    axes[2].plot(time, wave["trip"], label="TRIP")
    axes[2].plot(time, wave["sw_full"], label="SW_FULL")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m elmas.demo GUARD_DAT [PLOT_PNG]", file=sys.stderr)
        return 2
    try:
        wave = read_wrdata(argv[1], COLUMNS)
    except MeasurementError as error:
        print("demo: %s" % error, file=sys.stderr)
        return 1
    for at, text in events(wave):
        print("%8.2f us  %s" % (at * 1e6, text))
    if len(argv) == 3:
        plot(wave, argv[2])
        print("plot written to %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
