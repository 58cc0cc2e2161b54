"""Latch-up and wide-metal spacing rules."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Kit layers (libs.tech/klayout/tech/sg13g2.map), drawing purposes only
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
}

LU_B_DISTANCE = 20.0
GDS_HEADER = b"\x00\x06\x00\x02"
DISK_POINTS = 256


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    width: float
    run: float
    space: float


SPACINGS = (
    Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(Spacing(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)),
    *(Spacing(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)),
    Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


def log(text):
    print(f"rules: {text}", flush=True)


# Layout reading
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} needs one top cell, found {names}")
        cell = tops[0]

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.b layers
# N+ is Activ outside pSD and nSD.block, and the substrate is everything outside
# NWell and PWell.block, as in the kit deck's nact_fet and ptap. The deck also cuts
# a 1 nm ring along DigiSub, which the core does not use and which is left out here.
# A tie must carry a Cont, which the deck does not ask for.
def n_plus(layout, cell):
    doping = region(layout, cell, "pSD") + region(layout, cell, "nSD.block")
    return region(layout, cell, "Activ") - doping - wells(layout, cell)


def substrate_ties(layout, cell):
    p_plus = region(layout, cell, "Activ") & region(layout, cell, "pSD")
    return (p_plus - wells(layout, cell)).interacting(region(layout, cell, "Cont"))


def wells(layout, cell):
    return region(layout, cell, "NWell") + region(layout, cell, "PWell.block")


# LU.b distance
# The reach of the ties is their Minkowski sum with a 256-sided disk, which keeps
# the distance Euclidean to within 2 nm at 20 um. The kit deck grows the ties in
# 0.5 um octagonal steps and reaches up to 8% farther along the diagonals, which
# makes this check the stricter of the two.
def reach(ties, radius):
    if radius <= 0:
        return ties.dup()
    step = 2 * math.pi / DISK_POINTS
    disk = db.Polygon([db.Point(round(radius * math.cos(step * index)), round(radius * math.sin(step * index)))
                       for index in range(DISK_POINTS)])
    return ties.minkowski_sum(disk).merged()


def farthest(areas, ties, resolution):
    # bisect on the reach that covers every area
    low, high = 0, max(1, round(math.hypot((areas + ties).bbox().width(), (areas + ties).bbox().height())))
    while high - low > resolution:
        middle = (low + high) // 2
        if (areas - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, cell):
    areas = n_plus(layout, cell)
    ties = substrate_ties(layout, cell)
    log(f"LU.b: {areas.count()} N+ areas, {ties.count()} contacted substrate ties")
    figures = {}

    # count areas with any part beyond the limit
    covered = reach(ties, to_dbu(layout, LU_B_DISTANCE))
    figures["lu_b_violations"] = areas.not_inside(covered).count()

    # find the largest distance to a tie
    if areas.is_empty():
        figures["lu_b_worst_um"] = 0.0
    elif ties.is_empty():
        log("LU.b: no substrate tie, every N+ area fails and no distance is given")
    else:
        figures["lu_b_worst_um"] = round(farthest(areas, ties, 2) * layout.dbu, 3)
    return figures


# Wide lines
# A wide line is the part of the metal that survives shrinking and regrowing by
# half the width, and a line exactly as wide as the limit is not wide. The run is
# the length over which the two facing edges overlap, and it must exceed the limit.
# Wide-to-wide spaces are checked within the wide region, and the rest of the metal
# against it. A shielded check of the whole metal against its wide part would miss
# two wide lines facing each other, because each line's own edge hides the other.
# Only drawing purposes are read. The kit deck leaves TopMetal2 under IND out of
# TM2.bR and runs that rule only with its recommended rules, while this check
# takes every TopMetal2 line.
def spaces(metal, spacing, distance, layout):
    half = to_dbu(layout, spacing.width) // 2
    wide = metal.sized(-half).sized(half)
    rest = metal - wide
    run = to_dbu(layout, spacing.run) + 1
    projection = db.Metrics.Projection
    pairs = wide.space_check(distance, False, projection, None, run, None)
    pairs += rest.separation_check(wide, distance, False, projection, None, run, None)
    return pairs


def metal_spacing(layout, cell):
    figures = {"metal_spacing_violations": 0}
    worst = None
    for layer in dict.fromkeys(spacing.layer for spacing in SPACINGS):
        metal = region(layout, cell, layer)
        markers = db.Region()
        for spacing in (item for item in SPACINGS if item.layer == layer):
            required = to_dbu(layout, spacing.space)

            # mark spaces under the required value
            found = spaces(metal, spacing, required, layout)
            markers += found.polygons()
            log(f"{spacing.rule}: {layer} wider than {spacing.width} um, run over {spacing.run} um,"
                f" space {spacing.space} um: {found.count()} edge pairs below")

            # look up to twice as far for the worst ratio
            for pair in spaces(metal, spacing, 2 * required, layout).each():
                if worst is None or pair.distance() / required < worst[0] / worst[1]:
                    worst = (pair.distance(), required)

        # count one marker for each gap, whichever rule found it
        # Markers of two gaps around one corner of a line meet at a point, and
        # minimum coherence keeps them apart.
        figures["metal_spacing_violations"] += markers.merged(True, 0).count()

    if worst is None:
        log("no space beside a wide line below twice its required value")
    else:
        figures["metal_spacing_worst_um"] = round(worst[0] * layout.dbu, 3)
        figures["metal_spacing_required_um"] = round(worst[1] * layout.dbu, 3)
    return figures


# Current density
# The kit's technology LEF gives the average current that a wire may carry per
# um of width and a via cut in all. A net is the metal joined through Via1 to
# Via4 from its label. Wires of a net at most FEED_WIDTH wide each feed one
# device finger and share the net's current among them; every wider part, the
# trunk, must carry the whole current at its narrowest, and the cuts of each
# via layer must carry it together. Contacts to diffusion and poly are not
# followed, so a net ends at its devices.
DENSITY_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
CUT_MA = 0.4
FEED_WIDTH = 0.3
STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"))
TEXT_PURPOSE = 25


@dataclass(frozen=True)
class Branch:
    label: str
    layer: str
    current_ma: float


# The tail's path and its return at code 15 and ff_hot: 208 uA a DAC unit, so
# 25 units in the tail, each segment its own units, and 26 with the DAC's unit
# diode in the return, which leaves the core on its Metal5 VSS pin.
CORE_BRANCHES = (
    Branch("TAIL", "Metal2", 5.2),
    Branch("MB", "Metal4", 2.08),
    Branch("M3", "Metal4", 1.664),
    Branch("M2", "Metal4", 0.832),
    Branch("M1", "Metal4", 0.416),
    Branch("M0", "Metal4", 0.208),
    Branch("VSS", "Metal5", 5.408),
)


def label_point(layout, cell, branch):
    number = LAYERS[branch.layer][0]
    for index in layout.layer_indexes():
        if layout.get_info(index).layer != number:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == branch.label:
                return shape.text.trans.disp
    raise RuleError(f"no label {branch.label} on {branch.layer} in the top cell")


def net_of(layout, cell, branch):
    """Every polygon of the net under the branch's label, by layer."""
    layers = {name for level in STACK for name in level}
    shapes = {name: region(layout, cell, name) for name in layers}
    point = label_point(layout, cell, branch)
    net = {name: db.Region() for name in layers}
    net[branch.layer] = shapes[branch.layer].interacting(db.Region(db.Box(point, point).enlarged(1)))
    if net[branch.layer].is_empty():
        raise RuleError(f"label {branch.label} is not on {branch.layer}")

    # grow through the vias until nothing more joins
    count = -1
    while count != sum(region.count() for region in net.values()):
        count = sum(region.count() for region in net.values())
        for lower, via, upper in STACK:
            cuts = shapes[via].interacting(net[lower]).interacting(shapes[upper]) + \
                shapes[via].interacting(net[upper]).interacting(shapes[lower])
            net[via] = cuts.merged()
            net[lower] = shapes[lower].interacting(net[lower] + cuts)
            net[upper] = shapes[upper].interacting(net[upper] + cuts)
    return net


def narrowest(region, layout):
    pairs = region.width_check(to_dbu(layout, 1000), False, db.Metrics.Projection)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each()) * layout.dbu


def branch_ratios(layout, cell, branch):
    """Current over capacity of each part of one net, worst first."""
    net = net_of(layout, cell, branch)
    half = to_dbu(layout, FEED_WIDTH) // 2
    ratios = []
    for name, density in DENSITY_MA_PER_UM.items():
        metal = net[name]
        if metal.is_empty():
            continue
        trunk = metal.sized(-half).sized(half) & metal
        feeds = metal - trunk
        width = narrowest(trunk, layout) if not trunk.is_empty() else None
        if width is not None:
            ratios.append((branch.current_ma / (width * density), f"{name} trunk {width:.3f} um"))
        if not feeds.is_empty():
            count = feeds.count()
            width = narrowest(feeds, layout)
            ratios.append((branch.current_ma / count / (width * density),
                           f"{name} feeds, {count} at least {width:.3f} um"))
    for _, via, _ in STACK:
        cuts = net[via].count()
        if cuts:
            ratios.append((branch.current_ma / (cuts * CUT_MA), f"{via} {cuts} cuts"))
    return sorted(ratios, reverse=True)


def current_density(layout, cell, branches=CORE_BRANCHES):
    figures = {"current_density_violations": 0}
    worst = 0.0
    for branch in branches:
        ratios = branch_ratios(layout, cell, branch)
        if not ratios:
            raise RuleError(f"net {branch.label} has no metal to judge")
        ratio, where = ratios[0]
        log(f"current density: {branch.label} at {branch.current_ma} mA, worst {ratio:.2f} of the limit ({where})")
        if ratio > 1:
            figures["current_density_violations"] += 1
        worst = max(worst, ratio)
    figures["current_density_worst_ratio"] = round(worst, 3)
    return figures


def measure_current(path, cell_name=None, branches=CORE_BRANCHES):
    layout, cell = load(path, cell_name)
    return current_density(layout, cell, branches)


def labels(path, cell_name=None):
    """Text labels placed directly in the top cell, as a set of names."""
    layout, cell = load(path, cell_name)
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def subcircuit_ports(netlist_text, name):
    """Ports of one .subckt in a SPICE netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise RuleError(f"the netlist defines no subcircuit {name}")


def measure(path, cell_name=None):
    log(f"reading {path}")
    layout, cell = load(path, cell_name)
    log(f"top cell {cell.name}, database unit {layout.dbu} um")
    return {**latchup(layout, cell), **metal_spacing(layout, cell)}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentank.rules", description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
