# Sentank detector layout

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "layout")]
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1,  # noqa: E402
                 VIA1, VIA2, VIA3, VIA4, Devices, centre, draw_mos, land, make_ties, new_cell, write)

OUTPUT = os.path.join(ROOT, "build", "layout", "sentank_detector.gds")

# cell outline: the tie ring's outer edge
EDGE = 26.0
BOTTOM = -77.2

# capacitors, with the kit's 0.6 um of Metal5 round each MIM (MIM.c)
COUPLING_SIDE = 14.1
HOLD_SIDE = 18.2
PLATE = 0.6
COUPLING_PITCH = 16.5
COUPLING_TOP = -2.2
HOLD_TOP = -37.6
HOLD_CENTRE = 10.3

# gate bias resistors, under the coupling capacitors with the gate head up
BIAS_X = {"rbp": -10.5, "rbr": -7.3, "rbn": 10.5}
BIAS_TOP = -3.0
BIAS_LENGTH = 20.0

# follower row (activ bottom) and bleed mirror row
FOLLOWER_Y = -26.2
MIRROR_Y = -32.7
ROW_GAP = 0.6

# Metal3 lines: (bottom, top)
LINES = {
    "GR": (-18.3, -17.9),
    "GP": (-19.2, -18.8),
    "GN": (-20.1, -19.7),
    "TAPH": (-23.5, -23.1),
    "TAPL": (-24.5, -24.1),
    "VDET": (-28.0, -27.6),
    "VTH": (-28.9, -28.5),
    "IBIAS": (-29.8, -29.4),
}
TIE_ROW = (-34.5, -33.5)

# Metal4 risers at the sides of the hold capacitors, from the ladder to the bias heads
RISER_X = {"TAPL": 22.9, "TAPH": -24.1}
VDD_X = 6.07
DETECT_X = 8.0

# Ladder of 45 units of 3.98 um: each column is three units in series, in
# rows A to C. Column 10 holds the bottom resistor's first two units (A and B)
# over the middle resistor's last (C), joined at TAPL. Every other column is
# a triple unit of one resistor. The top resistor is the centre column, and
# the middle and bottom columns are chosen so that their centroids fall on it
# too. Vertically the mixed column leaves the middle resistor's centroid
# 0.42 um below the array's and the bottom's 0.19 um above.
UNIT_LENGTH = 3.98
UNIT_PITCH = 1.36
LADDER_ROWS = ("a", "b", "c")
LADDER_COLUMNS = "323333212303233"
MIXED_COLUMN = 10
LADDER_TOP_PAD = -58.85
ROW_SPLIT = 0.8
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3

# Rows A and B keep 0.2 um between their poly heads (Gat.b), and the Metal1
# pads of the joint are drawn as one. TAPL runs between rows B and C.
HEAD_GAP = 0.2

# chains in series order, each from its first head's side; in the mixed
# column C is the middle resistor's unit and AB the bottom resistor's pair
CHAINS = {
    "top": ("top", [7]),
    "middle": ("bottom", [1, 6, 8, 12, "C"]),
    "bottom": ("mid", ["AB", 13, 14, 11, 9, 5, 4, 3, 2, 0]),
}
MIXED_SIDES = {"C": {"bottom": "mid", "mid": "bottom"}, "AB": {"mid": "top", "top": "mid"}}
MIXED_ROWS = {"a": "3", "b": "3", "c": "2"}

# channel track of each jumper, nearest the array first
TRACKS = {
    "top": {"VREF": 0, (11, 14): 0, (0, 2): 1, (3, 4): 1, (5, 9): 1, (10, 13): 1, (1, 6): 2, (8, 12): 2},
    "bottom": {"TAPH": 0, (10, 12): 0, (2, 3): 1, (4, 5): 1, (6, 8): 1, (9, 11): 1, (13, 14): 1},
}


def plate_box(x_centre, top, side):
    return (x_centre - side / 2 - PLATE, top - side - PLATE, x_centre + side / 2 + PLATE, top + PLATE)


def via_stack(canvas, bottom, top, x, y, half=0.25):
    canvas.stack(bottom, top, x - half, y - half, x + half, y + half)


# capacitors

def draw_capacitors(canvas, devices):
    print("drawing the coupling and hold capacitors")
    coupling = devices.cells["coupling_cap"]
    hold = devices.cells["hold_cap"]
    bottom = COUPLING_TOP - COUPLING_SIDE

    # coupling row, OUTP and OUTN mirrored about the axis, the replica in the middle
    for x in (-COUPLING_PITCH, 0.0):
        canvas.place(coupling, x - COUPLING_SIDE / 2, bottom)
    canvas.place(coupling, COUPLING_PITCH + COUPLING_SIDE / 2, bottom, mirror_x=True)

    # top plates up to the top edge, where the ports are
    for net, x in (("OUTP", -COUPLING_PITCH), ("VDD", 0.0), ("OUTN", COUPLING_PITCH)):
        canvas.rect(TOPMETAL1, x - 2.0, COUPLING_TOP - 1.0, x + 2.0, 0.0)
        canvas.label(TOPMETAL1, net, x, -0.5)

    # hold capacitors side by side, VDET left and VTH right
    hold_bottom = HOLD_TOP - HOLD_SIDE
    canvas.place(hold, -HOLD_CENTRE - HOLD_SIDE / 2, hold_bottom)
    canvas.place(hold, HOLD_CENTRE + HOLD_SIDE / 2, hold_bottom, mirror_x=True)
    for net, side in (("VDET", -1), ("VTH", 1)):
        canvas.label(TOPMETAL1, net, side * HOLD_CENTRE, HOLD_TOP - HOLD_SIDE / 2)

    # hold bottom plates up to the tie row
    hold_plate_top = HOLD_TOP + PLATE
    for side in (-1, 1):
        x0, x1 = sorted((side * 14.4, side * 15.6))
        canvas.rect(METAL5, x0, hold_plate_top - 0.1, x1, TIE_ROW[1] - 0.1)
        canvas.stack(METAL1, METAL5, x0, TIE_ROW[0] + 0.1, x1, TIE_ROW[1] - 0.1)

    # hold top plates up to Metal5 islands, then Metal4 down from the source lines
    for net, side in (("VDET", -1), ("VTH", 1)):
        x0, x1 = sorted((side * (DETECT_X - 0.85), side * (DETECT_X + 0.85)))
        island = (x0, hold_plate_top + 0.6, x1, hold_plate_top + 2.3)
        canvas.rect(METAL5, *island)
        canvas.vias(TOPVIA1, *island)
        canvas.rect(TOPMETAL1, x0, island[1] - 1.0 - PLATE, x1, island[3])
        canvas.rect(METAL4, *island)
        canvas.vias(VIA4, *island)
        x = side * DETECT_X
        line = LINES[net]
        canvas.rect(METAL4, x - 0.33, island[1], x + 0.33, line[1])
        canvas.rect(METAL3, x - 0.33, line[0], x + 0.33, line[1])
        canvas.vias(VIA3, x - 0.33, line[0], x + 0.33, line[1])

    # supply tabs from the replica's top plate to the follower drains
    coupling_plate_bottom = bottom - PLATE
    for side in (-1, 1):
        x0, x1 = sorted((side * (VDD_X - 0.85), side * (VDD_X + 0.85)))
        island = (x0, coupling_plate_bottom - 2.0, x1, coupling_plate_bottom - 0.6)
        canvas.rect(METAL5, *island)
        canvas.vias(TOPVIA1, *island)
        canvas.rect(TOPMETAL1, x0, island[1], x1, bottom + 1.0)
        canvas.rect(METAL4, *island)
        canvas.vias(VIA4, *island)
        canvas.rect(METAL4, side * VDD_X - 0.33, FOLLOWER_Y - 0.91, side * VDD_X + 0.33, island[3])

    # gate drops: Metal4 from under each bottom plate to the gate line
    for net, x in (("GP", -9.5), ("GR", -3.5), ("GN", 9.5)):
        under = (x - 0.3, bottom - 0.5, x + 0.3, bottom + 0.5)
        canvas.rect(METAL4, under[0], LINES[net][0], under[2], under[3])
        canvas.vias(VIA4, *under)
        canvas.rect(METAL3, under[0], LINES[net][0], under[2], LINES[net][1])
        canvas.vias(VIA3, under[0], LINES[net][0], under[2], LINES[net][1])


# gate bias resistors

def draw_bias(canvas, devices):
    print("drawing the gate bias resistors")
    resistor = devices.cells["bias_res"]
    low = BIAS_TOP - BIAS_LENGTH
    for name, x in BIAS_X.items():
        canvas.place(resistor, x - 0.25, low)

        # gate head: a stack up to the capacitor's bottom plate
        top_pad = BIAS_TOP + 0.15
        canvas.stack(METAL1, METAL5, x - 0.23, top_pad, x + 0.23, top_pad + 0.5)

        # tap head: Via1 to a Metal2 stub, down to the tap line
        tap = "TAPH" if name == "rbr" else "TAPL"
        line = LINES[tap]
        pad = (x - 0.23, low - 0.41, x + 0.23, low - 0.15)
        canvas.rect(METAL1, pad[0], pad[1] - 0.1, pad[2], pad[3])
        canvas.vias(VIA1, pad[0], pad[1] - 0.1, pad[2], pad[3], side_margin=0.01)
        canvas.rect(METAL2, x - 0.23, line[0], x + 0.23, pad[3])
        canvas.vias(VIA2, x - 0.23, line[0], x + 0.23, line[1], side_margin=0.02)

    # tap lines out to the risers at the sides
    for tap, side in (("TAPH", -1), ("TAPL", -1), ("TAPL", 1)):
        line = LINES[tap]
        riser = side * abs(RISER_X[tap])
        inner = BIAS_X["rbr"] if tap == "TAPH" else side * abs(BIAS_X["rbp"])
        canvas.rect(METAL3, min(riser - 0.33, inner - 0.23), line[0], max(riser + 0.33, inner + 0.23), line[1])
        canvas.vias(VIA3, riser - 0.33, line[0], riser + 0.33, line[1])


# followers and bleed mirror

def draw_followers(canvas, devices):
    print("drawing the follower row")
    info = devices.info["follower"]
    strips, gates, height = info["strips"], info["gates"], info["height"]
    left = -info["width"] / 2
    top = FOLLOWER_Y + height
    canvas.place(devices.cells["follower"], left, FOLLOWER_Y)

    # drains down to a Metal1 bar, out on Metal2 to the supply risers
    bar = (FOLLOWER_Y - 0.91, FOLLOWER_Y - 0.31)
    for index in range(0, len(strips), 2):
        a, b = strips[index]
        canvas.rect(METAL1, left + a, bar[0], left + b, FOLLOWER_Y + 0.05)
    canvas.rect(METAL1, left + strips[0][0] - 0.1, bar[0], left + strips[-1][1] + 0.1, bar[1])
    for side in (-1, 1):
        end = left + centre(strips[0 if side < 0 else -1])
        canvas.rect(VIA1, end - 0.095, sum(bar) / 2 - 0.095, end + 0.095, sum(bar) / 2 + 0.095)
        x0, x1 = sorted((end - side * 0.2, side * (VDD_X + 0.33)))
        canvas.rect(METAL2, x0, bar[0], x1, bar[1])
        riser = (side * VDD_X - 0.33, bar[0], side * VDD_X + 0.33, bar[1])
        canvas.rect(METAL3, *riser)
        canvas.vias(VIA2, *riser)
        canvas.vias(VIA3, *riser)

    # sources: VDET on strips 1 and 5, VTH on strip 3
    for index, net in ((1, "VDET"), (3, "VTH"), (5, "VDET")):
        middle = left + centre(strips[index])
        line = LINES[net]
        canvas.rect(METAL1, middle - 0.13, FOLLOWER_Y, middle + 0.13, top)
        canvas.vias(VIA1, middle - 0.13, FOLLOWER_Y + 0.05, middle + 0.13, top - 0.05, side_margin=0.03)
        canvas.rect(METAL2, middle - 0.13, line[0], middle + 0.13, top)
        land(canvas, middle, (METAL3,) + line)

    # gates one by one, interleaved P N R R N P so that all three share a centroid
    for (a, b), net in zip(gates, ["GP", "GN", "GR", "GR", "GN", "GP"]):
        middle = left + (a + b) / 2
        line = LINES[net]
        canvas.rect(GATPOLY, left + a, top, left + b, top + 0.55)
        canvas.rect(CONT, middle - 0.08, top + 0.27, middle + 0.08, top + 0.43)
        canvas.rect(METAL1, middle - 0.16, top + 0.2, middle + 0.16, top + 0.5)
        canvas.rect(VIA1, middle - 0.095, top + 0.255, middle + 0.095, top + 0.445)
        canvas.rect(METAL2, middle - 0.13, top + 0.2, middle + 0.13, line[1])
        land(canvas, middle, (METAL3,) + line)

    # dummies at the row ends, tied to the tie row below
    dummy = devices.info["follower_dummy"]
    for side in (-1, 1):
        x = side * (info["width"] / 2 + ROW_GAP) - (dummy["width"] if side < 0 else 0)
        draw_mos(canvas, devices, "follower_dummy", x, FOLLOWER_Y, dummy=True)
        outer = side * 7.35
        x0, x1 = sorted((outer, x + (dummy["strips"][-1][1] if side < 0 else dummy["strips"][0][0])))
        canvas.rect(METAL1, x0, bar[0], x1, bar[1])
        canvas.rect(METAL1, outer, TIE_ROW[1] - 0.1, outer - side * 0.3, bar[1])

    # gate lines
    reach = {"GP": (-9.8, left + gates[5][1] - 0.1), "GR": (-3.8, left + gates[3][1] - 0.1),
             "GN": (left + gates[1][0] + 0.1, 9.8)}
    for net, (x0, x1) in reach.items():
        canvas.rect(METAL3, x0, LINES[net][0], x1, LINES[net][1])

    # source lines out to the hold capacitor risers
    vdet_end = left + centre(strips[5]) + 0.13
    vth_start = left + centre(strips[3]) - 0.13
    canvas.rect(METAL3, -DETECT_X - 0.33, LINES["VDET"][0], vdet_end, LINES["VDET"][1])
    canvas.rect(METAL3, vth_start, LINES["VTH"][0], DETECT_X + 0.33, LINES["VTH"][1])


def draw_mirror(canvas, devices):
    print("drawing the bleed mirror")
    info = devices.info["bleed"]
    strips, height = info["strips"], info["height"]
    left = -info["width"] / 2
    ibias = LINES["IBIAS"]

    # bleed for VDET, diode, bleed for VTH; the diode's drain and gate meet on one stub
    draw_mos(canvas, devices, "bleed", left, MIRROR_Y, bar=(0, 2, 4, 6), stubs=(1, 3, 5),
             stub_end=ibias[1] - MIRROR_Y, gate_strip=3, gate_end=ibias[1] - MIRROR_Y)
    land(canvas, left + centre(strips[3]), (METAL3,) + ibias)
    for index, net in ((1, "VDET"), (5, "VTH")):
        middle = left + centre(strips[index])
        line = LINES[net]
        canvas.rect(METAL2, middle - 0.13, ibias[1] - 0.1, middle + 0.13, line[1])
        land(canvas, middle, (METAL3,) + line)

    # dummies, then one source bar down into the tie row
    dummy = devices.info["bleed_dummy"]
    for side in (-1, 1):
        x = side * (info["width"] / 2 + ROW_GAP) - (dummy["width"] if side < 0 else 0)
        draw_mos(canvas, devices, "bleed_dummy", x, MIRROR_Y, dummy=True)
    half = info["width"] / 2 + ROW_GAP + dummy["width"]
    canvas.rect(METAL1, -half + 0.07, TIE_ROW[1] - 0.1, half - 0.07, MIRROR_Y - 0.31)

    # bias line out to the left edge
    canvas.rect(METAL3, -EDGE + 0.5, ibias[0], left + centre(strips[3]) + 0.13, ibias[1])
    canvas.label(METAL3, "IBIAS", -EDGE + 0.8, sum(ibias) / 2)


# threshold ladder

def ladder_geometry():
    """Column centres and the vertical positions of rows, pads and tracks."""
    columns = len(LADDER_COLUMNS)
    x = [(index - (columns - 1) / 2) * UNIT_PITCH for index in range(columns)]
    g = {"x": x}
    g["a"] = LADDER_TOP_PAD - 0.41 - UNIT_LENGTH
    g["b"] = g["a"] - UNIT_LENGTH - 0.86 - HEAD_GAP
    g["c"] = g["b"] - UNIT_LENGTH - 0.82 - ROW_SPLIT
    g["joints"] = [(g[lower] + UNIT_LENGTH + 0.15, g[upper] - 0.15)
                   for upper, lower in zip(LADDER_ROWS, LADDER_ROWS[1:])]
    g["pads"] = {
        "top": (g["a"] + UNIT_LENGTH + 0.15, g["a"] + UNIT_LENGTH + 0.41),
        "bottom": (g["c"] - 0.41, g["c"] - 0.15),
    }
    g["middle_track"] = (g["b"] - 0.41 - ROW_SPLIT / 2 - TRACK_WIDTH / 2,
                         g["b"] - 0.41 - ROW_SPLIT / 2 + TRACK_WIDTH / 2)

    def track(side, number):
        if side == "top":
            low = g["pads"]["top"][1] + 0.35 + TRACK_PITCH * number
            return (low, low + TRACK_WIDTH)
        high = g["pads"]["bottom"][0] - 0.35 - TRACK_PITCH * number
        return (high - TRACK_WIDTH, high)

    g["track"] = track
    return g


def ladder_connections():
    """Jumpers between the units of each chain, and the heads at its ends."""
    digits = {"top": "1", "middle": "2", "bottom": "3"}
    placed = sorted(element for _, elements in CHAINS.values() for element in elements if isinstance(element, int))
    if placed != [index for index in range(len(LADDER_COLUMNS)) if index != MIXED_COLUMN]:
        raise SystemExit("the ladder chains do not cover every column once")
    for chain, (_, elements) in CHAINS.items():
        for element in elements:
            if isinstance(element, int) and LADDER_COLUMNS[element] != digits[chain]:
                raise SystemExit(f"column {element} is not in the {chain} resistor")
    jumpers, ends = [], {}
    for chain, (side, elements) in CHAINS.items():
        heads = []
        for element in elements:
            pair = MIXED_SIDES.get(element, {"top": "bottom", "bottom": "top"})
            column = MIXED_COLUMN if isinstance(element, str) else element
            if side not in pair:
                raise SystemExit(f"chain {chain} reaches {element} from its {side} side")
            heads.append(((column, side), (column, pair[side])))
            side = pair[side]
        for (_, exit_head), (entry_head, _) in zip(heads, heads[1:]):
            (first, side), (second, _) = exit_head, entry_head
            span = tuple(sorted((first, second)))
            if span not in TRACKS[side]:
                raise SystemExit(f"the {side} jumper {span[0]}-{span[1]} has no track")
            jumpers.append((side, TRACKS[side][span], span))
        ends[chain] = (heads[0][0], heads[-1][1])
    return jumpers, ends


def draw_ladder(canvas, devices):
    print("drawing the threshold ladder")
    g = ladder_geometry()
    unit = devices.cells["ladder_unit"]
    x = g["x"]
    units = {"1": [], "2": [], "3": []}
    for index, kind in enumerate(LADDER_COLUMNS):
        for row in LADDER_ROWS:
            canvas.place(unit, x[index] - 0.5, g[row])
            owner = MIXED_ROWS[row] if index == MIXED_COLUMN else kind
            units[owner].append((x[index], g[row] + UNIT_LENGTH / 2))

        # joints between the rows; the second is TAPL in the mixed column
        for low, high in g["joints"]:
            canvas.rect(METAL1, x[index] - 0.15, low, x[index] + 0.15, high)

    # report the counts and each centroid's offset from the centroid of all units
    everything = [point for points in units.values() for point in points]
    centre_x = sum(point[0] for point in everything) / len(everything)
    centre_y = sum(point[1] for point in everything) / len(everything)
    for name, kind in (("top", "1"), ("middle", "2"), ("bottom", "3")):
        points = units[kind]
        offset_x = round(sum(point[0] for point in points) / len(points) - centre_x, 3) + 0.0
        offset_y = round(sum(point[1] for point in points) / len(points) - centre_y, 3) + 0.0
        print(f"  {name} resistor: {len(points)} units, centroid offset {offset_x:+.3f} um, {offset_y:+.3f} um")

    def riser(column, side, span):
        middle = x[column]
        pad = g["pads"][side]
        low, high = min(pad[0], span[0]), max(pad[1], span[1])
        canvas.rect(METAL1, middle - 0.15, low, middle + 0.15, high)
        canvas.rect(VIA1, middle - 0.095, sum(span) / 2 - 0.095, middle + 0.095, sum(span) / 2 + 0.095)

    # jumpers, checked for overlaps on each track and with the VREF and TAPH runs
    jumpers, ends = ladder_connections()
    (vref_column, _), (taph_column, _) = ends["top"]
    (middle_column, _), _ = ends["middle"]
    used = {("top", TRACKS["top"]["VREF"]): [(-1, vref_column)],
            ("bottom", TRACKS["bottom"]["TAPH"]): [(-1, max(taph_column, middle_column))]}
    for side, number, (first, second) in jumpers:
        span = g["track"](side, number)
        for other in used.get((side, number), []):
            if not (second < other[0] or first > other[1]):
                raise SystemExit(f"ladder jumpers {first}-{second} and {other} share {side} track {number}")
        used.setdefault((side, number), []).append((first, second))
        riser(first, side, span)
        riser(second, side, span)
        canvas.rect(METAL2, x[first] - 0.15, span[0], x[second] + 0.15, span[1])

    # VREF and TAPH to the left edge, TAPL across to both risers, the bottom end to the ring
    vref_head, taph_head = ends["top"]
    _, tapl_low = ends["middle"]
    _, ground = ends["bottom"]
    for net, (column, side) in (("VREF", vref_head), ("TAPH", taph_head), ("TAPH", ends["middle"][0])):
        span = g["track"](side, TRACKS[side][net])
        riser(column, side, span)
        reach = -EDGE + 0.5 if net == "VREF" else RISER_X["TAPH"] - 0.33
        canvas.rect(METAL2, reach, span[0], x[column] + 0.15, span[1])
    vref = g["track"]("top", TRACKS["top"]["VREF"])
    canvas.label(METAL2, "VREF", -EDGE + 0.8, sum(vref) / 2)
    taph = g["track"]("bottom", TRACKS["bottom"]["TAPH"])
    riser_x = RISER_X["TAPH"]
    landing = (riser_x - 0.33, taph[1] - 0.6, riser_x + 0.33, taph[1])
    canvas.rect(METAL2, *landing)
    canvas.rect(METAL3, *landing)
    canvas.vias(VIA2, *landing)
    canvas.vias(VIA3, *landing)
    canvas.rect(METAL4, landing[0], landing[1], landing[2], LINES["TAPH"][1])

    middle = g["middle_track"]
    column = tapl_low[0]
    canvas.rect(VIA1, x[column] - 0.095, sum(middle) / 2 - 0.095, x[column] + 0.095, sum(middle) / 2 + 0.095)
    canvas.rect(METAL2, -RISER_X["TAPL"] - 0.33, middle[0], RISER_X["TAPL"] + 0.33, middle[1])
    for side in (-1, 1):
        riser_x = side * RISER_X["TAPL"]
        landing = (riser_x - 0.33, sum(middle) / 2 - 0.3, riser_x + 0.33, sum(middle) / 2 + 0.3)
        canvas.rect(METAL2, *landing)
        canvas.rect(METAL3, *landing)
        canvas.vias(VIA2, *landing)
        canvas.vias(VIA3, *landing)
        canvas.rect(METAL4, landing[0], landing[1], landing[2], LINES["TAPL"][1])

    column, side = ground
    canvas.rect(METAL1, x[column] - 0.15, BOTTOM + 0.9, x[column] + 0.15, g["pads"][side][1])


# assembly

def build():
    print("building sentank_detector")
    library, top, canvas = new_cell("sentank_detector")

    # kit devices, one PCell at a time
    print("making the kit devices")
    devices = Devices()
    devices.make("coupling_cap", "cmim", {"w": f"{COUPLING_SIDE}u", "l": f"{COUPLING_SIDE}u"})
    devices.make("hold_cap", "cmim", {"w": f"{HOLD_SIDE}u", "l": f"{HOLD_SIDE}u"})
    devices.make("bias_res", "rhigh", {"w": "0.5u", "l": f"{BIAS_LENGTH}u", "b": 0})
    devices.make("ladder_unit", "rhigh", {"w": "1u", "l": f"{UNIT_LENGTH}u", "b": 0})
    devices.make("follower", "nmos", {"w": "30u", "l": "0.5u", "ng": 6})
    devices.make("follower_dummy", "nmos", {"w": "5u", "l": "0.5u", "ng": 1})
    devices.make("bleed", "nmos", {"w": "12u", "l": "1u", "ng": 6})
    devices.make("bleed_dummy", "nmos", {"w": "2u", "l": "1u", "ng": 1})

    # substrate ties: ring round the cell and one row under the bleed mirror
    # The pieces stop 0.4 um short of each other, so that their contact rows
    # keep their spacing (Cnt.b), and the Metal1 over them is drawn whole.
    ties = [
        (-EDGE, -1.0, EDGE, 0.0),
        (-EDGE, BOTTOM, EDGE, BOTTOM + 1.0),
        (-EDGE, BOTTOM + 1.4, -EDGE + 1.0, -1.4),
        (EDGE - 1.0, BOTTOM + 1.4, EDGE, -1.4),
        (-EDGE + 1.4, TIE_ROW[0], EDGE - 1.4, TIE_ROW[1]),
    ]
    names = make_ties(devices, ties)
    devices.load(library)
    for (x0, y0, x1, y1), name in zip(ties, names):
        canvas.place(devices.cells[name], x0, y0)
    ring = EDGE - 0.08
    for x0, y0, x1, y1 in [(-ring, -0.92, ring, -0.08), (-ring, BOTTOM + 0.08, ring, BOTTOM + 0.92),
                           (-ring, BOTTOM + 0.08, -EDGE + 0.92, -0.08), (EDGE - 0.92, BOTTOM + 0.08, ring, -0.08),
                           (-ring, TIE_ROW[0] + 0.08, ring, TIE_ROW[1] - 0.08)]:
        canvas.rect(METAL1, x0, y0, x1, y1)
    canvas.label(METAL1, "VSS", -EDGE + 0.5, BOTTOM + 0.5)

    draw_capacitors(canvas, devices)
    draw_bias(canvas, devices)
    draw_followers(canvas, devices)
    draw_mirror(canvas, devices)
    draw_ladder(canvas, devices)

    write(library, top, OUTPUT)


if __name__ == "__main__":
    build()
