#!/usr/bin/env python3
"""Sentank core LU.b and wide-metal spacing."""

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
    try:
        figures = rules.measure(path, CELL)
    except rules.RuleError as error:
        raise SystemExit(f"rules: failed: {error}") from None
    rules.report(figures)


if __name__ == "__main__":
    main()
