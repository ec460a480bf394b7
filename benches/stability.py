"""Sense loop stability bench"""

import math
import os
import re
import sys
import time

import numpy as np

from elmas.ngspice import Session, SimulationError
from elmas.probe import ProbeError, hold_nodes, insert_probe, spelled, switches_on
from elmas.stability import StabilityError, loop_gain, phase_margin

SENSE_AMP = "elmas_sense_amp"
LEAVES = ("elmas_bias", "elmas_switch", "elmas_gate_driver", "elmas_sense_amp",
          "elmas_reference", "elmas_comparator")
SCHEMATICS = "build/xschem"

# Loop breaks and held capacitor nodes of the sense amplifier
FOLLOWER_GATE = "FG"
FOLLOWER_CLOCKS = ("amp", "ampb")
NULLING_INPUT = "NA"
NULLING_CLOCKS = ("az", "azb")
NULLING_VECTORS = {"NA": "xcore.xsense.na", "NB": "xcore.xsense.nb"}

# Hold the second-stage input and the follower gate during zeroing, as their capacitors do. Left
# floating they stop Newton. Their level moves NA and NB by a few microvolts through the supply.
ZEROING_HOLDS = {"X2": 0.6, "FG": 0.6}

POINT_VECTORS = {"VCORE": "vcore", "VREP": "xcore.vrep", "FG": "xcore.xsense.fg",
                 "GATE": "xcore.gate", "SENSE": "vsense", "O1": "xcore.xsense.o1",
                 "X2": "xcore.xsense.x2", "OUT2": "xcore.xsense.out2"}

SWEEP = "ac dec 10 1k 1g"

# First-stage gain at the threshold load
GAIN_LOAD = "35ma"
GAIN_SWEEP = "ac lin 1 0.1 0.1"
LOADS = (("1ma", 1e-3), ("35ma", 35e-3))
NULLING_LOAD = "1ma"

# Saturated replica of RAMP
SATURATED_CORE_V = 0.75
SATURATED_CURRENT = 20e-3
CORE_HOLD_OHM = 0.5
# The switch gate source reaches the gate through an inductor that is open over the sweep, so the
# gate sees only the driver and its Miller capacitors there, as during the ramp.
GATE_HENRY = 1e6
GATE_TOLERANCE = 0.02
GATE_STEPS = 12

# Follower gate guesses that start Newton near the closed loop. The cold corners do not converge
# from zero. In RAMP the follower sits far lower because the core is held low.
FOLLOWER_BELOW_VDD = {"1ma": 0.4, "35ma": 0.68}
FOLLOWER_IN_RAMP = 0.25
GUESS_VECTORS = ("vcore", "xcore.vrep", "xcore.xsense.o1", "xcore.xsense.x2", "xcore.xsense.fg",
                 "xcore.xsense.out2")
CONTINUATION_STEPS = 4
GUESS_SHIFTS = (0.0, -0.05, 0.05, -0.1, 0.1, -0.15, -0.2, -0.25)


class BenchError(RuntimeError):
    """A simulation failed or a figure could not be read."""


def log(text):
    print(text, flush=True)


def read_cells(netlist_path):
    """Leaf cells from the sign-off netlist, and from the schematics for any it leaves out."""
    with open(netlist_path) as handle:
        text = handle.read()
    defined = {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    if SENSE_AMP not in defined:
        raise BenchError("%s has no subcircuit %s" % (netlist_path, SENSE_AMP))
    parts = [text]
    for leaf in LEAVES:
        if leaf not in defined:
            path = os.path.join(SCHEMATICS, leaf + ".spice")
            log("note: %s is not in the sign-off netlist, so its schematic %s is used" % (leaf, path))
            with open(path) as handle:
                parts.append(handle.read())
    return "\n".join(parts)


def as_spelled(cells, nodes):
    """Node names as the sense amplifier's netlist spells them, an extracted one in lower case."""
    return [spelled(cells, SENSE_AMP, node) for node in nodes]


def break_loop(cells, node, clocks):
    """Probe at `node`, between the switches clocked by `clocks` and the node's other loads.

    The switches are found by their connections, because an extracted netlist numbers its
    devices anew.
    """
    drivers = switches_on(cells, SENSE_AMP, node, clocks)
    return insert_probe(cells, SENSE_AMP, spelled(cells, SENSE_AMP, node), drivers)


def logic(levels):
    lines = ["vone ONE 0 1", "vzero ZERO 0 0"]
    for pin, high in levels.items():
        lines.append("x%s %s VIN 0 %s bench_logic" % (pin.lower().replace("_", ""), pin,
                                                     "ONE" if high else "ZERO"))
    return lines


def deck(header, cells, title, zeroing, load=0.0, gate=None, holds=None, nodeset=None,
         solver="klu"):
    """Analog core at one phase, with the probe and hold sources already in `cells`.

    A given `gate` holds the core at the saturated-replica point of RAMP, with the switch gate at
    that voltage.
    """
    saturated = gate is not None
    levels = {
        "SW_ON": True, "SW_FULL": not saturated, "RAMP_HI": saturated,
        "CODE3": True, "CODE2": False, "CODE1": False, "CODE0": False,
        "PHI_AZ": zeroing, "PHI_AMP": not zeroing,
    }
    lines = ["* %s" % title, ".include %s" % header, cells,
             ".include spice/elmas_core.spice",
             ".include benches/lib/core_load.spice",
             ".include benches/lib/supply.spice",
             ".param probe_vac=1 probe_iac=0"]
    for node, value in (holds or {}).items():
        lines.append(".param hold_%s=%.9g" % (node, value))

    # A path to ground for the nodes held on capacitors. Without it Newton fails on the whole core
    # and ngspice falls back to a transient operating point, which can stall or end on NaN.
    # KLU finds the extracted sense amplifier's point at 35 mA and ss_cold, where Sparse fails
    # from every guess.
    lines.append(".option rshunt=1e12 %s" % solver)
    if nodeset:
        lines.append(".nodeset " + " ".join("v(%s)=%.6g" % item for item in nodeset.items()))

    # Add supply, reference and load
    lines += ["vsource SOURCE 0 {vdd}", "rsource SOURCE VIN 20m", "iref 0 IREF 10u",
              "vload ILOAD 0 %.6g" % load, "xload VCORE 0 ILOAD core_load"]

    if saturated:
        # Hold the core low while it charges
        lines += ["vcorehold CORE_HOLD 0 %.6g" % SATURATED_CORE_V,
                  "rcorehold VCORE CORE_HOLD %.6g" % CORE_HOLD_OHM,
                  "vgate GATE_SET 0 %.9g" % gate,
                  "lgate GATE_SET xcore.GATE %.6g" % GATE_HENRY]

    lines += logic(levels)
    lines += ["xcore VIN 0 VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP",
              "+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW elmas_core", ".end"]
    return "\n".join(lines) + "\n"


def voltage_ratio(load_side, drive_side):
    """Return ratio of the series injection, -v(driver side) / v(load side)."""
    return -np.asarray(drive_side, dtype=complex) / np.asarray(load_side, dtype=complex)


def current_ratio(probe_current, injected=1.0):
    """Return ratio of the shunt injection from the series source's current.

    The series source runs from the load side (+) to the driver side, so its current is the
    load-side current with the sign turned, and the driver takes the rest of the injection.
    """
    into_load = -np.asarray(probe_current, dtype=complex)
    return (injected - into_load) / into_load


class Bench:
    def __init__(self, folder, header):
        self.folder = folder
        self.header = header
        self.session = None

    def start(self):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set, so the kit's OSDI models can't be loaded")
        self.session = Session(os.path.join(self.folder, "ngspice.log"))
        self.session.load_osdi(pdk_root)

    def load(self, name, text):
        path = os.path.join(self.folder, name + ".cir")
        with open(path, "w") as handle:
            handle.write(text)
        log("loading %s" % path)
        self.session.load(text)

    def scalar(self, vector):
        value = self.session.vector(vector)
        if value.size != 1 or not np.isfinite(value[0]):
            raise BenchError("%s is not one finite value" % vector)
        return float(value[0])

    def run(self, analysis):
        start = len(self.session.log)
        self.session.run(analysis)
        # ngspice falls back to a transient run when Newton fails, and that point can't be trusted
        if any("Transient op started" in line for line in self.session.log[start:]):
            raise BenchError("%s: the operating point needed the transient fallback" % analysis)

    def operating_point(self, vectors):
        self.run("op")
        return {vector: self.scalar(vector) for vector in vectors}

    def complex_vector(self, expression, name):
        self.session.command("let %s_re = real(%s)" % (name, expression))
        self.session.command("let %s_im = imag(%s)" % (name, expression))
        return self.session.vector(name + "_re") + 1j * self.session.vector(name + "_im")

    def loop(self, node, instance="xcore.xsense"):
        """Loop gain through the probe at `node` of `instance`, from one voltage and one current
        injection."""
        load_side = "v(%s.%s)" % (instance, node.lower())
        drive_side = "v(%s.%s_drive)" % (instance, node.lower())
        probe = "i(v.%s.vprobe)" % instance

        self.session.command("alter @v.%s.vprobe[acmag]=1" % instance)
        self.session.command("alter @i.%s.iprobe[acmag]=0" % instance)
        self.run(SWEEP)
        frequency = self.complex_vector("frequency", "sweep").real
        series = voltage_ratio(self.complex_vector(load_side, "load"),
                               self.complex_vector(drive_side, "drive"))

        self.session.command("alter @v.%s.vprobe[acmag]=0" % instance)
        self.session.command("alter @i.%s.iprobe[acmag]=1" % instance)
        self.run(SWEEP)
        shunt = current_ratio(self.complex_vector(probe, "probe"))
        return frequency, loop_gain(series, shunt)


def margin(name, frequency, gain):
    try:
        degrees, crossing = phase_margin(frequency, gain)
    except StabilityError as error:
        raise BenchError("%s: %s" % (name, error)) from None
    log("%s: %.1f dB at %.3g Hz, crossover %.3g MHz, margin %.1f degrees"
        % (name, 20 * np.log10(abs(gain[0])), frequency[0], crossing / 1e6, degrees))
    return degrees, crossing


def save_loop(path, frequency, gain):
    """Keep a loop gain beside the run for the datasheet's plots."""
    with open(path, "w") as handle:
        handle.write("frequency_hz,gain_db,phase_deg\n")
        phase = np.degrees(np.unwrap(np.angle(gain)))
        for point, magnitude, degrees in zip(frequency, 20 * np.log10(np.abs(gain)), phase):
            handle.write("%.6g,%.4f,%.3f\n" % (point, magnitude, degrees))


def zeroing(bench, name, cells, **options):
    bench.load(name, deck(bench.header, cells, name.replace("_", " "), zeroing=True,
                          holds=ZEROING_HOLDS, **options))
    point = bench.operating_point(list(NULLING_VECTORS.values()) + ["vcore"])
    held = {node: point[vector] for node, vector in NULLING_VECTORS.items()}
    log("%s leaves NA at %.4f V and NB at %.4f V" % (name.replace("_", " "), held["NA"], held["NB"]))
    return held, point["vcore"]


def find_gate(bench, vdd):
    """Switch gate voltage for the saturated-replica current, by secant steps on sqrt(I)."""
    wanted = math.sqrt(SATURATED_CURRENT)
    tried = []
    gate = vdd - 0.55
    for _ in range(GATE_STEPS):
        bench.session.command("alter vgate dc=%.9g" % gate)
        current = bench.operating_point(["i(vcorehold)"])["i(vcorehold)"]
        log("switch gate %.4f V gives %.2f mA" % (gate, 1e3 * current))
        if abs(current / SATURATED_CURRENT - 1) < GATE_TOLERANCE:
            return gate
        tried.append((gate, math.sqrt(max(current, 0.0))))
        if len(tried) < 2 or tried[-1][1] == tried[-2][1]:
            gate -= 0.05 if current < SATURATED_CURRENT else -0.05
        else:
            (gate_a, root_a), (gate_b, root_b) = tried[-2:]
            gate = gate_b + (wanted - root_b) * (gate_b - gate_a) / (root_b - root_a)
            gate = min(max(gate, 0.0), vdd)
    raise BenchError("no switch gate voltage gives %.0f mA within %d steps"
                     % (1e3 * SATURATED_CURRENT, GATE_STEPS))


def amplifying(bench, name, cells, held, nodeset, measure=True, **options):
    # Newton from one follower-gate guess fails on some corners, so nearby guesses are tried too
    point = None
    for shift in GUESS_SHIFTS:
        guess = dict(nodeset)
        for node in ("xcore.xsense.fg", "xcore.xsense.out2"):
            guess[node] = nodeset[node] + shift
        bench.load(name, deck(bench.header, cells, name.replace("_", " "), zeroing=False,
                              holds=held, nodeset=guess, **options))
        try:
            point = bench.operating_point(POINT_VECTORS.values())
            break
        except BenchError as error:
            log("%s: no operating point from a follower gate guess of %.3f V (%s)"
                % (name.replace("_", " "), guess["xcore.xsense.fg"], error))
    if point is None:
        raise BenchError("%s: no follower gate guess gave an operating point" % name)
    log("%s: %s" % (name.replace("_", " "), ", ".join(
        "%s %.4f V" % (node, point[vector]) for node, vector in POINT_VECTORS.items())))
    if not measure:
        return point, None, None
    loop = bench.loop(FOLLOWER_GATE)
    gain = first_stage_gain(bench) if name.endswith(GAIN_LOAD) else None
    return point, loop, gain


def first_stage_gain(bench):
    """First-stage gain of the loaded amplifying point, from node voltages at a low frequency.

    The series injection at the follower gate moves VREP, the OTA's inverting input, while VCORE
    hardly moves, and the first-stage output O1 follows their difference. At 0.1 Hz the Miller
    capacitor carries nothing, so this is the DC gain of the stage with the second stage on it.
    """
    bench.session.command("alter @v.xcore.xsense.vprobe[acmag]=1")
    bench.session.command("alter @i.xcore.xsense.iprobe[acmag]=0")
    bench.run(GAIN_SWEEP)
    output = bench.complex_vector("v(xcore.xsense.o1)", "gain_out")
    inputs = bench.complex_vector("v(xcore.vrep) - v(vcore)", "gain_in")
    return gain_from_steps(output[0], inputs[0])


def gain_from_steps(output_step, input_step):
    """Gain in dB of a stage whose output moved by `output_step` for `input_step` at its input."""
    output_step, input_step = complex(output_step), complex(input_step)
    if not all(math.isfinite(part) for part in (output_step.real, output_step.imag,
                                                  input_step.real, input_step.imag)):
        raise BenchError("the first-stage gain readings are not finite")
    if abs(input_step) == 0 or abs(output_step) == 0:
        raise BenchError("the first-stage gain readings are zero")
    gain = abs(output_step / input_step)
    log("first stage: output %.4g V for %.4g V at the input, %.1f dB"
        % (abs(output_step), abs(input_step), 20 * math.log10(gain)))
    return 20 * math.log10(gain)


def continued(bench, name, cells, held, start, start_load, load, measure=True, **options):
    """Amplifying point at `load`, reached in steps of load from a point found at `start_load`.

    Each step starts Newton from the node voltages of the step before. The extracted sense
    amplifier at ss_cold finds no point at 35 mA from any follower-gate guess alone.
    """
    point = start
    for step in range(1, CONTINUATION_STEPS + 1):
        current = start_load + (load - start_load) * step / CONTINUATION_STEPS
        last = step == CONTINUATION_STEPS
        guess = {vector: point[vector] for vector in GUESS_VECTORS}
        log("%s: continuing at %.2f mA" % (name.replace("_", " "), current * 1e3))
        point, loop, first_stage = amplifying(bench, name if last else "%s_step%d" % (name, step),
                                              cells, held, guess, measure=measure and last,
                                              load=current,
                                              **options)
    return point, loop, first_stage


def closed_loop_guess(core, held, follower):
    return {"vcore": core, "xcore.vrep": core, "xcore.xsense.o1": held["NB"],
            "xcore.xsense.x2": held["NB"], "xcore.xsense.fg": follower,
            "xcore.xsense.out2": follower}


def sense_loops(bench, follower, held, core, vdd):
    """Loop gain of the sense loop at each load, with the nulling correction of that load held.

    A load whose point Newton can't find from a guess is reached in steps from the load before.
    """
    previous = None
    loops = []
    for label, current in LOADS:
        name = "amplifying_%s" % label
        guess = closed_loop_guess(core[label], held[label], vdd - FOLLOWER_BELOW_VDD[label])
        try:
            point, (frequency, gain), first_stage = amplifying(bench, name, follower,
                                                               held[label], guess, load=current)
        except BenchError as error:
            if previous is None:
                raise
            log("%s; continuing from %.0f mA" % (error, previous[1] * 1e3))
            point, (frequency, gain), first_stage = continued(
                bench, name, follower, held[label], previous[0], previous[1], current)
        previous = (point, current)
        loops.append((label, (frequency, gain, first_stage)))
    return loops


def loop_cells(netlist):
    """Sign-off cells with the nulling loop broken at NA, and with the sense loop broken at FG."""
    cells = read_cells(netlist)
    nulling = hold_nodes(break_loop(cells, NULLING_INPUT, NULLING_CLOCKS), SENSE_AMP,
                         as_spelled(cells, ZEROING_HOLDS))
    follower = hold_nodes(break_loop(cells, FOLLOWER_GATE, FOLLOWER_CLOCKS), SENSE_AMP,
                          as_spelled(cells, NULLING_VECTORS))
    return nulling, follower


def environment(bench):
    """Run folder, header, netlist and supply that signoff gives a command bench."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError("%s is not set; run the bench through signoff" % missing) from None
    log("%s bench at corner %s" % (bench, os.environ.get("SIGNOFF_CORNER", "unknown")))
    return folder, header, netlist, vdd


def main(argv):
    # The model bench needs only the sense loop's crossover
    sense_only = argv[1:] == ["--sense-only"]
    if argv[1:] and not sense_only:
        raise BenchError("unknown arguments %s; the only option is --sense-only" % argv[1:])
    folder, header, netlist, vdd = environment("stability")
    started = time.process_time()

    # Break the nulling loop at NA and the sense loop at the follower gate
    nulling, follower = loop_cells(netlist)

    bench = Bench(folder, header)
    bench.start()
    figures = []

    # Measure the nulling loop while zeroing
    held = {}
    core = {}
    for label, current in LOADS:
        held[label], core[label] = zeroing(bench, "zeroing_%s" % label, nulling, load=current)
        if label == NULLING_LOAD and not sense_only:
            degrees, crossing = margin("nulling loop", *bench.loop(NULLING_INPUT))
            figures += [("pm_null_deg", degrees), ("fc_null_mhz", crossing / 1e6)]

    # Measure the sense loop with the nulling correction held
    for label, (frequency, gain, first_stage) in sense_loops(bench, follower, held, core, vdd):
        degrees, crossing = margin("sense loop at %s" % label, frequency, gain)
        save_loop(os.path.join(folder, "loop_%s.csv" % label), frequency, gain)
        figures += [("pm_%s_deg" % label, degrees), ("fc_%s_mhz" % label, crossing / 1e6)]
        if first_stage is not None:
            figures.append(("gain1_db", first_stage))

    if sense_only:
        log("cpu time %.1f s" % (time.process_time() - started))
        for name, value in figures:
            print("%s = %.4g" % (name, value))
        return

    # Measure the saturated replica while the core charges
    zeroing(bench, "zeroing_ramp", nulling, gate=vdd - 0.55)
    gate = find_gate(bench, vdd)
    held_ramp = {node: bench.scalar(vector) for node, vector in NULLING_VECTORS.items()}
    core_ramp = bench.scalar("vcore")
    guess = closed_loop_guess(core_ramp, held_ramp, FOLLOWER_IN_RAMP)
    _, (frequency, gain), _ = amplifying(bench, "amplifying_ramp", follower, held_ramp, guess,
                                         gate=gate)
    peak = np.max(np.abs(gain))
    if peak < 1:
        log("saturated replica: loop gain peaks at %.1f dB, so the loop has no crossover and no "
            "margin" % (20 * np.log10(peak)))
    else:
        degrees, crossing = margin("saturated replica", frequency, gain)
        figures += [("pm_sat_deg", degrees), ("fc_sat_mhz", crossing / 1e6)]

    log("cpu time %.1f s" % (time.process_time() - started))
    for name, value in figures:
        print("%s = %.4g" % (name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, SimulationError, ProbeError, OSError, ValueError) as error:
        print("stability bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
