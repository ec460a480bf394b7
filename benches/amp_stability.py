"""Nulling loop bench of the sense amplifier with its bias"""

import os
import sys
import time

from benches.stability import (NULLING_CLOCKS, NULLING_INPUT, SENSE_AMP, BenchError, Bench,
                               break_loop, margin)
from elmas.ngspice import SimulationError
from elmas.probe import ProbeError, hold_nodes, spelled

BIAS = "elmas_bias"
HOLDS = {"X2": 0.6, "FG": 0.6}

# Sense resistor of the reference cell at the threshold, as the follower's drain load
SENSE_LOAD_OHM = 6.2e3


def log(text):
    print(text, flush=True)


def ports(netlist, name):
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError("no subcircuit %s in the netlist" % name)


def deck(header, cells, sense_ports, bias_ports, holds=HOLDS):
    connections = {"PHI_AZ": "VIN", "PHI_AMP": "0", "IB": "IB_SA", "VIN": "VIN", "VSS": "0",
                   "VCORE": "VIN", "VREP": "VIN", "VREP_SENSE": "VIN", "SENSE": "SENSE"}
    bias = {"VIN": "VIN", "VSS": "0", "IB_SA": "IB_SA", "IB_CMP": "0", "IB_GD": "0"}
    try:
        sense = " ".join(connections[port.upper()] for port in sense_ports)
        bias_line = " ".join(bias[port.upper()] for port in bias_ports)
    except KeyError as unknown:
        raise BenchError("the bench does not know port %s" % unknown) from None
    lines = ["* nulling loop of the sense amplifier", ".include %s" % header, cells,
             ".param probe_vac=1 probe_iac=0"]
    lines += [".param hold_%s=%g" % item for item in holds.items()]
    lines += [".option rshunt=1e12",
              "vsource VIN 0 {vdd}",
              "xbias %s %s" % (bias_line, BIAS),
              "xsense %s %s" % (sense, SENSE_AMP),
              "rsense SENSE 0 %g" % SENSE_LOAD_OHM,
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError("%s is not set; run the bench through signoff" % missing) from None
    log("nulling loop bench at corner %s" % os.environ.get("SIGNOFF_CORNER", "unknown"))
    started = time.process_time()

    with open(netlist_path) as handle:
        netlist = handle.read()
    holds = {spelled(netlist, SENSE_AMP, name): value for name, value in HOLDS.items()}
    cells = hold_nodes(break_loop(netlist, NULLING_INPUT, NULLING_CLOCKS), SENSE_AMP, holds)

    bench = Bench(folder, header)
    bench.start()
    bench.load("nulling", deck(header, cells, ports(netlist, SENSE_AMP), ports(netlist, BIAS),
                               holds))
    point = bench.operating_point(["v(xsense.na)", "v(xsense.nb)", "v(xsense.o1)"])
    log("zeroing leaves NA at %.4f V and NB at %.4f V" % (point["v(xsense.na)"],
                                                         point["v(xsense.nb)"]))

    degrees, crossing = margin("nulling loop", *bench.loop(NULLING_INPUT, instance="xsense"))

    log("cpu time %.1f s" % (time.process_time() - started))
    print("pm_null_deg = %.4g" % degrees)
    print("fc_null_mhz = %.4g" % (crossing / 1e6))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, ProbeError, OSError, ValueError) as error:
        print("nulling loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
