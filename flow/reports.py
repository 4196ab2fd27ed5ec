"""Figures of the routed controller"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DRC_METRIC = "detailedroute__route__drc_errors"
CELL_METRIC = "globalroute__design__instance__count__stdcell"


class ReportError(RuntimeError):
    """A report is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None


def route_violations(drc_report, metrics_file):
    """Violations left by detailed routing, from its DRC report checked against its metrics."""
    listed = len(re.findall(r"^violation type:", read_text(drc_report), re.MULTILINE))
    counted = read_metrics(metrics_file).get(DRC_METRIC)
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise ReportError(f"{metrics_file} has no count {DRC_METRIC}")
    if listed != counted:
        raise ReportError(f"{drc_report} lists {listed} violations, "
                          f"but {metrics_file} counts {counted}")
    return listed


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{text!r} is not a finite slack; is the design constrained?")
    return value


def timing_summary(path):
    """Return (corner, setup slack, hold slack) from one corner's summary, all in ns."""
    fields = {}
    for line in read_text(path).splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 or parts[0] in fields:
            raise ReportError(f"{path}: unexpected line {line!r}")
        fields[parts[0]] = parts[1]

    missing = {"corner", "setup_slack_ns", "hold_slack_ns"} - set(fields)
    if missing:
        raise ReportError(f"{path} lacks {', '.join(sorted(missing))}")
    return fields["corner"], number(fields["setup_slack_ns"]), number(fields["hold_slack_ns"])


def worst_slacks(summaries):
    """Worst setup and hold slack over the slow and fast corners, each corner given once."""
    corners = [corner for corner, _, _ in summaries]
    if sorted(corners) != sorted(CORNERS):
        raise ReportError(f"timing corners {corners}, expected {list(CORNERS)}")
    setup = min(setup for _, setup, _ in summaries)
    hold = min(hold for _, _, hold in summaries)
    return setup, hold


def cell_count(metrics_file):
    # informative only, so a missing count is reported and passed over
    try:
        return read_metrics(metrics_file).get(CELL_METRIC)
    except ReportError:
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed routing's DRC report")
    parser.add_argument("--route-metrics", required=True, help="detailed routing's metrics JSON")
    parser.add_argument("--cell-metrics", help="global routing's metrics JSON, for the cell count")
    parser.add_argument("timing", nargs="+", help="one timing summary for each corner")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.drc, args.route_metrics)
        summaries = [timing_summary(path) for path in args.timing]
        setup, hold = worst_slacks(summaries)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, corner_setup, corner_hold in summaries:
        print(f"flow: {corner} corner, setup slack {corner_setup:.4f} ns, "
              f"hold slack {corner_hold:.4f} ns")
    if args.cell_metrics:
        cells = cell_count(args.cell_metrics)
        print(f"flow: {cells if cells is not None else 'unknown number of'} standard cells routed")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
