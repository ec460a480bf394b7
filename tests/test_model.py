"""Sense model and its agreement bench"""

import subprocess
from pathlib import Path

import pytest

from benches import model, model_blocks
from benches.model_blocks import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NOMINAL = {"delta": 0.0, "v_os_v": 0.0, "r_on_ohm": 0.4, "tau_s": 100e-9, "r_sense_ohm": 6400.0,
           "r_ladder_ohm": 30960.0, "h_rise": 0.02, "h_fall": 0.01, "t_cmp_s": 150e-9,
           "t_fall_s": 60e-9}
COMPARATOR_LOG = ("rise_trip_mv = 4.0417\nfall_trip_mv = -3.755\nhysteresis_pct = 3.1187\n"
                  "delay_ns = 150.28\nfall_delay_ns = 57.71\ndelay_low_ref_ns = 184.99\n")


def values(**changes):
    result = dict(NOMINAL)
    result.update(changes)
    return result


def test_figures_reads_wanted_names():
    print("reading figures from a log")
    text = "noise\nrise_trip_mv = 4.04\nfall_trip_mv = -3.75\ndelay_ns = 150.3\n"
    found = model_blocks.figures(text, ["rise_trip_mv", "delay_ns"])
    assert found == {"rise_trip_mv": 4.04, "delay_ns": 150.3}


@pytest.mark.parametrize("text, message", [
    ("delay_ns = 150\n", "printed no rise_trip_mv"),
    ("rise_trip_mv = 4..0\ndelay_ns = 150\n", "not a number"),
    ("rise_trip_mv = nan\ndelay_ns = 150\n", "nan"),
    ("Error: measure rise_at failed\nrise_trip_mv = 4\ndelay_ns = 150\n", "reported"),
    ("doAnalyses: TRAN:  Timestep too small\nrise_trip_mv = 4\ndelay_ns = 150\n", "reported"),
    ("", "printed no"),
])
def test_figures_fails_on_bad_logs(text, message):
    with pytest.raises(BlockError, match=message):
        model_blocks.figures(text, ["rise_trip_mv", "delay_ns"])


def test_command_figures_ignore_logged_errors():
    # A command bench that exited cleanly may log errors it recovered from
    text = "no operating point from a guess (Error: singular matrix)\nfc_35ma_mhz = 0.25\n"
    assert model_blocks.figures(text, ["fc_35ma_mhz"], errors=False) == {"fc_35ma_mhz": 0.25}


def test_compose_puts_header_and_cells_after_title():
    print("composing a deck")
    deck = model_blocks.compose(".temp 27\n.param vdd=1.2\n", "/run/cells.spice",
                                "* title\n.include spice/elmas_core.spice\nr1 a 0 1k\n.end\n")
    lines = deck.splitlines()
    assert lines[:4] == ["* title", ".temp 27", ".param vdd=1.2", ".include /run/cells.spice"]
    assert lines[4] == ".include %s" % (ROOT / "spice" / "elmas_core.spice")
    with pytest.raises(BlockError, match="title"):
        model_blocks.compose("", "cells", "r1 a 0 1k\n")


def test_switch_figures_known_answer():
    print("switch resistance and ratio error from one load")
    # 40 mA in all, 39.96 mA in the main fingers at 16 mV, replica 40.0 uA against 39.96 uA ideal
    r_on, delta = model_blocks.switch_figures(40e-3, 16e-3, 40.0e-6)
    assert r_on == pytest.approx(16e-3 / 39.96e-3)
    assert delta == pytest.approx(39.96e-3 / (1000 * 40.0e-6) - 1)
    assert delta < 0

    # A replica reading high gives a negative error, one reading low a positive error
    _, low = model_blocks.switch_figures(40e-3, 16e-3, 39e-6)
    _, high = model_blocks.switch_figures(40e-3, 16e-3, 41e-6)
    assert low > 0 > high


@pytest.mark.parametrize("drop, replica", [(16e-3, 0.0), (16e-3, -40e-6), (0.0, 40e-6),
                                           (16e-3, 50e-3)])
def test_switch_figures_fail_on_nonsense(drop, replica):
    with pytest.raises(BlockError):
        model_blocks.switch_figures(40e-3, drop, replica)


def test_reference_figures_known_answer():
    print("sense resistor, ladder and taps")
    found = {"sense_v": 0.256, "sense_ramp_v": 0.128, "iref_v": 0.3096}
    found.update({"ref%d_v" % code: 0.3096 * (28 + code) / 43 for code in range(16)})
    result = model_blocks.reference_figures(found)
    assert result["r_sense_ohm"] == pytest.approx(6400)
    assert result["r_sense_ramp_ohm"] == pytest.approx(3200)
    assert result["r_ladder_ohm"] == pytest.approx(30960)
    assert result["taps"][8] == pytest.approx(36)
    assert result["taps"][0] == pytest.approx(28)


def test_comparator_figures_known_answer_and_swap():
    print("comparator trip points as shares of REF, and both delays")
    result = model_blocks.comparator_figures({"rise_trip_mv": 4.0, "fall_trip_mv": -3.75,
                                              "delay_ns": 150, "fall_delay_ns": 60})
    assert result["h_rise"] == pytest.approx(0.016)
    assert result["h_fall"] == pytest.approx(0.015)
    assert result["t_cmp_s"] == pytest.approx(150e-9)
    assert result["t_fall_s"] == pytest.approx(60e-9)
    with pytest.raises(BlockError, match="not above"):
        model_blocks.comparator_figures({"rise_trip_mv": -3.75, "fall_trip_mv": 4.0,
                                         "delay_ns": 150, "fall_delay_ns": 60})

    # The delays keep their own edges in either order
    result = model_blocks.comparator_figures({"rise_trip_mv": 4.0, "fall_trip_mv": -3.75,
                                              "delay_ns": 60, "fall_delay_ns": 150})
    assert (result["t_cmp_s"], result["t_fall_s"]) == pytest.approx((60e-9, 150e-9))


def test_comparator_log_gives_both_delays():
    print("reading the comparator bench's log")
    found = model_blocks.figures(COMPARATOR_LOG, model_blocks.COMPARATOR_FIGURES)
    result = model_blocks.comparator_figures(found)
    assert result["t_cmp_s"] == pytest.approx(150.28e-9)
    assert result["t_fall_s"] == pytest.approx(57.71e-9)


@pytest.mark.parametrize("fall_line, message", [
    ("", "printed no fall_delay_ns"),
    ("fall_delay_ns = \n", "printed no fall_delay_ns"),
    ("fall_delay_ns = 57.7.1\n", "not a number"),
    ("fall_delay_ns = inf\n", "inf"),
    ("fall_delay_ns = -57.71\n", "not a positive delay"),
    ("fall_delay_ns = 0\n", "not a positive delay"),
])
def test_comparator_log_fails_without_fall_delay(fall_line, message):
    text = COMPARATOR_LOG.replace("fall_delay_ns = 57.71\n", fall_line)
    with pytest.raises(BlockError, match=message):
        model_blocks.comparator_figures(model_blocks.figures(text,
                                                             model_blocks.COMPARATOR_FIGURES))


def test_loop_time_constant():
    assert model_blocks.loop_time_constant(0.25) == pytest.approx(636.6e-9, rel=1e-3)
    with pytest.raises(BlockError):
        model_blocks.loop_time_constant(0.0)


def test_analytic_threshold_known_answer():
    print("settled threshold of the nominal parameters")
    # V_REF 0.2592 V at code 8, rising point 2% above, over 6400 ohm, times 1000
    assert model.analytic_threshold(values(), 8) == pytest.approx(41.31e-3, rel=1e-4)
    assert model.analytic_threshold(values(), 15) == pytest.approx(41.31e-3 * 43 / 36, rel=1e-4)

    # Ratio error scales it, offset over R_on shifts it
    assert model.analytic_threshold(values(delta=0.05), 8) == pytest.approx(1.05 * 41.31e-3,
                                                                            rel=1e-4)
    assert model.analytic_threshold(values(v_os_v=0.4e-3), 8) == pytest.approx(40.31e-3, rel=1e-4)


def test_error_pct_sign():
    assert model.error_pct(41e-3, 40e-3) == pytest.approx(2.5)
    assert model.error_pct(40e-3, 41e-3) == pytest.approx(-100 / 41)
    with pytest.raises(BlockError):
        model.error_pct(40e-3, 0.0)


def test_parameter_text_names_every_parameter():
    text = model.parameter_text(values(), 8, [("START", 39.5e-3)])
    for name in ("RATIO", "DELTA", "V_OS", "R_ON", "TAU", "R_SENSE", "R_LADDER", "H_RISE",
                 "H_FALL", "T_CMP", "T_FALL", "I_REF", "START"):
        assert "localparam real %s = " % name in text
    assert "localparam real T_CMP = 1.5e-07;" in text
    assert "localparam real T_FALL = 6e-08;" in text
    assert "localparam int CODE = 8;" in text

    # A set of values without the falling delay can't write the file
    incomplete = values()
    del incomplete["t_fall_s"]
    with pytest.raises(KeyError):
        model.parameter_text(incomplete, 8)


@pytest.mark.parametrize("changes", [{}, {"delta": 0.05}, {"v_os_v": 0.4e-3}])
def test_model_threshold_in_icarus(tmp_path, changes):
    print("model threshold in Icarus with %s" % (changes or "nominal parameters"))
    settled = model.analytic_threshold(values(**changes), 8)
    found = model.model_threshold(tmp_path, values(**changes), 8)

    # The ramp lags by its rate times the time constant, the delay and at most one held phase
    assert settled < found < settled + 0.1e-3


def test_model_threshold_fails_without_trip(tmp_path, monkeypatch):
    # A ramp placed 5 mA low ends before the threshold
    settled = model.analytic_threshold
    monkeypatch.setattr(model, "analytic_threshold", lambda *args: settled(*args) - 5e-3)
    with pytest.raises(BlockError, match="no trip"):
        model.model_threshold(tmp_path, values(), 8)


def test_model_threshold_fails_on_trip_in_first_frame(tmp_path, monkeypatch):
    # A ramp that starts above the threshold trips before a whole frame has passed
    monkeypatch.setattr(model, "RAMP_BELOW", -0.5e-3)
    with pytest.raises(BlockError, match="first frame"):
        model.model_threshold(tmp_path, values(), 8)


def test_model_behaviour(tmp_path):
    print("model behaviour: RAMP_HI, hold, settling, delays, hysteresis, clamp, cut")
    compiled = tmp_path / "behaviour.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(model.MODEL),
                    str(CASES / "model_behaviour_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                            text=True)
    found = model_blocks.figures(result.stdout, [
        "sense_v", "reference_v", "sense_ramp_v", "held_drift_a", "settled_share",
        "trip_before_delay", "trip_after_delay", "trip_inside_hysteresis", "trip_below_fall",
        "reversed_replica_a", "on_replica_a", "cut_replica_a", "held_replica_a",
        "cut_held_replica_a", "slow_rise_rise_ns", "slow_rise_fall_ns", "slow_fall_rise_ns",
        "slow_fall_fall_ns", "short_high_rises", "short_high_trip", "short_low_gap_ns",
        "short_low_falls", "short_low_trip"])
    assert found["sense_v"] == pytest.approx(20e-6 * 6400, rel=1e-4)
    assert found["reference_v"] == pytest.approx(0.2592, rel=1e-6)
    assert found["sense_ramp_v"] == pytest.approx(found["sense_v"] / 2, rel=1e-6)
    assert found["held_drift_a"] == 0
    assert found["settled_share"] == pytest.approx(0.632, abs=0.01)
    assert found["trip_before_delay"] == 0
    assert found["trip_after_delay"] == 1
    assert found["trip_inside_hysteresis"] == 1
    assert found["trip_below_fall"] == 0
    assert abs(found["reversed_replica_a"]) < 1e-12

    # The replica current drops to zero with SW_ON, also while the follower is held
    assert found["on_replica_a"] == pytest.approx(20e-6, rel=1e-3)
    assert found["held_replica_a"] == pytest.approx(20e-6, rel=1e-3)
    assert found["cut_replica_a"] == 0
    assert found["cut_held_replica_a"] == 0

    # Each edge takes its own delay, 200 ns and 50 ns in both orders
    assert found["slow_rise_rise_ns"] == pytest.approx(200, abs=0.01)
    assert found["slow_rise_fall_ns"] == pytest.approx(50, abs=0.01)
    assert found["slow_fall_rise_ns"] == pytest.approx(50, abs=0.01)
    assert found["slow_fall_fall_ns"] == pytest.approx(200, abs=0.01)

    # A decision undone within its delay never reaches TRIP_RAW, so no edge is left stuck
    assert found["short_high_rises"] == 0
    assert found["short_high_trip"] == 0
    assert 100 < found["short_low_gap_ns"] < 150
    assert found["short_low_falls"] == 0
    assert found["short_low_trip"] == 1
