"""Sequencer bench around the sense model, and the reset test."""

import re
import sys
import time
from pathlib import Path

from benches.model import MODEL, analytic_threshold, icarus, parameter_text
from benches.model_blocks import BlockError, ROOT, environment, figures, log, parameters

SEQUENCER = ROOT / "rtl" / "elmas_sequencer.sv"
TESTBENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "sequencer_reset_tb.sv"

TARGET_THRESHOLD = 40e-3
CODES = range(16)
OUTPUT_BITS = 11
# The testbench prints the threshold with six decimals in mA.
THRESHOLD_TOLERANCE = 1e-5


def nearest_code(values, target=TARGET_THRESHOLD):
    """The code whose settled model threshold lies nearest the target current."""
    return min(CODES, key=lambda code: abs(analytic_threshold(values, code) - target))


def counts(text, names):
    """Each named count from a log, printed exactly once as a whole number."""
    figures(text, names)
    found = {}
    for name in names:
        values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.M)
        if len(values) != 1:
            raise BlockError("%s is printed %d times" % (name, len(values)))
        if not re.fullmatch(r"\d+", values[0]):
            raise BlockError("%s reads %r, not a count" % (name, values[0]))
        found[name] = int(values[0])
    return found


def bench_results(text, threshold):
    """Failures and checks of the sequencer bench, with its threshold held to the model's."""
    found = counts(text, ["failures", "checks"])
    if found["checks"] == 0:
        raise BlockError("the sequencer bench made no check")
    if found["failures"] > found["checks"]:
        raise BlockError("the sequencer bench counts %d failures in %d checks"
                         % (found["failures"], found["checks"]))
    printed = figures(text, ["threshold_ma"])["threshold_ma"] * 1e-3
    if abs(printed - threshold) > THRESHOLD_TOLERANCE * threshold:
        raise BlockError("the sequencer bench stepped around %.6f mA, not the model's %.6f mA"
                         % (printed * 1e3, threshold * 1e3))
    return found


def reset_results(text):
    """Unknown outputs of the reset test, at most the sequencer's output bits."""
    found = counts(text, ["unknown_outputs"])
    if found["unknown_outputs"] > OUTPUT_BITS:
        raise BlockError("the reset test counts %d unknown outputs of %d"
                         % (found["unknown_outputs"], OUTPUT_BITS))
    return found


def main():
    cpu = time.process_time()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    log("sequencer bench at %s" % env["SIGNOFF_CORNER"])
    results = {}
    problems = []

    # Take the model's parameters from its own blocks
    values = parameters(env)
    code = nearest_code(values)
    threshold = analytic_threshold(values, code)
    log("model: code %d settles at %.4f mA" % (code, threshold * 1e3))

    # Run the sequencer against the model
    bench = folder / "sequencer"
    bench.mkdir(parents=True, exist_ok=True)
    (bench / "model_parameters.svh").write_text(
        parameter_text(values, code, writer="benches/sequencer.py"))
    log("simulating the sequencer with the model in Icarus")
    try:
        text = icarus(bench, "sequencer", [SEQUENCER, MODEL, TESTBENCH])
        results.update(bench_results(text, threshold))
        log("sequencer bench: %d checks, %d failed" % (results["checks"], results["failures"]))
    except BlockError as error:
        problems.append("sequencer bench: %s" % error)

    # Release the sequencer from reset with unknown inputs
    reset = folder / "reset"
    reset.mkdir(parents=True, exist_ok=True)
    log("simulating the reset test in Icarus")
    try:
        text = icarus(reset, "reset", [SEQUENCER, RESET_TESTBENCH])
        results.update(reset_results(text))
        log("reset test: %d unknown outputs" % results["unknown_outputs"])
    except BlockError as error:
        problems.append("reset test: %s" % error)

    log("cpu time %.1f s in this process; the block runs are children" % (time.process_time() - cpu))
    for name in ("failures", "checks", "unknown_outputs"):
        if name in results:
            print("%s = %d" % (name, results[name]))
    print("trim_code = %d" % code)
    print("threshold_ma = %.6g" % (threshold * 1e3))
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BlockError, OSError) as error:
        print("sequencer bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
