"""Reports of the logic's OpenROAD flow."""

import math
import re
from pathlib import Path

CORNER = re.compile(r"^corner\s+(\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
DRC_LINES = ("violation type:", "srcs:", "bbox =")


def corner_slack(text):
    """Corner name and worst setup and hold slack (ns) from one corner's timing report."""
    corners, slacks = [], {"max": [], "min": []}
    for line in text.splitlines():
        match = CORNER.match(line)
        if match:
            corners.append(match.group(1))
            continue
        match = WORST.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"unparsed slack: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"slack is not finite (nothing timed?): {line.strip()!r}")
            slacks[match.group(1)].append(value)
        elif line.strip().startswith("worst slack"):
            raise ValueError(f"unparsed slack: {line.strip()!r}")
    if len(corners) != 1:
        raise ValueError(f"expected one corner line, found {len(corners)}")
    for kind in ("max", "min"):
        if len(slacks[kind]) != 1:
            raise ValueError(f"expected one 'worst slack {kind}' line, found {len(slacks[kind])}")
    return corners[0], slacks["max"][0], slacks["min"][0]


def worst_slack(reports, corners=("slow", "fast")):
    """Worst setup and hold slack over the corners' timing reports, each corner exactly once."""
    setup, hold = {}, {}
    for text in reports:
        name, setup_slack, hold_slack = corner_slack(text)
        if name in setup:
            raise ValueError(f"corner {name} is reported twice")
        setup[name], hold[name] = setup_slack, hold_slack
    if sorted(setup) != sorted(corners):
        raise ValueError(f"expected corners {', '.join(corners)}, found {', '.join(sorted(setup))}")
    return min(setup.values()), min(hold.values())


def route_violations(drc_text, log_text):
    """Violations left by the detailed router: its DRC report and its last count must agree."""
    entries = 0
    for line in drc_text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not line.startswith(DRC_LINES):
            raise ValueError(f"unparsed line in the DRC report: {line!r}")
        if line.startswith("violation type:"):
            entries += 1

    counts = [match.group(1) for match in map(VIOLATIONS.search, log_text.splitlines()) if match]
    if not counts:
        raise ValueError("the router's log holds no violation count")
    if not counts[-1].isdigit():
        raise ValueError(f"unparsed violation count: {counts[-1]!r}")
    final = int(counts[-1])
    if final != entries:
        raise ValueError(f"the router counted {final} violations and its DRC report lists {entries}")
    return final


def read(path):
    """Text of a report that must exist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing report: {path}")
    return path.read_text()
