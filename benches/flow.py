#!/usr/bin/env python3
"""Sentank logic through the stock OpenROAD flow."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import flow  # noqa: E402

WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "sentank_cal" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "sentank_cal" / "base"
CORNERS = ("slow", "fast")


def main():
    # Run the flow and the timing at each corner
    print("flow: running flow/run.sh", flush=True)
    result = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"flow: flow/run.sh failed with exit code {result.returncode}")

    # Read the reports
    try:
        reports = [flow.read(WORK / "sta" / f"{corner}.rpt") for corner in CORNERS]
        for text in reports:
            corner, setup, hold = flow.corner_slack(text)
            print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        setup, hold = flow.worst_slack(reports, CORNERS)
        violations = flow.route_violations(flow.read(REPORTS / "5_route_drc.rpt"),
                                           flow.read(LOGS / "5_2_route.log"))
    except ValueError as error:
        raise SystemExit(f"flow: {error}") from None

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
