import json
import os
import shutil

import pytest

from benches import flow
from elmas.flow_reports import FlowReportError, total_power, violations, worst_slacks

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def timing(slow_setup, slow_hold, fast_setup, fast_hold):
    return ("Corner: slow\nworst slack max %s\nworst slack min %s\n"
            "Corner: fast\nworst slack max %s\nworst slack min %s\n"
            % (slow_setup, slow_hold, fast_setup, fast_hold))


def counts(tmp_path, route=None, finish=None):
    paths = []
    for name, changes in (("route.json", route), ("finish.json", finish)):
        metrics = json.load(open(case(name)))
        metrics.update(changes or {})
        paths.append(write(tmp_path, name, json.dumps(metrics)))
    return paths


# Timing report

def test_slacks_of_the_flow_run():
    assert worst_slacks(case("timing.rpt")) == {"slow": pytest.approx(0.2923),
                                               "fast": pytest.approx(0.1227)}


def test_slack_is_the_worse_of_setup_and_hold_in_both_orders(tmp_path):
    path = write(tmp_path, "timing.rpt", timing(-0.4, 3.0, 2.0, 1.5))
    assert worst_slacks(path) == {"slow": pytest.approx(-0.4), "fast": pytest.approx(1.5)}
    path = write(tmp_path, "timing.rpt", timing(3.0, -0.4, 1.5, 2.0))
    assert worst_slacks(path) == {"slow": pytest.approx(-0.4), "fast": pytest.approx(1.5)}


def test_corners_are_not_swapped(tmp_path):
    text = ("Corner: fast\nworst slack max 7.0\nworst slack min 0.7\n"
            "Corner: slow\nworst slack max 5.0\nworst slack min 0.5\n")
    assert worst_slacks(write(tmp_path, "timing.rpt", text)) == {"slow": 0.5, "fast": 0.7}


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        worst_slacks(str(tmp_path / "timing.rpt"))


@pytest.mark.parametrize("text", [
    "",
    timing(1.0, 0.5, 1.0, "nan"),
    timing(1.0, 0.5, 1.0, "0.5x"),
    timing(1.0, 0.5, 1.0, 1e30),
    "Corner: slow\nworst slack max 1.0\nworst slack min 0.5\n",
    "Corner: slow\nworst slack max 1.0\nCorner: fast\nworst slack max 1.0\nworst slack min 0.5\n",
    timing(1.0, 0.5, 1.0, 0.5) + "worst slack min -2.0\n",
    timing(1.0, 0.5, 1.0, 0.5).replace("Corner: fast", "Corner: fast corner"),
    "worst slack max 1.0\n" + timing(1.0, 0.5, 1.0, 0.5),
])
def test_garbled_timing_report_fails(tmp_path, text):
    with pytest.raises(FlowReportError):
        worst_slacks(write(tmp_path, "timing.rpt", text))


# Violation counts

def test_violations_of_the_flow_run():
    assert violations(case("route.json"), case("finish.json")) == 0


def test_every_violation_count_is_added(tmp_path):
    route, finish = counts(
        tmp_path,
        {"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 2},
        {"finish__timing__drv__max_slew": 4, "finish__timing__drv__max_cap": 8,
         "finish__timing__drv__max_fanout": 16})
    assert violations(route, finish) == 31


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowReportError):
        violations(str(tmp_path / "route.json"), case("finish.json"))
    with pytest.raises(FlowReportError):
        violations(case("route.json"), str(tmp_path / "finish.json"))


@pytest.mark.parametrize("route, finish", [
    ({"detailedroute__route__drc_errors": None}, {}),
    ({"detailedroute__route__drc_errors": "0"}, {}),
    ({}, {"finish__timing__drv__max_cap": 1.5}),
    ({}, {"finish__timing__drv__max_slew": -1}),
    ({}, {"finish__timing__drv__max_fanout": True}),
])
def test_garbled_counts_fail(tmp_path, route, finish):
    route_path, finish_path = counts(tmp_path, route, finish)
    with pytest.raises(FlowReportError):
        violations(route_path, finish_path)


def test_count_left_out_fails(tmp_path):
    metrics = json.load(open(case("route.json")))
    del metrics["detailedroute__antenna__violating__nets"]
    route = write(tmp_path, "route.json", json.dumps(metrics))
    with pytest.raises(FlowReportError):
        violations(route, case("finish.json"))
    truncated = write(tmp_path, "finish.json", open(case("finish.json")).read()[:200])
    with pytest.raises(FlowReportError):
        violations(case("route.json"), truncated)


# Power report

def test_power_of_the_flow_run():
    assert total_power(case("power.rpt")) == pytest.approx(1.86e-05)
    assert flow.logic_current_ua(case("power.rpt")) == pytest.approx(15.5, abs=0.001)


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        total_power(str(tmp_path / "power.rpt"))


def garble(line, new):
    text = open(case("power.rpt")).read()
    assert line in text
    return text.replace(line, new)


@pytest.mark.parametrize("text", [
    "",
    garble("Corner: typ", "Corner: slow"),
    garble("Corner: typ\n", ""),
    garble("Power (Watts)", "Power (mW)"),
    garble("Total                1.6389e-05 2.1770e-06 3.3691e-08 1.8600e-05 100.0%\n", ""),
    garble("1.8600e-05 100.0%", "1.8600e-04 100.0%"),
    garble("Clock                1.8377e-06 1.7341e-06 4.9764e-09 3.5767e-06  19.2%\n", ""),
    garble("3.5767e-06  19.2%", "3.5767e-06"),
    garble("1.4694e-05", "1.4694e-x5"),
])
def test_garbled_power_report_fails(tmp_path, text):
    with pytest.raises(FlowReportError):
        total_power(write(tmp_path, "power.rpt", text))


# Bench

def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    for name in ("timing.rpt", "route.json", "finish.json"):
        shutil.copy(case(name), tmp_path)
    monkeypatch.setattr(flow, "FLOW", str(tmp_path))
    assert flow.main() == 0
    out = capsys.readouterr().out
    assert "violations = 0\n" in out
    assert "slack_slow_ns = 0.2923\n" in out
    assert "slack_fast_ns = 0.1227\n" in out


def test_bench_prints_nothing_for_a_missing_report(tmp_path, monkeypatch, capsys):
    for name in ("route.json", "finish.json"):
        shutil.copy(case(name), tmp_path)
    monkeypatch.setattr(flow, "FLOW", str(tmp_path))
    assert flow.main() == 1
    out = capsys.readouterr().out
    assert "violations = 0\n" in out
    assert "slack" not in out
