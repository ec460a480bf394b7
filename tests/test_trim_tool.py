"""Test-floor trim tool"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import pytest

from elmas import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DOC = ROOT / "doc" / "trim.rst"
UNIT_OHM = 714.3
LOW_UNIT_OHM, HIGH_UNIT_OHM = trim.UNIT_OHM_RANGE

NOMINAL = {"v_sense": "0.2613", "v_iref": "0.3071", "tripped": "0", "switch_ma": "40.00"}

EXAMPLE_CODES = {"W01": 8, "W02": 0, "W03": 3, "W04": 12, "W05": 15, "W06": 8, "W07": 8,
                 "W08": 8, "W09": 8}

REFERENCE_ERROR = "outside the 0.2749 V to 0.3391 V that 10 uA gives across the ladder"

BAD_ERRORS = {
    "B01": "no V(VSENSE) reading",
    "B02": "V(VSENSE) reading 'abc' is not a number",
    "B03": "V(IREF) reading '1.2.3' is not a number",
    "B04": "V(IREF) reading 'nan' is not a number",
    "B05": "no switch current reading",
    "B06": "no TRIP reading",
    "B07": "TRIP rose",
    "B08": "V(IREF) reads 0.2613 V, " + REFERENCE_ERROR,
    "B09": "codes 0 to 15",
    "B10": "codes 0 to 15",
    "B11": "no switch current reading; no TRIP reading",
    "B12": "6 fields but the header has 5",
    "line 15": "no die id",
    "B13": "outside 30 mA to 50 mA",
    "B14": "V(VSENSE) reading '0.2613 V' is not a number",
}


def run_tool(*arguments):
    result = subprocess.run([sys.executable, "-m", "elmas.trim", *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def expected_reading(code, unit_ohm=UNIT_OHM, switch_ma=40.0):
    """V(VSENSE) and V(IREF) of a die whose rising trip point at 40 mA needs `code`."""
    v_iref = trim.REFERENCE_CURRENT * trim.LADDER_UNITS * unit_ohm
    tap = v_iref * (trim.TAP_BASE_UNITS + code) / trim.LADDER_UNITS
    return tap * (1 + trim.RISING_HYSTERESIS) * switch_ma / 40.0, v_iref


def rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# Case files

@pytest.mark.parametrize("die, code, unit_ohm, switch_ma", [
    ("W01", 8, UNIT_OHM, 40.0), ("W02", 0, UNIT_OHM, 40.0), ("W03", 3, UNIT_OHM, 40.0),
    ("W04", 12, UNIT_OHM, 40.0), ("W05", 15, UNIT_OHM, 40.0), ("W06", 8, LOW_UNIT_OHM, 40.0),
    ("W07", 8, HIGH_UNIT_OHM, 40.0), ("W08", 8, UNIT_OHM, 41.0), ("W09", 8, UNIT_OHM, 43.0),
])
def test_example_case_matches_its_die(die, code, unit_ohm, switch_ma):
    print("checking the readings of %s against a die that needs code %d" % (die, code))
    row = {row["die"]: row for row in rows(CASES / "trim_example.csv")}[die]
    v_sense, v_iref = expected_reading(code, unit_ohm, switch_ma)
    assert float(row["vsense_v"]) == pytest.approx(v_sense, abs=0.05e-3)
    assert float(row["viref_v"]) == pytest.approx(v_iref, abs=0.05e-3)
    assert float(row["isw_ma"]) == switch_ma
    assert EXAMPLE_CODES[die] == code


# Functions

def test_known_answer_and_factor_of_two():
    print("checking the nominal die and V(VSENSE) doubled and halved")
    code, exact = trim.die_code(**NOMINAL)
    assert code == 8
    assert exact == pytest.approx(8.01, abs=0.01)
    for v_sense in ("0.5226", "0.1307"):
        with pytest.raises(trim.TrimError, match="codes 0 to 15"):
            trim.die_code(**dict(NOMINAL, v_sense=v_sense))


def test_swapped_pins_fail():
    print("checking V(VSENSE) and V(IREF) swapped")
    with pytest.raises(trim.TrimError, match=re.escape("V(IREF) reads 0.2613 V")):
        trim.die_code(**dict(NOMINAL, v_sense=NOMINAL["v_iref"], v_iref=NOMINAL["v_sense"]))

    # A code-12 die's V(VSENSE) passes the reference check when swapped, and the code catches it
    with pytest.raises(trim.TrimError, match="asks for code 16.77"):
        trim.die_code(**dict(NOMINAL, v_sense="0.3071", v_iref="0.2903"))


@pytest.mark.parametrize("unit_ohm", [LOW_UNIT_OHM, HIGH_UNIT_OHM])
def test_rppd_corner_gives_the_nominal_code(unit_ohm):
    print("checking the rppd unit at %.1f ohm" % unit_ohm)
    for code in (0, 8, 15):
        v_sense, v_iref = expected_reading(code, unit_ohm)
        assert trim.die_code(v_sense, v_iref, "0", switch_ma=40.0)[0] == code


# Reference check

def test_unit_corners_follow_the_kit_sheet_corners():
    print("checking the unit's corner values against the sheet resistance and its heads")

    # 5.257 um over 2.012 um of effective width, plus two heads of 17.5 ohm
    def unit(sheet_ohm):
        return sheet_ohm * 5.257 / 2.012 + 35.0

    assert unit(260) == pytest.approx(UNIT_OHM, abs=0.1)
    assert LOW_UNIT_OHM == pytest.approx(unit(234), abs=0.1)
    assert HIGH_UNIT_OHM == pytest.approx(unit(286), abs=0.1)


def test_reference_window_known_answer():
    print("checking the V(IREF) window")
    assert trim.IREF_RANGE == (0.2749, 0.3391)

    # The die at res_bcs read through the 10 Mohm meter, less the mismatch share, sets the low end
    ladder = trim.LADDER_UNITS * LOW_UNIT_OHM
    loaded = trim.REFERENCE_CURRENT * ladder * trim.METER_OHM / (ladder + trim.METER_OHM)
    assert loaded == pytest.approx(0.27718, abs=0.5e-5)
    low = loaded * (1 - trim.LADDER_MISMATCH)
    assert trim.IREF_RANGE[0] <= low < trim.IREF_RANGE[0] + 1e-4
    unloaded = trim.REFERENCE_CURRENT * trim.LADDER_UNITS * HIGH_UNIT_OHM
    high = unloaded * (1 + trim.LADDER_MISMATCH)
    assert trim.IREF_RANGE[1] - 1e-4 < high <= trim.IREF_RANGE[1]


@pytest.mark.parametrize("v_iref", ["0.1536", "0.6142", "0.2748", "0.3392", "0.0000"])
def test_reference_outside_the_rppd_spread_fails(v_iref):
    print("checking V(IREF) at %s V" % v_iref)
    with pytest.raises(trim.TrimError) as error:
        trim.die_code(**dict(NOMINAL, v_iref=v_iref))
    assert str(error.value) == ("V(IREF) reads %s V, %s at any rppd corner: check the reference "
                                "current and the ladder" % (v_iref, REFERENCE_ERROR))


@pytest.mark.parametrize("v_sense, v_iref", [("0.2364", "0.2749"), ("0.2364", "0.2772"),
                                             ("0.2861", "0.3364"), ("0.2872", "0.3376"),
                                             ("0.2884", "0.3391")])
def test_reference_at_an_rppd_corner_trims(v_sense, v_iref):
    print("checking V(IREF) at %s V" % v_iref)
    assert trim.die_code(**dict(NOMINAL, v_sense=v_sense, v_iref=v_iref))[0] == 8


def test_trim_arithmetic_keeps_the_wide_pin_limits():
    # The trim bench reads dies a little beyond the corners, so only the tool holds the window
    v_sense, v_iref = expected_reading(8, 1.15 * UNIT_OHM)
    assert v_iref > trim.IREF_RANGE[1]
    assert trim.trim_code(v_sense, v_iref, False) == 8


def test_heads_scaled_with_the_sheet_stay_inside():
    # W06 and W07 of this file scale the whole unit by 0.9 and 1.1, which puts them just beyond
    # the corners but inside the ladder's mismatch share
    print("running the wafer case, whose W06 and W07 lie just beyond the rppd corners")
    dies = {die["die"]: die for die in trim.trim_dies(trim.read_dies(CASES / "trim_wafer.csv"))}
    assert [name for name, die in dies.items() if die["code"] is None] == []

    # Their V(IREF) readings lie between the corner's ladder top and the tool's window edge
    v_iref = {row["die"]: float(row["viref_v"]) for row in rows(CASES / "trim_wafer.csv")}
    low_corner = expected_reading(8, LOW_UNIT_OHM)[1]
    high_corner = expected_reading(8, HIGH_UNIT_OHM)[1]
    assert trim.IREF_RANGE[0] < v_iref["W06"] < low_corner
    assert high_corner < v_iref["W07"] < trim.IREF_RANGE[1]


@pytest.mark.parametrize("background_ma", [0.0, 1.0, 3.0])
def test_background_current_is_corrected_back(background_ma):
    print("checking %.0f mA of background core current" % background_ma)
    switch_ma = 40.0 + background_ma
    v_sense, v_iref = expected_reading(8, switch_ma=switch_ma)
    assert trim.die_code(v_sense, v_iref, "no", switch_ma=switch_ma)[0] == 8

    # Give the same die through its VIN current
    vin_ma = switch_ma * (1 + 1 / trim.REPLICA_RATIO) + trim.GUARD_QUIESCENT * 1e3
    assert trim.die_code(v_sense, v_iref, "no", vin_ma=vin_ma)[0] == 8


def test_background_current_read_as_40_ma_trims_high():
    v_sense, v_iref = expected_reading(8, switch_ma=43.0)
    assert trim.die_code(v_sense, v_iref, "0", switch_ma=40.0)[0] == 11
    v_sense, v_iref = expected_reading(8, switch_ma=41.0)
    assert trim.die_code(v_sense, v_iref, "0", switch_ma=40.0)[0] == 9


def test_vin_current_is_not_taken_as_the_switch_current_in_amperes():
    # 40 mA entered as 0.04 must fail rather than scale the code by 1000
    with pytest.raises(trim.TrimError, match="outside 30 mA to 50 mA"):
        trim.die_code(**dict(NOMINAL, switch_ma="0.04"))


@pytest.mark.parametrize("field, value, message", [
    ("v_sense", "", "no V(VSENSE) reading"),
    ("v_sense", None, "no V(VSENSE) reading"),
    ("v_sense", "abc", "is not a number"),
    ("v_iref", "1.2.3", "is not a number"),
    ("v_iref", "nan", "is not a number"),
    ("v_iref", float("nan"), "V(IREF) reading is nan"),
    ("switch_ma", "inf", "is not a number"),
    ("switch_ma", "40,0", "is not a number"),
    ("tripped", "", "no TRIP reading"),
    ("tripped", "maybe", "is not 1, 0"),
])
def test_missing_or_garbled_reading_fails(field, value, message):
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.die_code(**dict(NOMINAL, **{field: value}))


def test_every_bad_reading_of_a_die_is_named():
    with pytest.raises(trim.TrimError) as error:
        trim.die_code("abc", "", "2", switch_ma="x")
    assert str(error.value).count(";") == 3


def test_every_reading_out_of_range_is_named():
    print("checking a die with every reading out of its range")
    with pytest.raises(trim.TrimError) as error:
        trim.die_code("0.9", "0.1536", "yes", switch_ma="20")
    problems = str(error.value).split("; ")
    assert len(problems) == 4
    assert problems[0].startswith("V(VSENSE) reads 0.9000 V")
    assert problems[1].startswith("V(IREF) reads 0.1536 V")
    assert problems[2].startswith("switch current 20 mA")
    assert problems[3].startswith("TRIP rose")


def test_two_bad_readings_are_both_named_in_either_order():
    for v_iref, v_sense in (("0.6142", "0.01"), ("0.2000", "0.9")):
        with pytest.raises(trim.TrimError) as error:
            trim.die_code(**dict(NOMINAL, v_sense=v_sense, v_iref=v_iref))
        assert "V(VSENSE) reads" in str(error.value)
        assert "V(IREF) reads %s V" % v_iref in str(error.value)


def test_exactly_one_current_is_needed():
    with pytest.raises(trim.TrimError, match="either"):
        trim.die_code("0.2613", "0.3071", "0")
    with pytest.raises(trim.TrimError, match="either"):
        trim.die_code("0.2613", "0.3071", "0", switch_ma="40", vin_ma="40.07")


def test_read_dies_keeps_every_row():
    dies = trim.read_dies(CASES / "trim_bad.csv")
    assert [die["die"] for die in dies][:2] == ["G01", "B01"]
    assert len(dies) == 17
    assert dies[-1]["line"] == 18


def test_header_is_case_blind_and_in_any_order():
    dies = trim.trim_dies(trim.read_dies(CASES / "trim_vin.csv"))
    assert [(die["die"], die["code"]) for die in dies] == [("V01", 8), ("V02", 8)]


def test_repeated_die_id_fails_on_every_line():
    print("checking a die id that appears twice, with blank lines between")
    dies = trim.trim_dies(trim.read_dies(CASES / "trim_repeated.csv"))
    assert [die["die"] for die in dies] == ["R01", "R02", "R01"]
    assert [die["code"] for die in dies] == [None, 8, None]
    assert "appears on lines 2, 6" in dies[0]["error"]


@pytest.mark.parametrize("name, message", [
    ("trim_empty.csv", "is empty"),
    ("trim_header_only.csv", "no dies"),
    ("trim_no_iref.csv", "no column viref_v"),
    ("trim_both_currents.csv", "both isw_ma and ivin_ma"),
    ("trim_missing.csv", "can't read"),
])
def test_unusable_file_fails(name, message):
    with pytest.raises(trim.InputError, match=message):
        trim.read_dies(CASES / name)


# Command

def test_command_trims_a_wafer(tmp_path):
    print("running the tool on the example case")
    results = tmp_path / "results.csv"
    result = run_tool(CASES / "trim_example.csv", "--out", results)
    assert result.returncode == 0
    assert result.stdout.startswith("trimming 9 dies from ")
    assert "9 dies: 9 trimmed, 0 failed" in result.stdout
    written = rows(results)
    assert list(written[0]) == ["die", "code", "threshold_ma", "error"]
    assert {row["die"]: int(row["code"]) for row in written} == EXAMPLE_CODES
    assert {row["threshold_ma"] for row in written if row["code"] == "8"} == {"40.00"}
    assert all(row["error"] == "" for row in written)


def test_command_fails_bad_dies_and_trims_the_rest(tmp_path):
    print("running the tool on the case with bad readings")
    results = tmp_path / "results.csv"
    result = run_tool(CASES / "trim_bad.csv", "--out", results)
    assert result.returncode == 1
    assert "G01: code 8 " in result.stdout
    assert "G02: code 12 " in result.stdout
    for die, message in BAD_ERRORS.items():
        assert "%s: error: " % die in result.stdout
        line = [line for line in result.stdout.splitlines() if line.startswith(die + ": ")][0]
        assert message in line, line
    assert "17 dies: 2 trimmed, 15 failed" in result.stdout

    # Write every die, with a code or an error but never both
    written = {row["die"]: row for row in rows(results)}
    assert len(written) == 17
    assert written["G02"]["code"] == "12" and written["G02"]["threshold_ma"] == "44.44"
    for die, message in BAD_ERRORS.items():
        assert written[die]["code"] == "" and written[die]["threshold_ma"] == ""
        assert message in written[die]["error"]


def test_command_refuses_a_wrong_reference(tmp_path):
    print("running the tool on the reference case")
    results = tmp_path / "results.csv"
    result = run_tool(CASES / "trim_reference.csv", "--out", results)
    assert result.returncode == 1
    lines = {line.split(": ")[0]: line for line in result.stdout.splitlines()[1:-1]}
    assert lines["N01"].startswith("N01: code 8 ")
    assert lines["L01"].startswith("L01: code 8 ")
    assert lines["U01"].startswith("U01: code 8 ")
    assert lines["H01"].startswith("H01: error: V(IREF) reads 0.1536 V, " + REFERENCE_ERROR)
    assert lines["D01"].startswith("D01: error: V(IREF) reads 0.6142 V, " + REFERENCE_ERROR)
    assert lines["T01"].startswith("T01: error: V(IREF) reads 0.1536 V, ")
    assert lines["T01"].endswith("; TRIP rose at 40 mA with code 15: the untrimmed threshold is "
                                 "more than 16% low")
    assert "6 dies: 3 trimmed, 3 failed" in result.stdout

    written = {row["die"]: row for row in rows(results)}
    assert [written[die]["code"] for die in ("N01", "L01", "U01")] == ["8", "8", "8"]
    for die in ("H01", "D01", "T01"):
        assert written[die]["code"] == "" and REFERENCE_ERROR in written[die]["error"]


def test_command_trims_one_die():
    result = run_tool("--vsense", "0.2809", "--viref", "0.3071", "--isw-ma", "43", "--tripped",
                      "no", "--die", "W09")
    assert result.returncode == 0
    assert "W09: code 8 " in result.stdout

    # Enter the VIN current of the same die
    result = run_tool("--vsense", "0.2809", "--viref", "0.3071", "--ivin-ma", "43.096",
                      "--tripped", "no")
    assert result.returncode == 0
    assert "die: code 8 " in result.stdout


def test_command_fails_one_garbled_die():
    result = run_tool("--vsense", "abc", "--viref", "0.3071", "--isw-ma", "40", "--tripped", "0")
    assert result.returncode == 1
    assert "die: error: V(VSENSE) reading 'abc' is not a number" in result.stdout


def test_command_swapped_pins_fail():
    result = run_tool("--vsense", "0.3071", "--viref", "0.2613", "--isw-ma", "40", "--tripped",
                      "0")
    assert result.returncode == 1
    assert "die: error: V(IREF) reads 0.2613 V, " + REFERENCE_ERROR in result.stdout


@pytest.mark.parametrize("name", ["trim_missing.csv", "trim_empty.csv", "trim_header_only.csv",
                                  "trim_no_iref.csv", "trim_both_currents.csv"])
def test_command_rejects_unusable_file(name, tmp_path):
    print("running the tool on %s" % name)
    results = tmp_path / "results.csv"
    result = run_tool(CASES / name, "--out", results)
    assert result.returncode == 2
    assert result.stderr.startswith("trim failed: ")
    assert "trimmed" not in result.stdout
    assert not results.exists()


@pytest.mark.parametrize("arguments", [
    [],
    ["--vsense", "0.2613", "--viref", "0.3071", "--tripped", "0"],
    ["--vsense", "0.2613", "--viref", "0.3071", "--isw-ma", "40", "--ivin-ma", "40.07",
     "--tripped", "0"],
    [CASES / "trim_example.csv", "--vsense", "0.2613"],
])
def test_command_rejects_incomplete_options(arguments):
    assert run_tool(*arguments).returncode == 2


def test_command_reports_an_unwritable_result(tmp_path):
    result = run_tool(CASES / "trim_example.csv", "--out", tmp_path / "absent" / "results.csv")
    assert result.returncode == 2
    assert "can't write" in result.stderr


def test_help_says_which_current_to_enter():
    text = run_tool("--help").stdout
    assert text.startswith("usage: ")
    for phrase in ("40 mA in all, the core's own current included", "isw_ma", "ivin_ma",
                   "quiescent current (52.8 uA)", "vsense_v", "viref_v", "tripped",
                   "corrected by 40 mA over the switch", "outside 0.2749 V to 0.3391 V"):
        assert phrase in " ".join(text.split()), phrase


def test_quiescent_current_comes_off_the_vin_current():
    print("checking the switch current of a nominal die from its VIN current")
    assert trim.GUARD_QUIESCENT == pytest.approx(52.8e-6, abs=0.05e-6)
    assert trim.switch_current(40.0928e-3) == pytest.approx(40e-3, abs=0.01e-6)


def test_help_takes_the_quiescent_current_from_its_constant():
    # A second copy of the figure in the help text would not follow the constant
    source = (ROOT / "elmas" / "trim.py").read_text()
    assert source.count("52.8") == 1
    assert re.search(r"quiescent current \(%\.1f uA\)", source)


# Documentation

def doc_blocks():
    """Literal blocks of the trim guide, each as a list of lines without indent."""
    blocks, block = [], None
    for line in DOC.read_text().splitlines():
        if line.endswith("::"):
            block = []
            blocks.append(block)
        elif block is not None and (line.startswith("    ") or not line.strip()):
            if line.strip():
                block.append(line[4:])
        else:
            block = None
    return blocks


@pytest.mark.parametrize("arguments", [
    ["tests/cases/trim_example.csv", "--out", "{out}"],
    ["--die", "W10", "--vsense", "0.2613", "--viref", "0.3071", "--ivin-ma", "40.09", "--tripped",
     "no"],
    ["--die", "W10", "--vsense", "0.3071", "--viref", "0.2613", "--ivin-ma", "40.09", "--tripped",
     "no"],
])
def test_guide_example_prints_what_the_tool_prints(arguments, tmp_path):
    print("running the guide's example %s" % " ".join(arguments))
    out = tmp_path / "trim_results.csv"
    result = run_tool(*[argument.format(out=out) for argument in arguments])
    printed = [line.replace(str(out), "build/trim_results.csv")
               for line in result.stdout.splitlines()]
    assert printed in doc_blocks()
