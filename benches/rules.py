#!/usr/bin/env python3
"""Sentank core LU.b, wide-metal spacing and current density."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import rules  # noqa: E402

LAYOUT = Path("build/layout/sentank_core.gds")
CELL = "sentank_core"


def main():
    # read the layout from the project root
    path = ROOT / LAYOUT
    if not path.is_file():
        raise SystemExit(f"rules: {LAYOUT} is missing (make layout writes it)")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise SystemExit("rules: SIGNOFF_NETLIST is not set or names no file")

    # check that every port of the extracted core is labelled in this GDS
    try:
        ports = rules.subcircuit_ports(Path(netlist).read_text(), CELL)
        labelled = rules.labels(path, CELL)
        missing = [port for port in ports if port not in labelled]
        if missing:
            raise rules.RuleError(f"ports not labelled in the top cell: {', '.join(missing)}")
        print(f"rules: {len(ports)} ports of the extracted {CELL} are labelled in {LAYOUT}")
        figures = rules.measure(path, CELL)
        figures.update(rules.measure_current(path, CELL))
    except rules.RuleError as error:
        raise SystemExit(f"rules: failed: {error}") from None
    rules.report(figures)


if __name__ == "__main__":
    main()
