# ----------------------------------------------------------------------------
# report.py  slacks and violations of the routed ruby_ctrl
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys

CORNERS = ("slow", "fast")
STAGE = os.path.join("sky130hd", "ruby_ctrl", "base")

# Violation counts
# Detailed-routing DRC and antenna nets come from the route stage, the
# slew, capacitance and fanout counts from the final report after extraction.
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]
FINAL_COUNTS = [
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]

# OpenSTA prints 1e30 for a check with no constrained path.
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def read_slacks(text):
    """Setup and hold slack in ns from one corner's report of sta.tcl."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 1 or fields[0] not in ("setup_slack", "hold_slack"):
            continue
        if len(fields) != 2:
            raise ReportError(f"garbled line: {line.strip()}")
        if fields[0] in values:
            raise ReportError(f"{fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise ReportError(f"not a number: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"{fields[0]} has no constrained path ({fields[1]})")
        values[fields[0]] = value
    for name in ("setup_slack", "hold_slack"):
        if name not in values:
            raise ReportError(f"no {name} in the report")
    return values["setup_slack"], values["hold_slack"]


def worst_slacks(slacks):
    """Worst setup and worst hold over (setup, hold) pairs."""
    if not slacks:
        raise ReportError("no corner was timed")
    return min(pair[0] for pair in slacks), min(pair[1] for pair in slacks)


def count_violations(metrics, keys):
    """Sum of the named counts in one ORFS metrics dictionary."""
    total = 0
    for key in keys:
        if key not in metrics:
            raise ReportError(f"no {key} in the metrics")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{key} is not a count: {value!r}")
        total += value
    return total


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)

    slacks = []
    for corner in CORNERS:
        pair = read_slacks(read_text(os.path.join(reports, f"sta_{corner}.rpt")))
        print(f"{corner} corner: setup {pair[0]:.3f} ns, hold {pair[1]:.3f} ns", file=sys.stderr)
        slacks.append(pair)
    setup, hold = worst_slacks(slacks)

    violations = count_violations(read_metrics(os.path.join(logs, "5_2_route.json")), ROUTE_COUNTS)
    violations += count_violations(read_metrics(os.path.join(logs, "6_report.json")), FINAL_COUNTS)
    return setup, hold, violations


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the routed ruby_ctrl")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        setup, hold, violations = figures(args.work)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
