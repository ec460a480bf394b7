"""Block simulations that give the sense model its parameters."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

REPLICA_RATIO = 1000
REFERENCE_CURRENT = 10e-6
LADDER_UNITS = 43
TAP_BASE_UNITS = 28

# Switch block: loads on the main fingers, each held for one settled window
SWITCH_LOADS = (20e-3, 40e-3)
SWITCH_WINDOW = 3e-6
# Sense resistor current, the replica current at 40 mA
SENSE_TEST_CURRENT = 40e-6
# Comparator bench reference and the figures read from it
COMPARATOR_REFERENCE = 0.25
COMPARATOR_FIGURES = ("rise_trip_mv", "fall_trip_mv", "delay_ns", "fall_delay_ns")

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|"
                    r"^Undefined parameter|measure .* failed|failed!", re.I)


class BlockError(RuntimeError):
    """A block simulation failed or its figures can't be read."""


def log(text):
    print(text, flush=True)


def environment():
    """Header, netlist, run folder and corner that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("run this bench through signoff (%s not set)" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def figures(text, wanted, errors=True):
    """The `name = number` lines of a log for each wanted name; any other result fails.

    With errors, a line that reports a simulator error fails too.
    """
    for line in text.splitlines() if errors else []:
        if _ERROR.search(line):
            raise BlockError("the simulation reported: %s" % line.strip())
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError("%s reads %r, not a number" % match.groups()) from None
            if not math.isfinite(value):
                raise BlockError("%s reads %r" % match.groups())
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BlockError("the simulation printed no %s" % ", ".join(missing))
    return found


def compose(header, netlist, body):
    """A runnable deck: the bench's title, the corner's header, the cells, then the bench."""
    lines = body.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError("a deck must begin with its title line")
    rest = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+((spice|benches)/\S+)\s*$", line, re.I)
        rest.append(".include %s" % (ROOT / match.group(1)) if match else line)
    return "\n".join([lines[0], header.rstrip(), ".include %s" % netlist] + rest) + "\n"


def spice_init(folder):
    """A .spiceinit of the block runs' own, with one thread and the kit's compact models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BlockError("PDK_ROOT is not set, so the kit's OSDI models can't be loaded")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += ["osdi '%s'" % (models / model) for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, deck, wanted):
    """Run one deck in batch ngspice in its own folder and read its figures."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "run.sp").write_text(deck)
    log("running the %s block in %s" % (name, folder))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise BlockError("%s block: ngspice exited with status %d (see %s)"
                         % (name, result.returncode, folder / "run.log"))
    try:
        return figures(text, wanted)
    except BlockError as error:
        raise BlockError("%s block: %s (see %s)" % (name, error, folder / "run.log")) from None


def run_command(folder, name, module, option, wanted):
    """Run another command bench with one option in its own folder, and read its figures."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    log("running the %s bench (%s) in %s" % (name, option, folder))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module, option], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "command.log").write_text(text)
    if result.returncode != 0:
        raise BlockError("%s bench failed (status %d): %s"
                         % (name, result.returncode, text.strip().splitlines()[-1:]))
    try:
        return figures(result.stdout, wanted, errors=False)
    except BlockError as error:
        raise BlockError("%s bench: %s (see %s)" % (name, error, folder / "command.log")) from None


# Switch alone, its gate pulled low by the driver, the replica drain held at the sense tap
SWITCH_DECK = """* ELMAS switch block
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice

xsupply VIN 0 bench_supply
xbias VIN 0 IB_SA IB_CMP IB_GD elmas_bias
xsense IB_SA IB_SA 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xcomparator IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

vone ONE 0 1
xswon SW_ON VIN 0 ONE bench_logic
xswfull SW_FULL VIN 0 ONE bench_logic
xdriver SW_ON SW_FULL IB_GD VIN 0 GATE VCORE elmas_gate_driver
xswitch GATE VIN VCORE VREP VCORE_SENSE elmas_switch

* the replica's drain at the main fingers' drain voltage, through an ammeter
vequal VREP VCORE_SENSE 0
vload ILOAD 0 pwl(0 {first} {step} {first} {step_end} {second})
xload VCORE 0 ILOAD core_load

.control
save v(VIN) v(VCORE_SENSE) i(vequal)
tran 10n {stop} 0 20n
let drop = v(VIN) - v(VCORE_SENSE)
meas tran drop_first avg drop from={first_from} to={step}
meas tran replica_first avg i(vequal) from={first_from} to={step}
meas tran drop_second avg drop from={second_from} to={stop}
meas tran replica_second avg i(vequal) from={second_from} to={stop}
echo "drop_first_v = $&drop_first"
echo "replica_first_a = $&replica_first"
echo "drop_second_v = $&drop_second"
echo "replica_second_a = $&replica_second"
.endc
.end
"""


def switch_deck():
    first, second = SWITCH_LOADS
    step = SWITCH_WINDOW
    return SWITCH_DECK.format(first=first, second=second, step="%gu" % (step * 1e6),
                              step_end="%gu" % (step * 1e6 + 0.01),
                              stop="%gu" % (2 * step * 1e6),
                              first_from="%gu" % (step * 1e6 - 1),
                              second_from="%gu" % (2 * step * 1e6 - 1))


def switch_figures(load, drop, replica):
    """Switch resistance and replica ratio error from one load.

    The replica current joins the load at the sense tap, so the main fingers carry the load less
    the replica current.
    """
    if replica <= 0 or load <= replica or drop <= 0:
        raise BlockError("switch block at %.0f mA: drop %.4g V and replica current %.4g A make no "
                         "sense" % (load * 1e3, drop, replica))
    main = load - replica
    return drop / main, main / (REPLICA_RATIO * replica) - 1


# Reference ladder and sense resistor, every code in turn
REFERENCE_DECK = """* ELMAS reference block
.include benches/lib/supply.spice

vsource SOURCE 0 {{vdd}}
rsource SOURCE VIN 20m
cvin VIN 0 100p
iref 0 IREF 10u
isense 0 SENSE {sense}
vone ONE 0 1
vramp RAMP 0 0
vcode3 C3 0 0
vcode2 C2 0 0
vcode1 C1 0 0
vcode0 C0 0 0
xramphi RAMP_HI VIN 0 RAMP bench_logic
xcode3 CODE3 VIN 0 C3 bench_logic
xcode2 CODE2 VIN 0 C2 bench_logic
xcode1 CODE1 VIN 0 C1 bench_logic
xcode0 CODE0 VIN 0 C0 bench_logic
xreference CODE0 CODE1 CODE2 CODE3 RAMP_HI VIN 0 SENSE REF IREF elmas_reference
xwire REF 0 cparasitic C=10f

.control
{steps}
.endc
.end
"""


def reference_deck(codes=range(16)):
    steps = ["op", "echo \"sense_v = $&v(SENSE)\"", "echo \"iref_v = $&v(IREF)\"",
             "alter vramp dc=1", "op", "echo \"sense_ramp_v = $&v(SENSE)\"",
             "alter vramp dc=0"]
    for code in codes:
        for bit, name in zip((3, 2, 1, 0), ("vcode3", "vcode2", "vcode1", "vcode0")):
            steps.append("alter %s dc=%d" % (name, (code >> bit) & 1))
        steps += ["op", "echo \"ref%d_v = $&v(REF)\"" % code]
    return REFERENCE_DECK.format(sense="%gu" % (SENSE_TEST_CURRENT * 1e6), steps="\n".join(steps))


def reference_figures(found, codes=range(16)):
    """Sense resistor, ladder and each code's tap as ladder units."""
    ladder = found["iref_v"] / REFERENCE_CURRENT
    taps = {code: LADDER_UNITS * found["ref%d_v" % code] / found["iref_v"] for code in codes}
    return {"r_sense_ohm": found["sense_v"] / SENSE_TEST_CURRENT,
            "r_sense_ramp_ohm": found["sense_ramp_v"] / SENSE_TEST_CURRENT,
            "r_ladder_ohm": ladder, "taps": taps}


def comparator_figures(found):
    """Hysteresis as shares of the reference, and the rising and falling delays."""
    rise = found["rise_trip_mv"] * 1e-3 / COMPARATOR_REFERENCE
    fall = -found["fall_trip_mv"] * 1e-3 / COMPARATOR_REFERENCE
    if rise <= -fall:
        raise BlockError("the comparator's rising trip point %.2f mV is not above its falling one "
                         "%.2f mV" % (found["rise_trip_mv"], found["fall_trip_mv"]))
    for name in ("delay_ns", "fall_delay_ns"):
        if not found[name] > 0:
            raise BlockError("the comparator's %s %r is not a positive delay" % (name, found[name]))
    return {"h_rise": rise, "h_fall": fall, "t_cmp_s": found["delay_ns"] * 1e-9,
            "t_fall_s": found["fall_delay_ns"] * 1e-9}


def loop_time_constant(crossover_mhz):
    """Sense loop time constant of a single-pole loop crossing over at crossover_mhz."""
    if not crossover_mhz > 0:
        raise BlockError("the sense loop's crossover %r MHz is not positive" % crossover_mhz)
    return 1 / (2 * math.pi * crossover_mhz * 1e6)


def parameters(env):
    """Every parameter of the model, each from its own block simulation at this corner."""
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = env["SIGNOFF_NETLIST"]
    result = {}

    # Switch resistance and ratio error
    found = run_deck(folder, "switch", compose(header, netlist, switch_deck()),
                     ["drop_first_v", "replica_first_a", "drop_second_v", "replica_second_a"])
    r_on_first, delta_first = switch_figures(SWITCH_LOADS[0], found["drop_first_v"],
                                             found["replica_first_a"])
    r_on, delta = switch_figures(SWITCH_LOADS[1], found["drop_second_v"], found["replica_second_a"])
    result.update(r_on_20ma_ohm=r_on_first, delta_20ma=delta_first, r_on_ohm=r_on, delta=delta)
    log("switch: %.4f ohm and ratio error %+.3f%% at 20 mA, %.4f ohm and %+.3f%% at 40 mA"
        % (r_on_first, 100 * delta_first, r_on, 100 * delta))

    # Sense resistor and ladder
    found = run_deck(folder, "reference", compose(header, netlist, reference_deck()),
                     ["sense_v", "sense_ramp_v", "iref_v"] + ["ref%d_v" % code for code in range(16)])
    reference = reference_figures(found)
    result.update({key: value for key, value in reference.items() if key != "taps"})
    result["taps"] = reference["taps"]
    log("reference: R_sense %.1f ohm (%.1f ohm under RAMP_HI), ladder %.1f ohm"
        % (reference["r_sense_ohm"], reference["r_sense_ramp_ohm"], reference["r_ladder_ohm"]))

    # Comparator trip points and delays
    body = (ROOT / "benches" / "comparator.sp").read_text()
    found = run_deck(folder, "comparator", compose(header, netlist, body), COMPARATOR_FIGURES)
    result.update(comparator_figures(found))
    log("comparator: rises %.2f%% above REF, falls %.2f%% below, %.1f ns rising, %.1f ns falling"
        % (100 * result["h_rise"], 100 * result["h_fall"], result["t_cmp_s"] * 1e9,
           result["t_fall_s"] * 1e9))

    # Residual offset in the offset bench's circuit
    body = (ROOT / "benches" / "offset.sp").read_text()
    found = run_deck(folder, "offset", compose(header, netlist, body), ["residual_mv"])
    result["v_os_v"] = -found["residual_mv"] * 1e-3
    log("offset: residual V(VCORE) - V(VREP) %.4f mV" % (result["v_os_v"] * 1e3))

    # Loop time constant from the crossover at 35 mA
    found = run_command(folder, "loop", "benches.stability", "--sense-only", ["fc_35ma_mhz"])
    result["tau_s"] = loop_time_constant(found["fc_35ma_mhz"])
    log("sense loop: crossover %.3f MHz, time constant %.1f ns"
        % (found["fc_35ma_mhz"], result["tau_s"] * 1e9))
    return result
