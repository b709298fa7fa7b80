#!/usr/bin/env python3
"""The figures of the sinc3 flow (flow/sinc3_flow.sh), from ORFS's logs and flow/sinc3_sta.tcl's.

    python3 python/levsum/flowfig.py --route LOGDIR/5_2_route.log --metrics LOGDIR/5_2_route.json \
        --sta STA_SLOW.log STA_FAST.log --report LOGDIR/6_report.json

Prints route_violations, setup_slack_slow_ns, hold_slack_fast_ns, setup_slack_fast_ns,
hold_slack_slow_ns and area_um2. A missing file or a figure not read: exit 1, a message on stderr
and no figure printed.
"""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from levsum.logic import LogicError, cell_area, route_violations, sta_slacks  # noqa: E402


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise LogicError(f"{path}: {e.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise LogicError(f"{path}: not JSON ({e.msg})") from None


def figures(route, metrics, sta_slow, sta_fast, report):
    setup_slow, hold_slow = sta_slacks(read_text(sta_slow), "slow")
    setup_fast, hold_fast = sta_slacks(read_text(sta_fast), "fast")
    return [
        ("route_violations", route_violations(read_text(route), read_json(metrics))),
        ("setup_slack_slow_ns", setup_slow),
        ("hold_slack_fast_ns", hold_fast),
        ("setup_slack_fast_ns", setup_fast),
        ("hold_slack_slow_ns", hold_slow),
        ("area_um2", cell_area(read_json(report))),
    ]


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--route", required=True, help="ORFS's 5_2_route.log")
    p.add_argument("--metrics", required=True, help="ORFS's 5_2_route.json")
    p.add_argument("--sta", required=True, nargs=2, metavar=("SLOW", "FAST"),
                   help="flow/sinc3_sta.tcl's logs at the slow and the fast corner")
    p.add_argument("--report", required=True, help="ORFS's 6_report.json")
    a = p.parse_args(argv)
    try:
        out = figures(a.route, a.metrics, a.sta[0], a.sta[1], a.report)
    except LogicError as e:
        print(f"flowfig: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
