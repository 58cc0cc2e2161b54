#!/usr/bin/env python3
"""Wide Metal2 lines facing each other, for the kit's DRC deck."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

METAL2 = (10, 0)
TOP = "wide_lines"

# name: (left width, right width, space, length, x offset); M2.e needs 0.24 um
# beside a line wider than 0.39 um over more than 1 um, M2.f 0.6 um beside one
# wider than 10 um over more than 10 um
PAIRS = {
    "e_both_wide": (2.0, 2.0, 0.22, 5.0, 0.0),
    "e_one_wide": (2.0, 0.2, 0.22, 5.0, 10.0),
    "f_both_wide": (12.0, 12.0, 0.5, 15.0, 20.0),
    "f_one_wide": (12.0, 0.2, 0.5, 15.0, 50.0),
}


def write(path):
    """Write every pair side by side in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    metal2 = layout.layer(*METAL2)
    for left, right, space, length, x in PAIRS.values():
        top.shapes(metal2).insert(db.DBox(x, 0, x + left, length))
        top.shapes(metal2).insert(db.DBox(x + left + space, 0, x + left + space + right, length))
    layout.write(str(path))
    print(f"kit_deck_case: wrote {path} with {len(PAIRS)} pairs")


def pair_at(x):
    for name, (left, right, space, _, offset) in PAIRS.items():
        if offset <= x <= offset + left + space + right:
            return name
    return "elsewhere"


def run_deck(path, folder):
    """Run the kit's deck on the case in deep and flat mode and print what each flagged."""
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    for mode in ("deep", "flat"):
        run_dir = Path(folder) / mode
        run_dir.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, str(deck), f"--path={path}", f"--run_dir={run_dir}", f"--topcell={TOP}",
                   "--table=metaln", "--mp=1", "--no_density", f"--run_mode={mode}"]
        print("kit_deck_case: " + " ".join(command))
        subprocess.run(command, capture_output=True, text=True)
        reports = sorted(run_dir.glob("*.lyrdb"))
        if not reports:
            raise SystemExit(f"kit_deck_case: the deck wrote no report in {run_dir}")
        flagged = {}
        for report in reports:
            for item in ElementTree.parse(report).getroot().iter("item"):
                rule = item.findtext("category").strip("'")
                values = item.findtext("values/value") or ""
                numbers = [float(word) for word in values.replace("(", " ").replace(")", " ").replace(";", " ")
                           .replace(",", " ").replace("/", " ").replace("|", " ").split()
                           if word.replace(".", "", 1).replace("-", "", 1).isdigit()]
                where = pair_at(numbers[0]) if numbers else "elsewhere"
                flagged.setdefault(rule, set()).add(where)
        for rule in sorted(flagged):
            print(f"kit_deck_case: {mode}: {rule} flagged on {', '.join(sorted(flagged[rule]))}")
        if not flagged:
            print(f"kit_deck_case: {mode}: nothing flagged")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cases/kit_deck_wide_lines.gds")
    parser.add_argument("--run", metavar="FOLDER", help="also run the kit's deck on the case in FOLDER")
    arguments = parser.parse_args()
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    write(path)
    if arguments.run:
        run_deck(path.resolve(), arguments.run)


if __name__ == "__main__":
    main()
