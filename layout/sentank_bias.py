# Sentank bias mirror layout

import os
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "layout")]
from kit import (METAL1, METAL2, METAL3, METAL5, TOPMETAL1, VIA1, VIA2, Devices,  # noqa: E402
                 centre, draw_mos, land, write, new_cell)

OUTPUT = os.path.join(ROOT, "build", "layout", "sentank_bias.gds")

NWELL = (31, 0)

# PMOS mirror: 5 rows of 15 single-finger 7 um units, a dummy at each row end.
# The diode's two units and xdet's one sit at the array centre, so the diode,
# xunit and xdet share one centroid.
ROWS = 5
COLUMNS = 15
DIODE = {(2, 6), (2, 8)}
DETECTOR = {(2, 7)}
UNIT_PITCH = 2.0
ARRAY_X = 3.0
ROW_Y = 1.8
# Five rows at this pitch span the filter resistor's 70 um, so one ring
# of ties closes round both.
ROW_PITCH = 14.6
TIE_BELOW = 1.8
NTAP_GAP = 2.0

# channel tracks above each row's gate bar, in its own frame
TRACKS = {"GATE": (7.9, 8.4), "IUNIT": (8.8, 9.4), "IREF": (9.8, 10.3), "IDET": (10.7, 11.2)}

# Risers beside the array, as (centre, half width). IUNIT's is wider with
# four Via2 cuts at the bottom, because it carries 0.74 mA and a cut 0.4 mA.
RISERS = {"IDET": (1.9, 0.2), "IUNIT": (37.8, 0.5), "GATE": (38.8, 0.2), "IREF": (39.6, 0.2)}

# bottom tracks from the risers to the resistor, the MIM and the shared diodes
IUNIT_TRACK = (0.2, 1.0)
GATE_TRACK = (1.4, 1.9)

# filter resistor and MIM
RESISTOR_X = 41.0
RESISTOR_Y = 3.0
RING_RIGHT = 48.6
MIM_X = 51.5
MIM_Y = 15.0
MIM_SIDE = 58.0
GATE_TAB = (52.0, 11.0, 54.4, 13.4)

# shared NMOS unit diodes: three units between two dummies, in a p+ ring
SHARE_X = 62.0
SHARE_Y = 2.2
SHARE_PITCH = 3.0
SHARE_SLOTS = ["dummy", "unit", "unit", "unit", "dummy"]
SHARE_RING = (60.0, 0.0, 78.0, 11.6)


def tie(canvas, devices, kind, x0, y0, x1, y1):
    """Place an ntap1 or ptap1 over the box and cover its metal."""
    width, length = round(x1 - x0, 3), round(y1 - y0, 3)
    name = f"{kind}_{round(width * 1000)}_{round(length * 1000)}"
    canvas.place(devices.cells[name], x0, y0)
    canvas.rect(METAL1, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)


def tie_boxes():
    """Every tie of the cell as (kind, box).

    The ntap1 rows stop 2 um short of the side columns, because each piece
    carries nBuLay, and abutted pieces put their contacts too close while a
    small gap leaves a notch under 1.5 um (NBL.b).
    """
    top = ROW_Y + ROWS * ROW_PITCH - TIE_BELOW
    right = RING_RIGHT + 1.0
    start, end = 1.0 + NTAP_GAP, RING_RIGHT - NTAP_GAP
    boxes = [("ntap1", (0.0, 0.0, 1.0, top + 1.0)), ("ntap1", (RING_RIGHT, 0.0, right, top + 1.0)),
             ("ntap1", (start, 0.0, end, 1.0)), ("ntap1", (start, top, end, top + 1.0))]
    array_right = ARRAY_X + (COLUMNS + 2) * UNIT_PITCH
    for row in range(1, ROWS):
        y = ROW_Y + row * ROW_PITCH - TIE_BELOW
        boxes.append(("ntap1", (start, y, array_right, y + 1.0)))
    x0, y0, x1, y1 = SHARE_RING
    boxes += [("ptap1", (x0, y0, x1, y0 + 1.0)), ("ptap1", (x0, y1 - 1.0, x1, y1)),
              ("ptap1", (x0, y0 + 1.5, x0 + 1.0, y1 - 1.5)), ("ptap1", (x1 - 1.0, y0 + 1.5, x1, y1 - 1.5))]
    return boxes


def role(row, column):
    if (row, column) in DIODE:
        return "diode"
    if (row, column) in DETECTOR:
        return "detector"
    return "unit"


# PMOS mirror array

def draw_mirror(canvas, devices):
    print("drawing the PMOS mirror array")
    info = devices.info["mirror_unit"]
    strips = info["strips"]
    array_right = ARRAY_X + (COLUMNS + 2) * UNIT_PITCH
    counts = {"diode": 0, "unit": 0, "detector": 0}

    for row in range(ROWS):
        y = ROW_Y + row * ROW_PITCH
        bus = {net: (METAL3, y + low, y + high) for net, (low, high) in TRACKS.items()}

        # place a dummy at each row end
        for slot in (0, COLUMNS + 1):
            draw_mos(canvas, devices, "mirror_unit", ARRAY_X + slot * UNIT_PITCH, y, bar_depth=0.6, dummy=True)

        # place the units, sources to the tie bar, drains and gates up to their tracks
        for column in range(COLUMNS):
            x = ARRAY_X + (column + 1) * UNIT_PITCH
            kind = role(row, column)
            counts[kind] += 1
            drain = {"diode": "IREF", "unit": "IUNIT", "detector": "IDET"}[kind]
            gate = "IREF" if kind == "diode" else "GATE"
            draw_mos(canvas, devices, "mirror_unit", x, y, bar=(0,), bar_depth=0.6, stubs=(1,),
                     stub_end=TRACKS[drain][1], gate_strip=0, gate_end=TRACKS[gate][1])
            land(canvas, x + centre(strips[1]), bus[drain])
            land(canvas, x + centre(strips[0]), bus[gate])

        # join the sources on the row's tie
        canvas.rect(METAL1, 0.08, y - TIE_BELOW + 0.11, array_right, y - 0.55)

        # run the tracks out to the risers
        used = ["GATE", "IUNIT"] + (["IREF", "IDET"] if row == 2 else [])
        for net in used:
            centre_x, half = RISERS[net]
            _, low, high = bus[net]
            if net == "IDET":
                x0, x1 = centre_x - half, ARRAY_X + (min(c for _, c in DETECTOR) + 2) * UNIT_PITCH
            else:
                x0, x1 = ARRAY_X + UNIT_PITCH, centre_x + half
            canvas.rect(METAL3, x0, low, x1, high)
            canvas.vias(VIA2, centre_x - half, low, centre_x + half, high)

    print(f"  diode {counts['diode']} units, xunit {counts['unit']}, xdet {counts['detector']}, "
          f"{2 * ROWS} dummies")
    if counts != {"diode": 2, "unit": 72, "detector": 1}:
        raise SystemExit(f"unit ratio broken: {counts}")

    # take IDET, IUNIT and IREF down to the bottom edge, GATE to its track
    top_row = ROW_Y + (ROWS - 1) * ROW_PITCH
    middle_row = ROW_Y + 2 * ROW_PITCH
    reach = {"IDET": middle_row + TRACKS["IDET"][1], "IREF": middle_row + TRACKS["IREF"][1],
             "IUNIT": top_row + TRACKS["IUNIT"][1], "GATE": top_row + TRACKS["GATE"][1]}
    for net, (centre_x, half) in RISERS.items():
        bottom = GATE_TRACK[0] if net == "GATE" else 0.0
        canvas.rect(METAL2, centre_x - half, bottom, centre_x + half, reach[net])
        if net != "GATE":
            canvas.label(METAL2, net, centre_x, 0.3)


# filter resistor and capacitor

def draw_filter(canvas, devices):
    print("drawing the filter resistor and the MIM")
    canvas.place(devices.cells["filter_res"], RESISTOR_X, RESISTOR_Y)
    heads = {}
    for net, (left, right) in zip(("IREF", "GATE"), devices.info["filter_res"]["strips"]):
        x0, x1 = RESISTOR_X + left, RESISTOR_X + right
        heads[net] = (x0 + x1) / 2
        canvas.rect(METAL1, x0, RESISTOR_Y - 1.2, x1, RESISTOR_Y - 0.15)
        y = RESISTOR_Y - 0.9
        canvas.rect(VIA1, heads[net] - 0.095, y - 0.095, heads[net] + 0.095, y + 0.095)

    # join the IREF head to its riser
    iref_x, half = RISERS["IREF"]
    y = RESISTOR_Y - 0.9
    canvas.rect(METAL2, iref_x - half, y - 0.25, heads["IREF"] + 0.2, y + 0.25)

    # take the GATE head down to the GATE track, which runs from the riser to the MIM
    gate_x = heads["GATE"]
    canvas.rect(METAL2, gate_x - 0.2, GATE_TRACK[0], gate_x + 0.2, y + 0.25)
    canvas.vias(VIA2, gate_x - 0.2, GATE_TRACK[0], gate_x + 0.2, GATE_TRACK[1])
    riser_x, half = RISERS["GATE"]
    canvas.vias(VIA2, riser_x - half, GATE_TRACK[0], riser_x + half, GATE_TRACK[1])
    x0, y0, x1, y1 = GATE_TAB
    canvas.rect(METAL3, riser_x - half, GATE_TRACK[0], x1, GATE_TRACK[1])
    canvas.rect(METAL3, x0, GATE_TRACK[0], x1, y0)

    # place the MIM, top plate to GATE through the tab, bottom plate to the VDD ring
    canvas.place(devices.cells["filter_cap"], MIM_X, MIM_Y)
    canvas.stack(METAL3, TOPMETAL1, x0, y0, x1, y1)
    canvas.rect(TOPMETAL1, x0, y0, x1, MIM_Y + 1.0)
    ring_x0, ring_x1 = RING_RIGHT + 0.08, RING_RIGHT + 0.92
    canvas.stack(METAL1, METAL5, ring_x0, MIM_Y + 5.0, ring_x1, MIM_Y + MIM_SIDE - 5.0)
    canvas.rect(METAL5, ring_x0, MIM_Y + 5.0, MIM_X, MIM_Y + MIM_SIDE - 5.0)


# shared NMOS unit diodes

def draw_share(canvas, devices):
    print("drawing the shared unit diodes")
    info = devices.info["share_unit"]
    middle = centre(info["strips"][1])
    bar_top = SHARE_Y + info["height"] + 1.0
    for slot, kind in enumerate(SHARE_SLOTS):
        x = SHARE_X + slot * SHARE_PITCH
        if kind == "dummy":
            draw_mos(canvas, devices, "share_unit", x, SHARE_Y, bar_depth=0.7, dummy=True)
            continue

        # join drain and gate stubs on Metal2, so that each unit is a diode
        end = bar_top + 0.6 - SHARE_Y
        draw_mos(canvas, devices, "share_unit", x, SHARE_Y, bar=(0, 2), bar_depth=0.7, stubs=(1,),
                 stub_end=end, gate_strip=1, gate_end=end)

    # join the sources on the ring, and the IUNIT bar down to the IUNIT track
    x0, y0, x1, y1 = SHARE_RING
    canvas.rect(METAL1, x0 + 0.08, y0 + 0.08, x1 - 0.08, SHARE_Y - 0.3)
    first = SHARE_X + SHARE_PITCH + middle
    last = SHARE_X + 3 * SHARE_PITCH + middle
    canvas.rect(METAL2, first - 0.13, bar_top, last + 0.13, bar_top + 0.6)
    drop = SHARE_X + 2 * SHARE_PITCH + middle
    canvas.rect(METAL3, drop - 0.5, IUNIT_TRACK[0], drop + 0.5, bar_top + 0.6)
    canvas.vias(VIA2, drop - 0.5, bar_top, drop + 0.5, bar_top + 0.6)
    riser_x, half = RISERS["IUNIT"]
    canvas.rect(METAL3, riser_x - half, IUNIT_TRACK[0], drop + 0.5, IUNIT_TRACK[1])
    canvas.vias(VIA2, riser_x - half, IUNIT_TRACK[0], riser_x + half, IUNIT_TRACK[1])
    canvas.label(METAL1, "VSS", x0 + 0.5, (y0 + y1) / 2)


# assembly

def build():
    print("building sentank_bias")
    library, top, canvas = new_cell("sentank_bias")

    # make the kit devices, one PCell at a time
    print("making the kit devices")
    devices = Devices()
    devices.make("mirror_unit", "pmos", {"w": "7u", "l": "1u", "ng": 1})
    devices.make("share_unit", "nmos", {"w": "12u", "l": "0.5u", "ng": 2})
    devices.make("filter_res", "rhigh", {"w": "0.5u", "l": "68u", "b": 9})
    devices.make("filter_cap", "cmim", {"w": f"{MIM_SIDE}u", "l": f"{MIM_SIDE}u"})
    boxes = tie_boxes()
    for kind, (x0, y0, x1, y1) in boxes:
        width, length = round(x1 - x0, 3), round(y1 - y0, 3)
        devices.make(f"{kind}_{round(width * 1000)}_{round(length * 1000)}", kind,
                     {"w": f"{width}u", "l": f"{length}u"})
    devices.load(library)

    # place the ties, and one NWell over the mirror and the resistor
    for kind, box in boxes:
        tie(canvas, devices, kind, *box)
    top_tie = ROW_Y + ROWS * ROW_PITCH - TIE_BELOW + 1.0
    canvas.rect(NWELL, -0.24, -0.24, RING_RIGHT + 1.24, top_tie + 0.24)
    for y in (0.0, top_tie - 1.0):
        canvas.rect(METAL1, 0.08, y + 0.08, RING_RIGHT + 0.92, y + 0.92)
    canvas.label(METAL1, "VDD", 0.5, top_tie / 2)

    draw_mirror(canvas, devices)
    draw_filter(canvas, devices)
    draw_share(canvas, devices)
    write(library, top, OUTPUT)


if __name__ == "__main__":
    build()
