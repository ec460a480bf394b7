"""Model agreement bench."""

import subprocess
import sys
import time
from pathlib import Path

from benches import trim as trim_bench
from benches.model_blocks import (BlockError, LADDER_UNITS, REFERENCE_CURRENT, REPLICA_RATIO,
                                  ROOT, TAP_BASE_UNITS, environment, figures, log, parameters,
                                  run_command)

MODEL = ROOT / "rtl" / "elmas_sense_model.sv"
TESTBENCH = ROOT / "benches" / "model_threshold_tb.sv"

# The model's ramp copies the transistors' fine ramp, so both read the same held-phase and delay
# lag at the crossing.
RAMP_RATE = trim_bench.FINE_RATE
RAMP_BELOW = trim_bench.FINE_BELOW
RAMP_ABOVE = 1.2e-3
SETTLE = 3e-6


def analytic_threshold(values, code):
    """Core current at which the settled sense voltage reaches the rising trip point."""
    v_ref = REFERENCE_CURRENT * values["r_ladder_ohm"] * (TAP_BASE_UNITS + code) / LADDER_UNITS
    i_rep = v_ref * (1 + values["h_rise"]) / values["r_sense_ohm"]
    return REPLICA_RATIO * (1 + values["delta"]) * i_rep - values["v_os_v"] / values["r_on_ohm"]


def parameter_text(values, code, extra=(), writer="benches/model.py"):
    """A testbench's include file, one localparam a parameter, with extra (name, value) reals."""
    real = [("RATIO", REPLICA_RATIO), ("DELTA", values["delta"]), ("V_OS", values["v_os_v"]),
            ("R_ON", values["r_on_ohm"]), ("TAU", values["tau_s"]),
            ("R_SENSE", values["r_sense_ohm"]), ("R_LADDER", values["r_ladder_ohm"]),
            ("H_RISE", values["h_rise"]), ("H_FALL", values["h_fall"]),
            ("T_CMP", values["t_cmp_s"]), ("T_FALL", values["t_fall_s"]),
            ("I_REF", REFERENCE_CURRENT)] + list(extra)
    lines = ["// Written by %s from the block simulations of one run" % writer]
    lines += ["localparam real %s = %.9g;" % (name, value) for name, value in real]
    lines.append("localparam int CODE = %d;" % code)
    return "\n".join(lines) + "\n"


def icarus(folder, name, sources):
    """Compile sources with folder on the include path, run them in vvp and return the log.

    The log is kept as NAME.log in folder, and a failed step raises BlockError.
    """
    folder = Path(folder).resolve()
    compiled = folder / ("%s.vvp" % name)
    steps = [["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled)]
             + [str(source) for source in sources],
             ["vvp", "-n", str(compiled)]]
    text = ""
    for step in steps:
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        text += result.stdout + result.stderr
        if result.returncode != 0:
            (folder / ("%s.log" % name)).write_text(text)
            reported = [line for line in text.splitlines() if line.startswith("error:")]
            raise BlockError("%s failed with status %d: %s"
                             % (step[0], result.returncode,
                                "; ".join(reported or text.strip().splitlines()[-1:])))
    (folder / ("%s.log" % name)).write_text(text)
    return text


def model_threshold(folder, values, code):
    """Threshold of the model at a code, from its own ramp in Icarus."""
    folder = Path(folder) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    start = analytic_threshold(values, code) - RAMP_BELOW
    ramp = [("START", start), ("RATE", RAMP_RATE), ("SETTLE", SETTLE),
            ("SPAN", RAMP_BELOW + RAMP_ABOVE)]
    (folder / "model_parameters.svh").write_text(parameter_text(values, code, ramp))
    log("simulating the model at code %d in Icarus, ramp from %.3f mA at %g mA/us"
        % (code, start * 1e3, RAMP_RATE * 1e-3))
    text = icarus(folder, "model", [MODEL, TESTBENCH])
    return figures(text, ["threshold_ma"])["threshold_ma"] * 1e-3


def error_pct(model, transistors):
    """Model threshold against the transistors', in percent of the transistors'."""
    if not transistors > 0:
        raise BlockError("the transistors' threshold %r is not positive" % transistors)
    return 100 * (model - transistors) / transistors


def main():
    cpu = time.process_time()
    env = environment()
    folder = env["SIGNOFF_DIR"]
    log("model bench at %s" % env["SIGNOFF_CORNER"])

    # Take every parameter from its own block
    values = parameters(env)

    # Trim the transistors at 27 C and 1.2 V and find their threshold at the corner
    found = run_command(folder, "transistors", "benches.trim", "--trimmed-only",
                        ["trim_code", "threshold_ma"])
    code = int(found["trim_code"])
    transistors = found["threshold_ma"] * 1e-3
    log("transistors: code %d trips at %.4f mA" % (code, transistors * 1e3))

    # Find the model's threshold at the same code
    model = model_threshold(folder, values, code)
    log("model: code %d trips at %.4f mA, %.4f mA settled" % (
        code, model * 1e3, analytic_threshold(values, code) * 1e3))

    log("cpu time %.1f s in this process; the block runs are children" % (time.process_time() - cpu))
    for name, value in [
            ("error_pct", error_pct(model, transistors)),
            ("model_ma", model * 1e3),
            ("transistor_ma", transistors * 1e3),
            ("settled_ma", analytic_threshold(values, code) * 1e3),
            ("trim_code", code),
            ("r_on_ohm", values["r_on_ohm"]),
            ("r_on_20ma_ohm", values["r_on_20ma_ohm"]),
            ("delta_pct", 100 * values["delta"]),
            ("delta_20ma_pct", 100 * values["delta_20ma"]),
            ("v_os_mv", 1e3 * values["v_os_v"]),
            ("tau_ns", 1e9 * values["tau_s"]),
            ("r_sense_ohm", values["r_sense_ohm"]),
            ("r_sense_ramp_ohm", values["r_sense_ramp_ohm"]),
            ("r_ladder_ohm", values["r_ladder_ohm"]),
            ("tap_units", values["taps"][code]),
            ("h_rise_pct", 100 * values["h_rise"]),
            ("h_fall_pct", 100 * values["h_fall"]),
            ("t_cmp_ns", 1e9 * values["t_cmp_s"]),
            ("t_fall_ns", 1e9 * values["t_fall_s"])]:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BlockError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
