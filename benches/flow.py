"""Sequencer flow bench"""

import os
import sys

from elmas.flow_reports import FlowReportError, total_power, violations, worst_slacks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "build", "flow")
POWER_REPORT = os.path.join(FLOW, "power.rpt")

# Typical supply of the power report
LOGIC_SUPPLY_V = 1.2


def logic_current_ua(path=POWER_REPORT):
    """Logic supply current at 10 MHz from the flow's power report."""
    return total_power(path) / LOGIC_SUPPLY_V * 1e6


def main():
    failed = False
    print("reading the flow's reports in %s" % FLOW)

    # Read each report on its own, so one that fails leaves the others' figures
    try:
        count = violations(os.path.join(FLOW, "route.json"), os.path.join(FLOW, "finish.json"))
        print("violations = %d" % count)
    except FlowReportError as error:
        print("flow bench: %s" % error, file=sys.stderr)
        failed = True
    try:
        slacks = worst_slacks(os.path.join(FLOW, "timing.rpt"))
        print("slack_slow_ns = %.4f" % slacks["slow"])
        print("slack_fast_ns = %.4f" % slacks["fast"])
    except FlowReportError as error:
        print("flow bench: %s" % error, file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
