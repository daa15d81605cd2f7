"""Figures of the logic flow: the detailed router's violations and the worst routed slack of each
corner, setup and hold over both blocks, as flow/timing.tcl printed them from sta."""
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
# sta prints a slack of 1e30 when no path is constrained
UNCONSTRAINED_NS = 1e6


class FlowError(Exception):
    pass


def violations(text):
    """Violations listed in a detailed router's report: each entry opens with 'violation type:'
    and goes on with indented lines."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unexpected line in the router's report: {line!r}")
    return count


def slacks(text, corner):
    """Setup and hold slack of one sta session, which must be of the corner asked for."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(corner|setup_slack_ns|hold_slack_ns) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        found[name] = value
    if found.get("corner") != corner:
        raise FlowError(f"timing log is not of the {corner} corner: {found.get('corner')!r}")
    result = {}
    for name in SLACKS:
        if name not in found:
            raise FlowError(f"{name} missing from the {corner} timing log")
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} = {found[name]}: no constrained path")
        result[name] = value
    return result


def worst(blocks):
    """Figures over every block: {block: {"violations": n, "slow": text, "fast": text}}."""
    if not blocks:
        raise FlowError("no block")
    figures = {"route_violations": 0}
    for corner in CORNERS:
        per_block = {}
        for block, logs in blocks.items():
            per_block[block] = min(slacks(logs[corner], corner).values())
            figures[f"slack_{corner}_{block}_ns"] = per_block[block]
        figures[f"slack_{corner}_ns"] = min(per_block.values())
    for block, logs in blocks.items():
        figures["route_violations"] += violations(logs["violations"])
    return figures


def read_block(build, block):
    work = build / block
    files = {"violations": work / "reports" / "ihp-sg13g2" / block / "base" / "5_route_drc.rpt"}
    files.update({corner: work / f"timing_{corner}.log" for corner in CORNERS})
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")
    return {key: path.read_text() for key, path in files.items()}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: report.py BUILD_DIR BLOCK...")
    build = Path(argv[1])
    try:
        figures = worst({block: read_block(build, block) for block in argv[2:]})
    except FlowError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
