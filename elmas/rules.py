"""Latch-up and wide-metal rules measured on a GDS file"""

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

# Layers, GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# Latch-up, largest distance to a tie in um
TIE_DISTANCE = 20.0


@dataclass(frozen=True)
class SpacingRule:
    """Space beside a line wider than `width` over a common run longer than `run`, all in um."""
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
) + tuple(
    rule
    for number, layer in ((2, "Metal2"), (3, "Metal3"), (4, "Metal4"), (5, "Metal5"))
    for rule in (SpacingRule("M%d.e" % number, layer, 0.39, 1.0, 0.24),
                 SpacingRule("M%d.f" % number, layer, 10.0, 10.0, 0.6))
) + (SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),)

RULE_SETS = ("lu_a", "lu_b", "wide_metal")


class RuleError(RuntimeError):
    """A layout can't be read or measured."""


@dataclass
class Finding:
    rule: str
    measured: int
    violations: int
    worst_um: float = 0.0

    def line(self):
        text = "%s: %d measured, %d violations" % (self.rule, self.measured, self.violations)
        if self.violations:
            text += ", worst %.3f um" % self.worst_um
        return text


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError("no layout file %s" % path)
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError("can't read %s: %s" % (path, str(error).splitlines()[0])) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    flat = kdb.Region(top.begin_shapes_rec(index))
    flat.merge()
    return flat


def microns(layout, value):
    return int(round(value / layout.dbu))


def grow(shapes, distance):
    # Isotropic growth, so a distance is a radius and not a square's half side
    return shapes.sized(distance, distance, 0)


def tie_distance(layout, active, ties, name):
    """Count the areas with a part farther than the tie distance from every tie."""
    areas = active.count()
    if areas == 0:
        return Finding(name, 0, 0)
    uncovered = active - grow(ties, microns(layout, TIE_DISTANCE))
    violations = uncovered.count()
    worst = 0.0
    if violations and ties.is_empty():
        worst = float("inf")
    elif violations:
        # Step out to the farthest part, to the nearest um above it
        worst = TIE_DISTANCE
        while not (uncovered - grow(ties, microns(layout, worst))).is_empty():
            worst += 1.0
    return Finding(name, areas, violations, worst)


def latch_up(layout, top, rule):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    bbox = top.bbox().enlarged(microns(layout, 100.0), microns(layout, 100.0))
    pwell = kdb.Region(bbox) - region(layout, top, PWELL_BLOCK) - nwell
    p_active = activ & psd
    n_active = activ - psd - region(layout, top, NSD_BLOCK)

    # N+ in the substrate against substrate ties, P+ in NWell against NWell ties
    if rule == "lu_b":
        return tie_distance(layout, n_active & pwell, p_active & pwell, "LU.b")
    return tie_distance(layout, p_active & nwell, n_active & nwell, "LU.a")


def wide_spacing(layout, top, rule):
    metal = region(layout, top, METALS[rule.layer])
    half = microns(layout, rule.width / 2)
    # Parts wider than the rule's width survive an opening by half of it
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Finding(rule.name, 0, 0)
    pairs = metal.space_check(microns(layout, rule.space), False, kdb.Metrics.Projection, None,
                              microns(layout, rule.run) + 1, None)
    wide_edges = wide.edges()
    violations = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (kdb.Edges([edge]) & wide_edges).is_empty():
                violations.append(pair.distance() * layout.dbu)
                break
    return Finding(rule.name, wide.count(), len(violations), min(violations, default=0.0))


def measure(path, rule_sets):
    unknown = [name for name in rule_sets if name not in RULE_SETS]
    if unknown:
        raise RuleError("unknown rule set %s" % ", ".join(unknown))
    layout, top = read_layout(path)
    findings = []
    for name in rule_sets:
        if name == "wide_metal":
            findings += [wide_spacing(layout, top, rule) for rule in SPACING_RULES]
        else:
            findings.append(latch_up(layout, top, name))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.a, LU.b and wide-metal spacing.")
    parser.add_argument("layout", nargs="+", help="GDS files")
    parser.add_argument("--rules", default="lu_b,wide_metal",
                        help="comma-separated rule sets from %s" % ", ".join(RULE_SETS))
    arguments = parser.parse_args(argv)
    rule_sets = [name.strip() for name in arguments.rules.split(",") if name.strip()]

    failed = False
    for path in arguments.layout:
        print("checking %s" % path, flush=True)
        try:
            findings = measure(path, rule_sets)
        except RuleError as error:
            print("error: %s" % error, file=sys.stderr)
            failed = True
            continue
        for finding in findings:
            print("  " + finding.line())
            failed |= finding.violations > 0
    print("rules %s" % ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
