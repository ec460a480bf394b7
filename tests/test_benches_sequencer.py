"""Sequencer bench and reset test"""

import shutil
import subprocess

import pytest

from benches import sequencer as bench
from benches.model import MODEL, analytic_threshold, icarus, parameter_text
from benches.model_blocks import ROOT, BlockError

# The tt parameters of one model run
TT = {"delta": 3.5e-6, "v_os_v": 75e-6, "r_on_ohm": 0.409, "tau_s": 668e-9,
      "r_sense_ohm": 6429.0, "r_ladder_ohm": 30717.0, "h_rise": 0.0162, "h_fall": 0.0150,
      "t_cmp_s": 150e-9, "t_fall_s": 58e-9}
PATCH = ROOT / "tests" / "faults" / "ramp_count_before_trip.patch"
RETRY_PATCH = ROOT / "tests" / "faults" / "retry_count_one_short.patch"


def sequencer_copy(folder, patch=None):
    """The sequencer's source in a folder of its own, patched if asked."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(bench.SEQUENCER, folder / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True,
                       capture_output=True)
    return folder / "rtl" / bench.SEQUENCER.name


def run_bench(folder, sequencer):
    (folder / "model_parameters.svh").write_text(parameter_text(TT, 8, writer="the tests"))
    return icarus(folder, "sequencer", [sequencer, MODEL, bench.TESTBENCH])


def test_counts_read_whole_numbers():
    print("reading counts from a log")
    assert bench.counts("checks = 12\nfailures = 3\n", ["failures", "checks"]) == {
        "failures": 3, "checks": 12}


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "checks = 12\nfailures = 3x\n",
    "checks = 12\nfailures = 2.5\n",
    "checks = 12\nfailures = -1\n",
    "checks = 12\nfailures = 1\nfailures = 0\n",
    "checks = 12\nfailures = 0\nERROR: vvp stopped\n",
    ""])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(BlockError):
        bench.counts(text, ["failures", "checks"])


def test_bench_results_hold_the_threshold():
    print("holding the bench's threshold to the model's")
    threshold = analytic_threshold(TT, 8)
    text = "threshold_ma = %.6f\nchecks = 500\nfailures = 2\n" % (threshold * 1e3)
    assert bench.bench_results(text, threshold) == {"failures": 2, "checks": 500}
    with pytest.raises(BlockError, match="not the model"):
        bench.bench_results(text, 2 * threshold)
    with pytest.raises(BlockError, match="not the model"):
        bench.bench_results(text, 1.001 * threshold)


@pytest.mark.parametrize("text", [
    "threshold_ma = 40.465650\nchecks = 0\nfailures = 0\n",
    "threshold_ma = 40.465650\nchecks = 3\nfailures = 4\n",
    "checks = 3\nfailures = 0\n"])
def test_bench_results_that_make_no_sense_fail(text):
    with pytest.raises(BlockError):
        bench.bench_results(text, 40.46565e-3)


def test_reset_results():
    assert bench.reset_results("unknown_outputs = 4\n") == {"unknown_outputs": 4}
    assert bench.reset_results("unknown_outputs = 11\n") == {"unknown_outputs": 11}
    with pytest.raises(BlockError):
        bench.reset_results("unknown_outputs = 12\n")
    with pytest.raises(BlockError):
        bench.reset_results("sampled 40 clocks\n")


def test_nearest_code_follows_the_ladder():
    print("choosing the code nearest 40 mA")
    assert bench.nearest_code(TT) == 8
    assert bench.nearest_code(dict(TT, r_ladder_ohm=1.03 * TT["r_ladder_ohm"])) == 7
    assert bench.nearest_code(dict(TT, r_ladder_ohm=0.97 * TT["r_ladder_ohm"])) == 9


def test_bench_passes_the_sequencer(tmp_path):
    print("running the sequencer bench at the tt parameters")
    text = run_bench(tmp_path, bench.SEQUENCER)
    found = bench.bench_results(text, analytic_threshold(TT, 8))
    assert found["failures"] == 0
    assert found["checks"] > 400


def test_bench_catches_the_count_tested_first(tmp_path):
    print("running the sequencer bench on the planted RAMP fault")
    sequencer = sequencer_copy(tmp_path / "copy", PATCH)
    text = run_bench(tmp_path, sequencer)
    assert bench.bench_results(text, analytic_threshold(TT, 8))["failures"] >= 1
    assert "check failed: last_ramp_clock_trip_ends_in_off" in text


def test_bench_catches_a_retry_count_one_short(tmp_path):
    print("running the sequencer bench on the planted retry count")
    sequencer = sequencer_copy(tmp_path / "copy", RETRY_PATCH)
    text = run_bench(tmp_path, sequencer)
    assert bench.bench_results(text, analytic_threshold(TT, 8))["failures"] >= 1
    assert "check failed: cut_to_fault_on_the_fourth_trip" in text


def edited_copy(folder, edits):
    """The sequencer's source in a folder of its own, with each (old, new) edit made once."""
    sequencer = sequencer_copy(folder)
    source = sequencer.read_text()
    for old, new in edits:
        assert source.count(old) == 1, old
        source = source.replace(old, new)
    sequencer.write_text(source)
    return sequencer


def test_bench_catches_retries_counted_only_in_on(tmp_path):
    print("running the sequencer bench on a copy whose retries count only trips in ON")
    sequencer = edited_copy(tmp_path / "copy", [("if (state_next == OFF && state != OFF)",
                                                 "if (state_next == OFF && state == ON)")])
    text = run_bench(tmp_path, sequencer)
    assert bench.bench_results(text, analytic_threshold(TT, 8))["failures"] >= 1
    assert "check failed: missing_iref_ends_in_fault" in text


def test_bench_catches_a_cut_held_through_zero(tmp_path):
    print("running the sequencer bench on a copy that clears the cut only in RESET and OFF")
    sequencer = edited_copy(tmp_path / "copy", [
        ("else if (!(state == RAMP || state == ON))", "else if (state == OFF || state == RESET)"),
        ("assign trip    = trip_q | (cut & sw_on_q);", "assign trip    = trip_q | cut;")])
    text = run_bench(tmp_path, sequencer)
    assert bench.bench_results(text, analytic_threshold(TT, 8))["failures"] >= 1
    assert "check failed: stopped_trip_in_zero_ignored" in text


def test_reset_test_counts_an_unreset_output(tmp_path):
    print("running the reset test on the sequencer and on copies with TRIP or FAULT left unreset")
    text = icarus(tmp_path, "reset", [bench.SEQUENCER, bench.RESET_TESTBENCH])
    assert bench.reset_results(text) == {"unknown_outputs": 0}

    sequencer = sequencer_copy(tmp_path / "copy")
    source = sequencer.read_text()
    for line, name in (("            trip_q    <= 1'b0;\n", "trip"),
                       ("            fault     <= 1'b0;\n", "fault")):
        unreset = source.replace(line, "", 1)
        assert unreset != source
        sequencer.write_text(unreset)
        text = icarus(tmp_path, "unreset_" + name, [sequencer, bench.RESET_TESTBENCH])
        assert bench.reset_results(text) == {"unknown_outputs": 1}
        assert "unknown after release: %s" % name in text


def test_main_prints_no_figure_it_could_not_measure(tmp_path, monkeypatch, capsys):
    print("running the bench with a testbench that does not compile")
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"failures = 0\") end\n")
    monkeypatch.setattr(bench, "environment", lambda: {"SIGNOFF_DIR": str(tmp_path / "run"),
                                                        "SIGNOFF_CORNER": "tt"})
    monkeypatch.setattr(bench, "parameters", lambda env: dict(TT))
    monkeypatch.setattr(bench, "TESTBENCH", broken)
    assert bench.main() == 1
    printed = capsys.readouterr()
    assert "failures =" not in printed.out and "checks =" not in printed.out
    assert "unknown_outputs = 0" in printed.out
    assert "iverilog failed" in printed.err
