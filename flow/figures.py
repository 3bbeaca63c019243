"""Figures of the routed sequencer from the report sessions and the router's log."""

import re
import sys
from pathlib import Path

# a figure that cannot be read is printed as this value, which fails its row, and the script exits 1
MISSING = -999.0


def read_figures(log):
    figures = {}
    if log.exists():
        for match in re.finditer(r"^figure (\w+) (\S+)$", log.read_text(), re.M):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def route_violations(work):
    """Violations in the detailed router's report, checked against the count in its log."""
    report = work / "reports/sky130hd/coupledpulser_seq/seq/5_route_drc.rpt"
    log = work / "logs/sky130hd/coupledpulser_seq/seq/5_2_route.log"
    if not report.exists() or not log.exists():
        return None
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        return None
    return max(listed, int(counts[-1]))


def main():
    work = Path(sys.argv[1])
    corners = {name: read_figures(work / f"report_{name}.log") for name in ("slow", "fast", "typical")}
    missing = False

    def pick(corner, name, scale=1.0):
        nonlocal missing
        value = corners[corner].get(name)
        if value is None:
            missing = True
            return MISSING
        return value * scale

    # worst over the two flow corners
    setup = min(pick("slow", "setup_slack_ns"), pick("fast", "setup_slack_ns"))
    hold = min(pick("slow", "hold_slack_ns"), pick("fast", "hold_slack_ns"))
    violations = route_violations(work)
    if violations is None:
        missing = True
        violations = 999999

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {pick(corner, 'setup_slack_ns'):.4f}")
        print(f"hold_slack_{corner}_ns = {pick(corner, 'hold_slack_ns'):.4f}")
    print(f"route_violations = {violations}")
    print(f"electrical_violations = {max(pick(c, 'electrical_violations') for c in ('slow', 'fast')):.0f}")
    print(f"seq_power_uw = {pick('typical', 'power_w', 1e6):.4f}")
    print(f"seq_power_slow_uw = {pick('slow', 'power_w', 1e6):.4f}")
    print(f"cells = {pick('slow', 'cells'):.0f}")
    print(f"cell_area_um2 = {pick('slow', 'cell_area_um2'):.2f}")
    print(f"die_area_um2 = {pick('slow', 'die_area_um2'):.1f}")
    if missing:
        print("a figure could not be read from the flow's reports", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
