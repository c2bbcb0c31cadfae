# ---------------------------------------------------------------------------
# flow.py    Routing and timing figures of the sequencer flow
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_NAMES = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA gives 1e30 for a check with no constrained path.
SLACK_LIMIT_NS = 1e6

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(ValueError):
    pass


def drc_entries(text):
    """Violations listed in detailed routing's DRC report. Every line must belong to an entry."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif not line.strip():
            continue
        elif line[:1].isspace() and count:
            continue
        else:
            raise FlowError(f"DRC report line {number} is not part of a violation: {line!r}")
    return count


def route_log(text):
    """Violations after the last detailed-routing iteration, and nets breaking the antenna rule after routing."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("the route log gives no violation count (DRT-0199)")
    antennas = ANTENNA_NETS.findall(text)
    if not antennas:
        raise FlowError("the route log gives no antenna check (ANT-0002)")
    return int(counts[-1]), int(antennas[-1])


def slacks(text):
    """Worst setup and hold slack printed by flow/sta.tcl, in ns."""
    found = {}
    for line in text.splitlines():
        matched = SLACK_LINE.match(line.strip())
        if not matched or matched.group(1) not in SLACK_NAMES:
            continue
        name, value = matched.groups()
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} = {value} means no constrained path")
        found[name] = slack
    missing = [name for name in SLACK_NAMES if name not in found]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} in the timing log")
    return found


def figures(drc_report, route_text, timing):
    """The bench's three figures from the report texts; timing maps each corner to its STA log."""
    listed = drc_entries(drc_report)
    routed, antennas = route_log(route_text)
    if listed != routed:
        raise FlowError(f"the DRC report lists {listed} violations and the route log counts {routed}")
    if not timing:
        raise FlowError("no timing corner was given")
    corners = {corner: slacks(text) for corner, text in timing.items()}
    return {
        "route_violations": routed + antennas,
        "setup_slack_ns": min(slack["setup_slack_ns"] for slack in corners.values()),
        "hold_slack_ns": min(slack["hold_slack_ns"] for slack in corners.values()),
    }, corners


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cutwake.flow")
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=LOG")
    arguments = parser.parse_args(argv)
    try:
        timing = {}
        for item in arguments.sta:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise FlowError(f"--sta takes CORNER=LOG, not {item!r}")
            timing[corner] = _read(path)
        result, corners = figures(_read(arguments.drc_report), _read(arguments.route_log), timing)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, slack in corners.items():
        print(f"{corner}: setup {slack['setup_slack_ns']:.3f} ns, hold {slack['hold_slack_ns']:.3f} ns",
              file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
