#!/usr/bin/env python3
"""GDS cases for the rule script."""

import argparse
import random
from pathlib import Path

import klayout.db as db

# SG13G2 layer numbers, kept apart from sentank/rules.py so that a wrong number
# there can't hide in both places.
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
VIA2 = (29, 0)
METAL2_TEXT = (10, 25)

# Wide width, neighbour width, required space, step across it, length
FAMILIES = {
    "Metal1": (0.4, 0.2, 0.22, 0.01, 5.0),
    "Metal2": (0.5, 0.2, 0.24, 0.01, 5.0),
    "Metal3": (0.5, 0.2, 0.24, 0.01, 5.0),
    "Metal4": (0.5, 0.2, 0.24, 0.01, 5.0),
    "Metal5": (0.5, 0.2, 0.24, 0.01, 5.0),
    "TopMetal2": (6.0, 2.0, 5.0, 0.1, 60.0),
}
SIDES = {"Metal1": "right", "Metal3": "above", "Metal4": "below", "Metal5": "right", "TopMetal2": "above"}


# Shapes
def tie(x, y, contact=True):
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.3, y - 0.3, x + 1.3, y + 1.3)]
    if contact:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def beside(layer, wide, narrow, space, length, side="right", run=None):
    """A wide line and a narrow neighbour on the given side of it."""
    run = length if run is None else run
    start = (length - run) / 2
    boxes = [(0, 0, wide, length), (wide + space, start, wide + space + narrow, start + run)]
    if side == "left":
        boxes = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in boxes]
    elif side == "above":
        boxes = [(y1, x1, y2, x2) for x1, y1, x2, y2 in boxes]
    elif side == "below":
        boxes = [(y1, -x2, y2, -x1) for x1, y1, x2, y2 in boxes]
    return [(METALS[layer], *box) for box in boxes]


# LU.b cases
def latchup_cases():
    return {
        "lu_tie_19": tie(-1, 0) + n_plus(17, 0, 19, 1),
        "lu_tie_21": tie(-1, 0) + n_plus(19, 0, 21, 1),
        "lu_diagonal": tie(-1, -1) + n_plus(14, 14, 15, 15),
        "lu_two_areas": tie(-1, 0) + n_plus(9, 0, 10, 1) + n_plus(29, 0, 30, 1),
        "lu_strip_two_ties": tie(-2, 0) + tie(37, 0) + n_plus(0, 0, 36, 1),
        "lu_strip_one_tie": tie(-2, 0) + n_plus(0, 0, 30, 1),
        "lu_tie_in_nwell": tie(-1, 0) + [(NWELL, -3, -2, 2, 3)] + n_plus(4, 0, 5, 1),
        "lu_tie_uncontacted": tie(-1, 0, contact=False) + n_plus(4, 0, 5, 1),
        "lu_nwell_nplus": tie(-1, 0) + n_plus(9, 0, 10, 1) + n_plus(40, 0, 41, 1) + [(NWELL, 38, -2, 43, 3)],
        "lu_pplus_far": tie(-1, 0) + n_plus(9, 0, 10, 1) + [(ACTIV, 40, 0, 41, 1), (PSD, 39.7, -0.3, 41.3, 1.3)],
    }


# Wide-metal cases
def spacing_cases():
    cases = {}
    for layer, (wide, narrow, space, step, length) in FAMILIES.items():
        sides = ("right", "left", "above", "below") if layer == "Metal2" else (SIDES[layer],)
        for side in sides:
            suffix = f"_{side}" if layer == "Metal2" else ""
            cases[f"{layer.lower()}_inside{suffix}"] = beside(layer, wide, narrow, space - step, length, side)
            cases[f"{layer.lower()}_outside{suffix}"] = beside(layer, wide, narrow, space + step, length, side)

    # thresholds of width and run
    cases["metal1_width_below"] = beside("Metal1", 0.29, 0.2, 0.2, 5)
    cases["metal2_width_at"] = beside("Metal2", 0.39, 0.2, 0.22, 5)
    cases["metal2_run_below"] = beside("Metal2", 0.5, 0.2, 0.22, 5, run=0.95)
    cases["metal2_run_above"] = beside("Metal2", 0.5, 0.2, 0.22, 5, run=1.05)
    cases["topmetal2_width_below"] = beside("TopMetal2", 4.9, 2, 4.5, 60)
    cases["topmetal2_run_below"] = beside("TopMetal2", 6, 2, 4.5, 60, run=49)
    cases["topmetal1_not_checked"] = beside("TopMetal1", 6, 2, 4.5, 60)

    # the 0.6 um rule
    cases["metal1_wide10_inside"] = beside("Metal1", 10.2, 0.2, 0.55, 10.2)
    cases["metal1_wide10_outside"] = beside("Metal1", 10.2, 0.2, 0.65, 10.2)
    cases["metal3_wide10_at"] = beside("Metal3", 10, 0.2, 0.55, 10)
    cases["metal4_wide10_inside"] = beside("Metal4", 10.2, 0.2, 0.55, 10.2, "left")
    cases["metal1_wide10_both_rules"] = beside("Metal1", 10.2, 0.2, 0.2, 10.2)

    # gaps between several lines
    cases["metal2_both_wide"] = beside("Metal2", 0.5, 0.5, 0.23, 5)
    cases["metal2_two_gaps"] = beside("Metal2", 0.5, 0.2, 0.23, 5) + beside("Metal2", 0.5, 0.2, 0.23, 5, "left")
    cases["metal2_corner_gaps"] = beside("Metal2", 5, 0.2, 0.23, 5) + beside("Metal2", 5, 0.2, 0.23, 5, "above")

    # a wide pad on a narrow line, flush with the side facing the neighbour
    metal2 = METALS["Metal2"]
    for name, pad in (("metal2_pad_short", 0.8), ("metal2_pad_long", 1.2)):
        cases[name] = [(metal2, 0, 0, 0.2, 10), (metal2, -0.4, 4, 0.2, 4 + pad), (metal2, 0.42, 0, 0.62, 10)]
    return cases


# Current-density cases, each a TAIL net on Metal2 carrying 5.2 mA
def label(text, x, y):
    return [(METAL2_TEXT, text, x, y)]


def via_column(x, y, count):
    return [(VIA2, x, y + 0.5 * index, x + 0.19, y + 0.5 * index + 0.19) for index in range(count)]


def current_cases():
    metal2, metal3 = METALS["Metal2"], METALS["Metal3"]
    cases = {
        "current_narrow": [(metal2, 0, 0, 20, 2.5)] + label("TAIL", 1, 1),
        "current_wide": [(metal2, 0, 0, 20, 2.7)] + label("TAIL", 1, 1),
        "current_unlabelled": [(metal2, 0, 0, 20, 2.7)],
        "current_label_off_metal": [(metal2, 0, 0, 20, 2.7)] + label("TAIL", 30, 1),
    }

    # a wide trunk with 20 fingers' feeds of 0.26 um, 0.26 mA each, under 0.52 mA
    feeds = [(metal2, 0.5 + index, 2.7, 0.76 + index, 5) for index in range(20)]
    cases["current_feeds"] = [(metal2, 0, 0, 21, 2.7)] + feeds + label("TAIL", 1, 1)

    # a wide Metal2 piece that reaches a wide Metal3 one through 12 cuts (4.8 mA) or 14 (5.6 mA)
    for name, count in (("current_few_cuts", 12), ("current_enough_cuts", 14)):
        cuts = via_column(19.3, 0.2, 4) + via_column(19.8, 0.2, 4) + via_column(20.3, 0.2, 4)
        cuts += via_column(20.8, 0.2, count - 12)
        cases[name] = [(metal2, 0, 0, 21.2, 2.7), (metal3, 19, 0, 40, 2.7)] + cuts + label("TAIL", 1, 1)
    return cases


# Writing
def write(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), *rest in shapes:
        index = layout.layer(layer, datatype)
        if isinstance(rest[0], str):
            text, x, y = rest
            cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        else:
            cell.shapes(index).insert(db.DBox(*rest))
    layout.write(str(path))


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in {**latchup_cases(), **spacing_cases(), **current_cases()}.items():
        write(folder / f"{name}.gds", name, shapes)
        print(f"rule_cases: {name}.gds", flush=True)

    # files that must fail
    (folder / "garbled.gds").write_bytes(random.Random(1).randbytes(4096))
    whole = (folder / "metal1_inside.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    write(folder / "empty.gds", "empty", [])
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(folder / "two_tops.gds"))
    print("rule_cases: garbled.gds, truncated.gds, empty.gds, two_tops.gds", flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="write the rule script's GDS cases")
    parser.add_argument("folder")
    write_all(parser.parse_args().folder)
