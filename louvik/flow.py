"""Figures of the sequencer's flow run"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LOGS = Path("logs/ihp-sg13g2/wake_sequencer_core/base")
TREE_LOG = LOGS / "4_1_cts.log"
ROUTE_LOG = LOGS / "5_2_route.log"

# OpenSTA reports an unconstrained design as a slack of 1e30 s, so a slack
# this large means that no path was timed.
LARGEST_SLACK_NS = 1e6


def clock_nets(text):
    """Clock nets that the tree builder found, from its log."""
    counts = re.findall(r"(?m)^\[INFO CTS-0008\] TritonCTS found (\d+) clock nets\.\s*$", text)
    if len(counts) != 1:
        raise ValueError("the clock tree log gives no count of clock nets")
    return int(counts[0])


def route_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text)
    if not counts:
        raise ValueError("the detailed router's log gives no count of violations")
    return int(counts[-1])


def worst_slacks(text):
    """Setup and hold slack in ns from the report_worst_slack lines of one corner."""
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {check} (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"the timing log has {len(found)} lines of worst {check} slack, not one")
        try:
            slack = float(found[0])
        except ValueError:
            raise ValueError(f"worst {check} slack '{found[0]}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise ValueError(f"worst {check} slack {found[0]} shows no timed path")
        slacks.append(slack)
    return tuple(slacks)


def flow_figures(route_text, timing_texts):
    """Route violations, and the worst setup and hold slack over the corners."""
    if not timing_texts:
        raise ValueError("no corner was timed")
    slacks = [worst_slacks(text) for text in timing_texts]
    return {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(setup for setup, _ in slacks),
        "hold_slack_ns": min(hold for _, hold in slacks),
    }


def read_run(folder):
    folder = Path(folder)

    # Refuse a run whose registers were timed without a tree
    if clock_nets((folder / TREE_LOG).read_text()) < 1:
        raise ValueError("the flow built no clock tree")

    route_text = (folder / ROUTE_LOG).read_text()
    timing_texts = []
    for corner in CORNERS:
        text = (folder / f"timing_{corner}.log").read_text()
        setup, hold = worst_slacks(text)
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        timing_texts.append(text)
    return flow_figures(route_text, timing_texts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m louvik.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_run(argv[0])
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
