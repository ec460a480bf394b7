"""Sense amplifier headroom record"""

import argparse
import os
import sys
import tomllib

from benches import stability
from elmas.ngspice import Session, SimulationError
from elmas.probe import ProbeError, hold_nodes

LIMITS = "signoff/elmas.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SECTIONS = (("cornerMOSlv.lib", "mos", "process"), ("cornerRES.lib", "res", "res"),
            ("cornerCAP.lib", "cap", "cap"), ("cornerHBT.lib", "hbt", "hbt"),
            ("cornerDIO.lib", "dio", "process"))

# Signal-path devices with their model instance, in signal order
DEVICES = (("MFA", "lv_nmos"), ("MFB", "lv_nmos"), ("MFAS", "lv_nmos"), ("MFBS", "lv_nmos"),
           ("M1A1", "lv_nmos"), ("M1A2", "lv_nmos"), ("M1B1", "lv_nmos"), ("M1B2", "lv_nmos"),
           ("M2A1", "lv_nmos"), ("M2A2", "lv_nmos"), ("M2B1", "lv_nmos"), ("M2B2", "lv_nmos"),
           ("MNT", "lv_nmos"), ("MNTN", "lv_nmos"),
           ("M3A", "lv_pmos"), ("M3B", "lv_pmos"), ("M4A", "lv_pmos"), ("M4B", "lv_pmos"),
           ("M8B", "lv_nmos"), ("M7A", "lv_nmos"), ("M7B", "lv_nmos"),
           ("M5", "lv_pmos"), ("MN6", "lv_nmos"), ("MPF", "lv_pmos"))

FIRST_STAGE = {device for device, _ in DEVICES if device not in ("M5", "MN6", "MPF")}

# Nodes that show where the zeroed first stage lands against the second stage's need
LEVELS = ("O1", "X2", "VREF", "OUT2", "FA", "SA", "GAS", "TAIL", "TAILN")

PHASES = (("zero", 40e-3), ("amp_1ma", 1e-3), ("amp_40ma", 40e-3))
GUESSES = {"amp_1ma": "1ma", "amp_40ma": "35ma"}
MARGIN_MV = 50.0
DETAIL = bool(os.environ.get("HEADROOM_DETAIL"))


class BenchError(RuntimeError):
    """A corner could not be set up or a figure could not be read."""


def log(text):
    print(text, flush=True)


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["corner"]


def header(corner, folder):
    """Model sections, temperature and supply of one corner, as signoff writes them."""
    models = MODELS.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["* %s" % corner["name"]]
    for library, prefix, key in SECTIONS:
        value = corner.get(key, "typ" if key in ("res", "cap", "hbt") else "tt")
        if prefix == "mos" or prefix == "dio":
            value = corner["process"]
        lines.append(".lib %s/%s %s_%s" % (models, library, prefix, value))
    lines += [".include %s/sg13g2_bondpad.lib" % models,
              ".option reltol=1e-4 method=gear",
              ".temp %g" % corner["temp"], ".param vdd=%g" % corner["vdd"]]
    path = os.path.join(folder, "header_%s.spice" % corner["name"])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def schematics(folder=stability.SCHEMATICS):
    parts = []
    for leaf in stability.LEAVES:
        path = os.path.join(folder, leaf + ".spice")
        with open(path) as handle:
            parts.append(handle.read())
    return "\n".join(parts)


def instance(device, model):
    return "n.xcore.xsense.x%s.nsg13_%s" % (device.lower(), model)


def headroom(session, detail=False):
    """Vds less the saturation voltage of every signal-path device, in mV."""
    margins = {}
    for device, kind in DEVICES:
        name = instance(device, kind)
        vds = session.vector("@%s[vds]" % name)[0]
        vdss = session.vector("@%s[vdss]" % name)[0]
        margins[device] = 1e3 * (abs(vds) - abs(vdss))
        if detail:
            values = {key: session.vector("@%s[%s]" % (name, key))[0]
                      for key in ("ids", "vgs", "vth", "gm", "gds")}
            log("  %-5s ids %8.3f uA vds %7.4f vdss %7.4f vgs %7.4f vth %7.4f gm/gds %6.0f"
                % (device, 1e6 * values["ids"], vds, vdss, values["vgs"], values["vth"],
                   values["gm"] / values["gds"]))
    return margins


def levels(session):
    return {node: session.vector("v(xcore.xsense.%s)" % node.lower())[0] for node in LEVELS}


def operating_point(bench, name, text):
    bench.load(name, text)
    bench.run("op")
    return headroom(bench.session, DETAIL), levels(bench.session)


def corner_points(bench, corner, zeroing_cells, amplifying_cells):
    """Zeroing and amplifying points of one corner, each phase holding what the other left."""
    head = header(corner, bench.folder)
    vdd = corner["vdd"]
    results = {}

    # First pass of zeroing, with the second stage parked
    name = "%s_zero_first" % corner["name"]
    bench.load(name, stability.deck(head, zeroing_cells, name, zeroing=True,
                                    holds=stability.ZEROING_HOLDS, load=40e-3))
    point = bench.operating_point(list(stability.NULLING_VECTORS.values()) + ["vcore"])
    held = {node: point[vector] for node, vector in stability.NULLING_VECTORS.items()}

    second = {}
    for phase, load in PHASES[1:]:
        name = "%s_%s" % (corner["name"], phase)
        guess = stability.closed_loop_guess(point["vcore"], held,
                                            vdd - stability.FOLLOWER_BELOW_VDD[GUESSES[phase]])
        text = stability.deck(head, amplifying_cells, name, zeroing=False, holds=held,
                              nodeset=guess, load=load)
        results[phase] = operating_point(bench, name, text)
        second[phase] = {"X2": bench.scalar("v(xcore.xsense.x2)"),
                         "FG": bench.scalar("v(xcore.xsense.fg)")}

    # Zeroing with the second stage held where amplifying at the threshold left it
    name = "%s_zero" % corner["name"]
    text = stability.deck(head, zeroing_cells, name, zeroing=True, holds=second["amp_40ma"],
                          load=40e-3)
    results["zero"] = operating_point(bench, name, text)
    return results


def table(corner, results):
    lines = ["corner %s (%s, %.2f V, %g C), Vds - Vdsat in mV"
             % (corner["name"], corner["process"], corner["vdd"], corner["temp"]),
             "  %-6s" % "device" + "".join("%10s" % phase for phase, _ in PHASES)]
    for device, _ in DEVICES:
        lines.append("  %-6s" % device + "".join(
            "%10.0f" % results[phase][0][device] for phase, _ in PHASES))
    for node in LEVELS:
        lines.append("  %-6s" % ("V(%s)" % node) + "".join(
            "%10.4f" % results[phase][1][node] for phase, _ in PHASES))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/headroom")
    parser.add_argument("--corner", action="append", help="one corner (default: every corner)")
    parser.add_argument("--netlists", default=stability.SCHEMATICS,
                        help="folder of the leaf cells' netlists")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")

    cells = schematics(options.netlists)
    zeroing_cells = hold_nodes(cells, stability.SENSE_AMP, stability.ZEROING_HOLDS)
    amplifying_cells = hold_nodes(cells, stability.SENSE_AMP, stability.NULLING_VECTORS)
    bench = stability.Bench(options.out, None)
    bench.start()

    worst = {}
    for corner in corners():
        if options.corner and corner["name"] not in options.corner:
            continue
        log("corner %s" % corner["name"])
        results = corner_points(bench, corner, zeroing_cells, amplifying_cells)
        print(table(corner, results))
        for phase, _ in PHASES:
            for device, value in results[phase][0].items():
                group = "first stage" if device in FIRST_STAGE else "second stage and follower"
                if group not in worst or value < worst[group][0]:
                    worst[group] = (value, device, corner["name"], phase)
    if not worst:
        raise BenchError("no corner matched %s" % options.corner)
    for group, (value, device, corner, phase) in sorted(worst.items()):
        print("worst headroom, %s: %.0f mV (%s, %s, %s), aim %.0f mV"
              % (group, value, device, corner, phase, MARGIN_MV))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, ProbeError, OSError, KeyError) as error:
        print("headroom record failed: %s" % error, file=sys.stderr)
        sys.exit(1)
