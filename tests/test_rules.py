import klayout.db as kdb
import pytest

from elmas import rules
from elmas.rules import RuleError, main, measure


def write(tmp_path, boxes, name="case.gds"):
    """Write boxes given as (layer, datatype, x1, y1, x2, y2) in um into one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, datatype, *corners in boxes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(kdb.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def finding(findings, rule):
    (match,) = [item for item in findings if item.rule == rule]
    return match


def n_active(x, y, size=2.0):
    return [(1, 0, x, y, x + size, y + size)]


def p_tie(x, y, size=1.0):
    return [(1, 0, x, y, x + size, y + size), (14, 0, x, y, x + size, y + size)]


def p_active_in_well(x, y, size=2.0):
    return [(1, 0, x, y, x + size, y + size), (14, 0, x, y, x + size, y + size)]


def n_tie(x, y, size=1.0):
    return [(1, 0, x, y, x + size, y + size)]


# LU.b: N+ outside NWell within 20 um of a substrate tie
@pytest.mark.parametrize("gap, violations", [(19.5, 0), (20.5, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_substrate_tie_distance(tmp_path, gap, violations, tie_first):
    # The far edge of the N+ area lies `gap` from the tie
    if tie_first:
        boxes = p_tie(0, 0) + n_active(0.5 + gap, 0, 0.5)
    else:
        boxes = n_active(0, 0, 0.5) + p_tie(gap, 0)
    result = finding(measure(write(tmp_path, boxes), ["lu_b"]), "LU.b")
    assert (result.measured, result.violations) == (1, violations)


def test_far_corner_of_a_long_active_counts(tmp_path):
    # The near edge is 1 um from the tie, the far end 30 um
    boxes = p_tie(0, 0) + [(1, 0, 2.0, 0, 32.0, 1.0)]
    result = finding(measure(write(tmp_path, boxes), ["lu_b"]), "LU.b")
    assert result.violations == 1
    assert result.worst_um > 20.0


def test_substrate_rule_has_nothing_to_measure_on_pmos_only(tmp_path):
    boxes = [(31, 0, -5, -5, 10, 10)] + p_active_in_well(0, 0) + n_tie(5, 0)
    result = finding(measure(write(tmp_path, boxes), ["lu_b"]), "LU.b")
    assert (result.measured, result.violations) == (0, 0)


# LU.a: P+ in NWell within 20 um of an NWell tie
@pytest.mark.parametrize("gap, violations", [(19.5, 0), (20.5, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_nwell_tie_distance(tmp_path, gap, violations, tie_first):
    well = [(31, 0, -5, -5, 40, 10)]
    if tie_first:
        boxes = well + n_tie(0, 0) + p_active_in_well(0.5 + gap, 0, 0.5)
    else:
        boxes = well + p_active_in_well(0, 0, 0.5) + n_tie(gap, 0)
    result = finding(measure(write(tmp_path, boxes), ["lu_a"]), "LU.a")
    assert (result.measured, result.violations) == (1, violations)


def test_nwell_tie_outside_the_well_does_not_count(tmp_path):
    boxes = [(31, 0, -5, -5, 5, 10)] + p_active_in_well(0, 0) + n_tie(8, 0)
    result = finding(measure(write(tmp_path, boxes), ["lu_a"]), "LU.a")
    assert result.violations == 1


# Wide-metal spacing: a wide line and a narrow one beside it
def pair(layer, wide, narrow, space, run, wide_first):
    wide_box = (0.0, wide)
    narrow_box = (wide + space, wide + space + narrow)
    if not wide_first:
        narrow_box = (0.0, narrow)
        wide_box = (narrow + space, narrow + space + wide)
    return [(layer, 0, wide_box[0], 0, wide_box[1], run),
            (layer, 0, narrow_box[0], 0, narrow_box[1], run)]


CASES = [
    # rule, layer, wide, narrow, space just inside, space just outside, run
    ("M1.e", 8, 0.31, 0.2, 0.23, 0.21, 1.2),
    ("M2.e", 10, 0.40, 0.2, 0.25, 0.23, 1.2),
    ("M5.e", 67, 0.40, 0.2, 0.25, 0.23, 1.2),
    ("M1.f", 8, 10.5, 0.2, 0.61, 0.59, 10.5),
    ("M3.f", 30, 10.5, 0.2, 0.61, 0.59, 10.5),
    ("TM2.bR", 134, 5.5, 2.0, 5.1, 4.9, 55.0),
]


@pytest.mark.parametrize("rule, layer, wide, narrow, inside, outside, run", CASES)
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_spacing(tmp_path, rule, layer, wide, narrow, inside, outside, run, wide_first):
    legal = pair(layer, wide, narrow, inside, run, wide_first)
    illegal = pair(layer, wide, narrow, outside, run, wide_first)
    assert finding(measure(write(tmp_path, legal, "legal.gds"), ["wide_metal"]),
                   rule).violations == 0
    broken = finding(measure(write(tmp_path, illegal, "illegal.gds"), ["wide_metal"]), rule)
    assert broken.violations == 1
    assert broken.worst_um == pytest.approx(outside, abs=0.002)


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    boxes = pair(8, 0.30, 0.2, 0.20, 2.0, True)
    assert finding(measure(write(tmp_path, boxes), ["wide_metal"]), "M1.e").violations == 0


def test_short_run_is_not_judged(tmp_path):
    short = pair(10, 0.40, 0.2, 0.22, 0.9, True)
    assert finding(measure(write(tmp_path, short), ["wide_metal"]), "M2.e").violations == 0
    long_run = pair(134, 6.0, 2.0, 4.0, 45.0, True)
    assert finding(measure(write(tmp_path, long_run), ["wide_metal"]), "TM2.bR").violations == 0


# Bad input
def test_missing_layout_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "no layout file" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 4)
    with pytest.raises(RuleError):
        measure(str(path), ["lu_b"])


def test_unknown_rule_set_fails(tmp_path):
    path = write(tmp_path, p_tie(0, 0))
    with pytest.raises(RuleError):
        measure(path, ["lu_c"])


def test_command_fails_on_a_violation(tmp_path, capsys):
    path = write(tmp_path, p_tie(0, 0) + n_active(25, 0))
    assert main([path, "--rules", "lu_b"]) == 1
    assert "rules FAIL" in capsys.readouterr().out
    clean = write(tmp_path, p_tie(0, 0) + n_active(5, 0), "clean.gds")
    assert main([clean, "--rules", "lu_b"]) == 0


def test_every_metal_of_the_rules_has_a_layer():
    assert {rule.layer for rule in rules.SPACING_RULES} <= set(rules.METALS)
