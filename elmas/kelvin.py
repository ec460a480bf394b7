"""Kelvin error of the drawn switch, from the node voltages of its extracted netlist."""

import os
import sys

import numpy as np

INSTANCE = "xswitch"


class KelvinError(ValueError):
    """The netlist or the waveforms do not hold what the figure needs."""


def read_raw(text):
    """Mean of every vector of an ngspice ASCII raw file, by lower-case name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError):
        raise KelvinError("not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise KelvinError("garbled variable line: %r" % line)
        names.append(words[1].lower())
    tokens = " ".join(lines[values + 1:]).split()
    if not tokens or len(tokens) % (count + 1):
        raise KelvinError("the raw file's values are cut short")
    try:
        table = np.array(tokens, dtype=float).reshape(-1, count + 1)[:, 1:]
    except ValueError:
        raise KelvinError("a value of the raw file is not a number") from None
    return dict(zip(names, table.mean(axis=0)))


def switch_devices(netlist, cell="elmas_switch"):
    """The ports and the (drain, gate, source) nodes of every transistor of the cell."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:]], True
        elif inside and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and "pmos" in words[5].lower():
            devices.append(tuple(word.lower() for word in words[1:4]))
    if ports is None:
        raise KelvinError("no .subckt %s in the netlist" % cell)
    if not devices:
        raise KelvinError("%s holds no transistor" % cell)
    return ports, devices


def net(node):
    return node.split("__")[0]


def kelvin(netlist, voltages):
    """V(VREP) less the idle sense strip's voltage, in volts.

    The sense strip is the drain of the dummy whose gate is at VIN and whose other end is VREP.
    """
    ports, devices = switch_devices(netlist)

    def volts(node):
        key = "v(%s)" % node if node in ports else "v(%s.%s)" % (INSTANCE, node)
        if key not in voltages:
            raise KelvinError("no voltage %s in the waveforms" % key)
        return voltages[key]

    taps = [drain if net(source) == "vrep" else source for drain, gate, source in devices
            if net(gate) == "vin" and {net(drain), net(source)} == {"vrep", "vcore"}]
    if len(taps) != 1:
        raise KelvinError("%d dummies join VREP to VCORE, where the sense strip needs exactly one" % len(taps))
    return volts("vrep") - volts(taps[0])


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "cells.spice")) as netlist, open(os.path.join(folder, "kelvin.raw")) as raw:
            error = kelvin(netlist.read(), read_raw(raw.read()))
    except (OSError, KelvinError) as problem:
        print("kelvin: %s" % problem, file=sys.stderr)
        return 1
    print("kelvin_signed_mv = %.6g" % (1e3 * error))
    print("kelvin_error_mv = %.6g" % abs(1e3 * error))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
