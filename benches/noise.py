"""Sense amplifier noise bench"""

import math
import re
import sys
import time

from benches import stability
from elmas.ngspice import SimulationError
from elmas.probe import ProbeError, hold_nodes

LOAD = 40e-3
FOLLOWER_BELOW_VDD = stability.FOLLOWER_BELOW_VDD["35ma"]
# Light load from which the closed loop is continued where the threshold load finds no point
START_LOAD = 1e-3
START_BELOW_VDD = 0.4

# From 1 Hz, with no credit for the auto-zero's removal of low-frequency noise, to about three
# times the sense loop's crossover (0.6 MHz to 0.9 MHz at 35 mA). The loop rolls the noise off
# above its crossover by itself.
START_HZ = 1.0
STOP_HZ = 3e6
POINTS_PER_DECADE = 20
OUTPUT = "v(xcore.vrep,vcore)"

# Cells whose rppd thermal noise must show up, or the kit's rppd is silent in .noise
RESISTORS = ("n.xcore.xsense.", "n.xcore.xreference.")
TOTAL_PREFIX = "onoise_total_"
CONTRIBUTORS_SHOWN = 6


class BenchError(RuntimeError):
    """The noise run failed or a figure could not be read."""


def log(text):
    print(text, flush=True)


def noise_deck(text):
    """Deck for .noise: the Sparse solver, because KLU breaks .noise, and an AC input source.

    Without an AC value on its input source, ngspice's .noise stops with too many iterations.
    """
    title, rest = text.split("\n", 1)
    supply = "vsource SOURCE 0 {vdd}"
    if supply not in rest:
        raise BenchError("the deck has no supply source %s" % supply)
    rest = rest.replace(supply, supply + " ac 1")
    return "%s\n.option sparse\n%s" % (title, rest)


def contributions(totals):
    """Integrated output noise (V rms) of each device, largest first.

    ngspice lists every noise source of a device under the device's name with a suffix, and the
    device's own entry (a trailing space) holds no output figure, so the sources are added.
    """
    found = {}
    for name, value in totals.items():
        if not name.startswith(TOTAL_PREFIX) or name.endswith(" "):
            continue
        source = name[len(TOTAL_PREFIX):]
        if "." not in source:
            continue
        device = source.rsplit(".", 1)[0]
        if not math.isfinite(value) or value < 0:
            raise BenchError("noise of %s is %r" % (source, value))
        found[device] = found.get(device, 0.0) + value * value
    return sorted(((device, math.sqrt(power)) for device, power in found.items()),
                  key=lambda item: -item[1])


def threshold_share_pct(noise_v, drop_v):
    if not (math.isfinite(noise_v) and math.isfinite(drop_v)) or noise_v < 0:
        raise BenchError("noise or switch drop is not a finite reading")
    if drop_v <= 0:
        raise BenchError("the switch drop at the threshold is %.3g V, not positive" % drop_v)
    return 100.0 * noise_v / drop_v


def main():
    folder, header, netlist, vdd = stability.environment("noise")
    started = time.process_time()

    cells = stability.read_cells(netlist)
    zeroing_cells = hold_nodes(cells, stability.SENSE_AMP,
                               stability.as_spelled(cells, stability.ZEROING_HOLDS))
    amplifying_cells = hold_nodes(cells, stability.SENSE_AMP,
                                  stability.as_spelled(cells, stability.NULLING_VECTORS))
    bench = stability.Bench(folder, header)
    bench.start()

    # Zero the first stage at the threshold load
    held, core = stability.zeroing(bench, "zeroing", zeroing_cells, load=LOAD)

    # Close the sense loop with the nulling correction held
    # Sparse finds no point at ss_cold from the guess alone, so KLU finds it first and its node
    # voltages start Newton in the Sparse deck that .noise needs.
    guess = stability.closed_loop_guess(core, held, vdd - FOLLOWER_BELOW_VDD)
    try:
        point, _, _ = stability.amplifying(bench, "closed_loop", amplifying_cells, held, guess,
                                           measure=False, load=LOAD)
    except stability.BenchError as error:
        log("%s; continuing from %.0f mA" % (error, 1e3 * START_LOAD))
        start_guess = stability.closed_loop_guess(core, held, vdd - START_BELOW_VDD)
        start, _, _ = stability.amplifying(bench, "closed_loop_start", amplifying_cells, held,
                                           start_guess, measure=False, load=START_LOAD)
        point, _, _ = stability.continued(bench, "closed_loop", amplifying_cells, held, start,
                                          START_LOAD, LOAD, measure=False)
    guess = {vector: point[vector] for vector in stability.GUESS_VECTORS}
    text = stability.deck(header, amplifying_cells, "noise amplifying", zeroing=False, holds=held,
                          nodeset=guess, load=LOAD, solver="sparse")
    bench.load("amplifying", noise_deck(text))
    point = bench.operating_point(["v(vin)", "v(vcore)", "v(xcore.vrep)"])
    drop = point["v(vin)"] - point["v(vcore)"]
    log("switch drop at %.0f mA: %.3f mV, VREP - VCORE %.4f mV"
        % (1e3 * LOAD, 1e3 * drop, 1e3 * (point["v(xcore.vrep)"] - point["v(vcore)"])))

    # Run .noise, with the integrated share of every device in plot noise2
    decades = math.log10(STOP_HZ / START_HZ)
    points = int(round(decades * POINTS_PER_DECADE)) + 1
    bench.run("noise %s vsource dec %d %g %g %d" % (OUTPUT, POINTS_PER_DECADE, START_HZ, STOP_HZ,
                                                    points))
    totals = {}
    # The run leaves the integrated noise as the current plot
    integrated = bench.session.current_plot()
    for name in bench.session.vector_names(integrated):
        if name.startswith(TOTAL_PREFIX) and not name.endswith(" "):
            totals[name] = float(bench.session.vector("%s.%s" % (integrated, name))[0])
    summary = contributions(totals)
    flicker = math.sqrt(sum(value * value for name, value in set(totals.items())
                            if name.endswith("_flicker") or "1/f" in name))
    log("flicker noise %.3g uV rms of the total" % (1e6 * flicker))
    if not summary:
        raise BenchError("ngspice gave no noise contributions")
    for name, value in summary[:CONTRIBUTORS_SHOWN]:
        log("  %-48s %.3g uV rms" % (name, 1e6 * value))
    for resistor in RESISTORS:
        share = [value for name, value in totals.items()
                 if name.startswith(TOTAL_PREFIX + resistor) and "body thermal" in name
                 and value > 0]
        if not share:
            raise BenchError("no thermal noise from %s, so the resistor model is silent" % resistor)
        log("  thermal noise of %s*: %.3g uV rms" % (resistor, 1e6 * math.sqrt(sum(v * v for v in share))))

    total = bench.scalar("%s.onoise_total" % integrated)
    log("sum of the listed sources %.3g uV rms against onoise_total %.3g uV rms"
        % (1e6 * math.sqrt(sum(value * value for _, value in summary)), 1e6 * total))
    share = threshold_share_pct(total, drop)
    log("estimate from .noise over %g Hz to %g Hz (%.1f decades)" % (START_HZ, STOP_HZ, decades))
    log("cpu time %.1f s" % (time.process_time() - started))
    print("input_uv_rms = %.4g" % (1e6 * total))
    print("threshold_share_pct = %.4g" % share)
    print("switch_drop_mv = %.4g" % (1e3 * drop))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, stability.BenchError, SimulationError, ProbeError, OSError,
            ValueError) as error:
        print("noise bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
