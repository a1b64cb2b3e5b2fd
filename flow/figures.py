#!/usr/bin/env python3
"""Print the stock flow's figures for vp_seq from its own logs and reports after routing.

usage: figures.py WORK   (WORK = build/flow)

route_violations  the detailed router's DRC errors after its last iteration (5_2_route.json),
                  checked against the count of markers in 5_route_drc.rpt
setup_slack_ns    worst setup slack of the finished, routed block over both corners (6_report.json)
hold_slack_ns     worst hold slack, likewise
Both corners (slow, fast) must have been loaded in the finish step. Anything missing or unread
stops the script with a non-zero exit and no figure.
"""
import json
import re
import sys
from pathlib import Path


def fail(msg):
    print(f"flow figures: {msg}", file=sys.stderr)
    sys.exit(1)


def main(argv):
    if len(argv) != 2:
        fail(__doc__)
    base = ("ihp-sg13g2", "vp_seq", "base")
    work = Path(argv[1])
    logs, reports = work.joinpath("logs", *base), work.joinpath("reports", *base)
    try:
        route = json.loads((logs / "5_2_route.json").read_text())
        final = json.loads((logs / "6_report.json").read_text())
        finish_log = (logs / "6_report.log").read_text()
        drc_rpt = (reports / "5_route_drc.rpt").read_text()
    except (OSError, ValueError) as e:
        fail(f"can't read the flow's results: {e}")

    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty -corner {corner} \S+", finish_log):
            fail(f"the finish step did not load the {corner} corner")

    try:
        violations = int(route["detailedroute__route__drc_errors"])
        setup = float(final["finish__timing__setup__ws"])
        hold = float(final["finish__timing__hold__ws"])
    except (KeyError, TypeError, ValueError) as e:
        fail(f"a figure is missing from the flow's metrics: {e}")
    markers = drc_rpt.count("violation type")
    if markers != violations:
        fail(f"5_route_drc.rpt lists {markers} violations but the metrics say {violations}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main(sys.argv)
