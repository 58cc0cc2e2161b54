# Sentank core layout

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "layout")]
from sentank import straps  # noqa: E402
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2,  # noqa: E402
                 TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, Devices, Frame, centre, draw_mos, land,
                 snap, make_ties, new_cell, write)

OUTPUT = os.path.join(ROOT, "build", "layout", "sentank_core.gds")

# fixed capacitor: two halves of 7.6 um by 28.5 um
# side by side, 2 um apart, their top plates on six alternating TopMetal2 strips
FIXED_WIDTH = 7.6
FIXED_LENGTH = 28.5
FIXED_GAP = 2.0
FIXED_STRIPS = 6

STRAP_LENGTH = straps.LENGTH * 1e6
STRAP_WIDTH = straps.WIDTH * 1e6
STRAP_SPACING = straps.SPACING * 1e6

# bank: bit of each unit per band (top band first) and column, and the track of each column
BAND_BITS = [[3, 3, 3, 3], [2, 2, 2, 2], [1, 0, 1, None], [3, 3, 3, 3]]
TRACKS = [3.5, 5.0, 6.5, 8.0]
TRACK_HALF = 0.6
BANK_CAP = 8.4
BIAS_NEAR = 22.22
BANK_LINE_X = {f"BANK{bit}": -44.0 - 0.8 * bit for bit in range(4)}
BANK_LINE_X.update({f"BANKB{bit}": -47.6 - 0.8 * bit for bit in range(4)})

# tail DAC: segment of each slot pair, so that every segment has its centroid in the middle
SLOT_P = {1: "M3", 2: "MB", 3: "M2", 4: "MB", 5: "M3", 6: "M1"}
SLOT_Q = {1: "MB", 2: "M3", 3: "MB", 4: "M2", 5: "MB", 6: "M3"}
SEGMENTS = ["MB", "M3", "M2", "M1", "M0"]
SWITCHES = [("MB", "DACEN", 10), ("M3", "DAC3", 8), ("M2", "DAC2", 4), ("M1", "DAC1", 2), ("M0", "DAC0", 1)]
DAC_PITCH = 3.0
EDGE = 63.0

# Width of each wire that carries a segment's current (channel bus, riser and
# source bar): the current at code 15 and ff_hot, 208 uA a unit, at 2 mA/um
# (Metal2 to Metal5), with 5% to spare.
UNIT_MA = 0.208
SEGMENT_UNITS = {"IUNIT": 1, "MB": 10, "M3": 8, "M2": 4, "M1": 2, "M0": 1}
SEGMENT_WIDTH = {net: snap(max(0.4, 1.05 * UNIT_MA * units / 2)) for net, units in SEGMENT_UNITS.items()}


def riser_centres(start=24.0, space=0.4):
    centres, x = {}, start
    for net in ["IUNIT"] + SEGMENTS:
        centres[net] = snap(x + SEGMENT_WIDTH[net] / 2)
        x += SEGMENT_WIDTH[net] + space
    return centres


RISER_X = riser_centres()

# tail: 25 units, and the DAC's return with its unit diode, 26 units
TAIL_WIDTH = 2.8
SWITCH_X = 30.2
TAIL_RISER = (SWITCH_X - 0.2, SWITCH_X + 5.6)
GATE_LINE_X = {gate: 37.0 + 0.8 * index for index, (_, gate, _) in enumerate(SWITCHES)}
PAIR_RISER = (14.0, 14.0 + TAIL_WIDTH)
VSS_PIN = (6.0, 18.0)


def source_feed(frame, x, depth, top_layer, offset=0.0):
    """Stacked vias from one source strip, beyond its device, up to top_layer.

    The pads stay 0.26 um wide, so that each counts as a single finger's feed.
    A deep feed stacks its cuts over the strip, with the upper pads 0.05 um
    short of the device and clear of the drain stubs. A shallow one moves them
    sideways by offset onto pads long enough for the minimum metal area.
    """
    if offset == 0:
        frame.rect(METAL1, x - 0.13, -depth, x + 0.13, 0.0)
        pad, centre_y = (x - 0.13, -depth, x + 0.13, -0.05), -(depth + 0.05) / 2
    else:
        centre_y = -depth / 2
        frame.rect(METAL1, x - 0.13, centre_y - 0.13, x + 0.13, 0.0)
        pad = (x + offset - 0.29, centre_y - 0.13, x + offset + 0.29, centre_y + 0.13)
        frame.rect(METAL1, *pad)
    via_x = x + offset
    for level, via in zip((METAL2, METAL3, METAL4, METAL5), (VIA1, VIA2, VIA3, VIA4)):
        frame.rect(via, via_x - 0.095, centre_y - 0.095, via_x + 0.095, centre_y + 0.095)
        if level == top_layer:
            return
        frame.rect(level, *pad)


# floorplan

def plan(fixed):
    """Vertical position of every zone, top edge at y = 0."""
    g = {"fixed": fixed, "ties": []}
    g["strap_inner"] = STRAP_SPACING / 2
    g["strap_outer"] = STRAP_SPACING / 2 + STRAP_WIDTH
    g["cap_start"] = g["strap_outer"] + 1.3
    g["bands"] = [-1.5 - 10 * band for band in range(4)]
    g["ties"].append((-EDGE + 0.5, -22.0, EDGE - 0.5, -21.0))

    # pair rows with the cross-coupling channel between them
    tie_top = g["bands"][-1] - 10 - 0.5
    g["ties"].append((-EDGE + 0.5, tie_top - 1, EDGE - 0.5, tie_top))
    g["row2"] = tie_top - 1 - 0.4 - 0.9 - 4
    tops = [g["row2"] - 0.9 - 1.5 * index for index in range(4)]
    g["pair_buses"] = [(top - 1.0, top) for top in tops][::-1]
    g["row1"] = g["pair_buses"][0][0] - 0.9 - 4
    tie_low = g["row1"] - 0.9 - 0.4
    g["ties"].append((-EDGE + 0.5, tie_low - 1, EDGE - 0.5, tie_low))

    # the pair's guard ring: the two tie rows and a side at each end
    g["pair_ring"] = [(-18.2, tie_low, -17.2, tie_top - 1), (17.2, tie_low, 18.2, tie_top - 1)]
    g["ties"] += g["pair_ring"]

    # tail bar and the DAC's guard ring
    g["tail_bar"] = (tie_low - 1 - 0.6 - TAIL_WIDTH, tie_low - 1 - 0.6)
    g["dac_top"] = g["tail_bar"][0] - 0.6
    ring_top = (-23.4, g["dac_top"] - 1, 23.4, g["dac_top"])

    # tail DAC array: dummy row, row 1, channels, row 0, dummy row
    g["d1"] = ring_top[1] - 1.0 - 6
    tie_a = g["d1"] - 0.55
    g["dac_rows"] = [(-22.4, tie_a - 1, 22.4, tie_a)]
    g["r1"] = tie_a - 1 - 0.55
    top = g["r1"] - 6 - 0.9
    g["c1"] = {}
    for net in ["IUNIT", "MB", "M3", "M2", "M1"]:
        g["c1"][net] = (top - SEGMENT_WIDTH[net], top)
        top -= SEGMENT_WIDTH[net] + 0.4
    top -= 0.3
    g["c0"] = {}
    for net in ["M0", "M1", "M2", "M3", "MB", "IUNIT"]:
        g["c0"][net] = (top - SEGMENT_WIDTH[net], top)
        top -= SEGMENT_WIDTH[net] + 0.4
    g["r0"] = top + 0.4 - 0.9 - 6
    tie_b = g["r0"] - 0.55
    g["dac_rows"].append((-22.4, tie_b - 1, 22.4, tie_b))
    g["d0"] = tie_b - 1 - 0.55
    ring_bottom = (-23.4, g["d0"] - 6 - 1.0 - 1, 23.4, g["d0"] - 6 - 1.0)
    g["ties"] += g["dac_rows"] + [ring_top, ring_bottom, (-23.4, ring_bottom[3], -22.4, ring_top[1]),
                  (22.4, ring_bottom[3], 23.4, ring_top[1])]
    g["dac_ring"] = (ring_top, ring_bottom)

    # segment switches beside the array, each source bar clear of the channels
    channels = (min(y0 for y0, _ in g["c0"].values()) - 0.4, max(y1 for _, y1 in g["c1"].values()) + 0.4)
    g["switches"] = {}
    top = g["dac_top"] - 0.2
    for net, _, _ in SWITCHES:
        activ = top - 2.3 - 6
        bar = (activ - 0.3 - SEGMENT_WIDTH[net], activ - 0.3)
        if bar[0] < channels[1] and top > channels[0]:
            activ = channels[0] - 2.3 - 6
            bar = (activ - 0.3 - SEGMENT_WIDTH[net], activ - 0.3)
        g["switches"][net] = (activ, bar)
        top = bar[0] - 0.5
    switches_bottom = top

    # switch gate lines below everything
    top = min(ring_bottom[1], switches_bottom) - 1.3
    g["gate_lines"] = {}
    for _, gate, _ in SWITCHES:
        g["gate_lines"][gate] = (top - 0.5, top)
        top -= 0.9
    g["bottom"] = top + 0.9 - 0.5 - 0.8 - 1.0
    return g


# bank, fixed capacitor and straps

def draw_bank(canvas, devices, g):
    print("drawing the bank, the fixed capacitor and the straps")
    fixed = g["fixed"]
    inner, outer = g["strap_inner"], g["strap_outer"]
    cap = 8.4
    switch = devices.info["bank_switch"]
    strips = switch["strips"]

    # straps and coil ports
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        canvas.rect(TOPMETAL1, side * inner, 0, side * outer, -STRAP_LENGTH)
        canvas.label(TOPMETAL1, net, side * (inner + outer) / 2, -0.6)

    # TopMetal2 over the straps in the bank
    bank_bottom = g["bands"][-1] - 10
    for side in (-1, 1):
        canvas.rect(TOPMETAL2, side * inner, 0, side * outer, bank_bottom)
        canvas.vias(TOPVIA2, side * inner, 0, side * outer, bank_bottom)

    # Fixed capacitor halves side by side with their plates swapped. Each
    # bottom plate meets the strap beside it on Metal5, and each top plate
    # reaches the far strap on TopMetal2 strips that alternate with the other
    # half's, so that OUTP and OUTN lie alike over the bank's centre.
    width, length = fixed
    cap_top, cap_bottom = -2.1, -2.1 - length
    left = {-1: -FIXED_GAP / 2 - width, 1: FIXED_GAP / 2}
    for side in (-1, 1):
        canvas.place(devices.cells["fixed_cap"], left[side], cap_bottom)
        outer_edge = left[side] + (width + 0.6 if side > 0 else -0.6)
        canvas.rect(METAL5, outer_edge, cap_bottom - 0.6, side * (outer - 0.4), cap_top + 0.6)
        canvas.vias(TOPVIA1, side * inner, cap_bottom - 0.5, side * (outer - 0.3), cap_top + 0.5)
    pitch = (length - 0.84) / FIXED_STRIPS
    for strip in range(FIXED_STRIPS):
        high = cap_top - 0.42 - strip * pitch
        owner = 1 if strip % 2 == 0 else -1
        plate = (left[owner] + 0.42, left[owner] + width - 0.42)
        far = -owner * (inner + 1.0)
        canvas.rect(TOPMETAL2, far, high - 2.0, plate[1] if owner > 0 else plate[0], high)
        canvas.vias(TOPVIA2, plate[0], high - 2.0, plate[1], high)

    for band, bits in enumerate(BAND_BITS):
        base = g["bands"][band] - 10
        mim = base + 0.8
        used = sorted({bit for bit in bits if bit is not None}, reverse=True)
        gate_rows = {bit: (base + 1.5 + 0.65 * k, base + 1.9 + 0.65 * k) for k, bit in enumerate(used)}
        bias_rows = {bit: (base + 0.2 + 0.65 * k, base + 0.6 + 0.65 * k) for k, bit in enumerate(used)}
        join_x = {bit: 40.78 + 0.97 * k for k, bit in enumerate(used)}
        last = max(j for j, bit in enumerate(bits) if bit is not None)
        far = g["cap_start"] + 10 * last + cap

        # Shield the band's control rows on Metal4, tied to the ring at both
        # edges, from the tank nodes' plates above them.
        shield = (base + 0.1, base + 2.6)
        canvas.rect(METAL4, -EDGE - 0.9, shield[0], EDGE + 0.9, shield[1])
        for side in (-1, 1):
            canvas.stack(METAL1, METAL4, side * (EDGE + 0.08), shield[0], side * (EDGE + 0.92), shield[1])

        # node plates of the band on TopMetal2, joined in the strap columns
        for side in (-1, 1):
            canvas.rect(TOPMETAL2, side * (outer - 1.0), mim + 0.42, side * (far - 0.42), mim + cap - 0.42)

        gate_xs = {bit: [] for bit in used}
        bias_tops = {bit: -math.inf for bit in used}
        for j, bit in enumerate(bits):
            if bit is None:
                continue
            track = base + TRACKS[j]
            low, high = track - TRACK_HALF, track + TRACK_HALF
            edge = g["cap_start"] + 10 * j

            # unit capacitors, OUTP on the left and OUTN on the right
            for side in (-1, 1):
                canvas.place(devices.cells["bank_cap"], side * edge - (cap if side < 0 else 0), mim)
                canvas.vias(TOPVIA2, side * (edge + 0.42), mim + 0.42, side * (edge + cap - 0.42), mim + cap - 0.42)

            units = sum(bit is not None for bit in bits)
            left, activ_top, frame = draw_bank_switch(canvas, devices, j, units, base, gate_rows[bit][0])
            gate_xs[bit].append(frame.gx(centre(strips[4])))
            canvas.vias(VIA2, gate_xs[bit][-1] - 0.13, gate_rows[bit][0], gate_xs[bit][-1] + 0.13,
                        gate_rows[bit][1], side_margin=0.03)
            draw_switch_nodes(canvas, left, left + switch["width"], activ_top, low, high)

            # Run the tracks from the switch halves to the bottom plates on
            # Metal4, doubled on Metal3 from the band's last switch outwards.
            # A unit is fed through 45 to 105 um of track, so its sheet
            # resistance sets most of the bank's wiring loss.
            middle = left + switch["width"] / 2
            clear = 7 * (units - 1) / 2 + switch["width"] / 2 + 1.0
            for side in (-1, 1):
                inner_end = middle + side * 0.15
                far_end = side * (edge + cap + 0.5)
                canvas.rect(METAL4, inner_end, low, far_end, high)
                canvas.rect(METAL3, side * clear, low, far_end, high)
                canvas.vias(VIA3, side * clear, low, far_end, high)
                canvas.vias(VIA4, side * (edge - 0.5), low, far_end, high)

            # bias resistors, switch node at the inner head
            for side in (-1, 1):
                if side < 0:
                    canvas.place(devices.cells["bank_res"], -22.5, track - 0.25, rotation=math.pi / 2)
                else:
                    canvas.place(devices.cells["bank_res"], 22.5, track + 0.25, rotation=-math.pi / 2)
                near, head = side * BIAS_NEAR, side * 40.78
                canvas.stack(METAL1, METAL2, near - 0.2, track - 0.25, near + 0.2, track + 0.25)
                canvas.vias(VIA2, near - 0.2, track - 0.25, near + 0.2, track + 0.25)
                join = side * join_x[bit]
                if join != head:
                    canvas.rect(METAL1, head, track - 0.23, join + side * 0.2, track + 0.23)
                canvas.rect(VIA1, join - 0.095, track - 0.095, join + 0.095, track + 0.095)
            bias_tops[bit] = max(bias_tops[bit], track + 0.25)

        # bias joins and lines to BANKBn, gate lines to BANKn
        for bit in used:
            low, high = bias_rows[bit]
            for side in (-1, 1):
                x = side * join_x[bit]
                canvas.rect(METAL2, x - 0.2, low, x + 0.2, bias_tops[bit])
                canvas.vias(VIA2, x - 0.2, low, x + 0.2, high)
            for net, (low, high) in ((f"BANKB{bit}", bias_rows[bit]), (f"BANK{bit}", gate_rows[bit])):
                x = BANK_LINE_X[net]
                canvas.rect(METAL3, x - 0.2, low, -x + 0.2, high)
                for end in (x, -x):
                    canvas.vias(VIA2, end - 0.2, low, end + 0.2, high)

    # Run each control line as a mirrored pair, so that OUTP and OUTN couple
    # to it alike; the left one carries the port label.
    for net, x in BANK_LINE_X.items():
        bit = int(net[-1])
        rows = [band for band, bits in enumerate(BAND_BITS) if bit in bits]
        top = g["bands"][rows[0]] - 10 + 2.5
        canvas.rect(METAL2, x - 0.2, top, x + 0.2, g["bottom"])
        canvas.rect(METAL2, -x - 0.2, top, -x + 0.2, g["bottom"])
        canvas.label(METAL2, net, x, g["bottom"] + 0.3)


def draw_bank_switch(canvas, devices, column, units, base, gate_row):
    """One bank switch, gate down, the band's switches mirrored about the axis."""
    switch = devices.info["bank_switch"]
    offset = column - (units - 1) / 2
    left = 7 * offset - switch["width"] / 2
    activ_top = base + 7.3
    frame = draw_mos(canvas, devices, "bank_switch", left + (switch["width"] if offset < 0 else 0), activ_top,
                     mirror_x=offset < 0, mirror_y=True,
                     bar=range(0, 10, 2), stubs=range(1, 10, 2), stub_end=switch["height"],
                     gate_strip=4, gate_end=activ_top - gate_row)
    return left, activ_top, frame


def draw_switch_nodes(canvas, left, right, activ_top, low, high):
    """Via arrays from a bank switch's two nodes up to its track.

    Node A (the even strips) meets on an M1 and M2 bar above the device and
    node B (the odd strips, already on M2 stubs) on an M2 bar across its
    middle. Each rises on M3 over its own half of the device to the track,
    which is split there, so that every level has an array and no single cut.
    """
    middle = (left + right) / 2
    a_low, a_high = activ_top + 0.25, activ_top + 1.25
    b_low, b_high = activ_top - 2.6, activ_top - 1.4

    # node A bar
    canvas.rect(METAL1, left - 0.6, a_low, right + 0.6, a_high)
    canvas.rect(METAL2, left - 0.6, a_low, right + 0.6, a_high)
    canvas.vias(VIA1, left - 0.6, a_low, right + 0.6, a_high)
    canvas.vias(VIA2, left - 0.6, a_low, middle - 0.15, a_high)

    # node B bar
    canvas.rect(METAL2, left - 0.6, b_low, right + 0.6, b_high)
    canvas.vias(VIA2, middle + 0.15, b_low, right + 0.6, b_high)

    # half plates on M3, mirror images of each other, down or up to the track
    for x0, x1 in ((left - 0.6, middle - 0.15), (middle + 0.15, right + 0.6)):
        canvas.rect(METAL3, x0, min(b_low, low), x1, max(a_high, high))
        canvas.vias(VIA3, x0, low, x1, high)


# cross-coupled pair

def draw_pair(canvas, devices, g):
    print("drawing the pair")
    unit = devices.info["pair_unit"]
    dummy = devices.info["pair_dummy"]
    buses = [(METAL3, "OUTP"), (METAL4, "OUTN"), (METAL4, "OUTP"), (METAL3, "OUTN")]
    bus = [(layer, y0, y1) for (layer, _), (y0, y1) in zip(buses, g["pair_buses"])]
    inner, outer = g["strap_inner"], g["strap_outer"]
    gap = DAC_PITCH - unit["width"]

    # four buses of equal length, each node once on Metal3 and once on Metal4
    for layer, y0, y1 in bus:
        canvas.rect(layer, -outer, y0, outer, y1)

    # Raise the tie row above the pair to Metal3 across the buses. Without
    # it the bank's lowest control row saw the top bus, one tank node on the
    # row's own layer, and coupled 14% more to OUTN than to OUTP.
    x0, y0, x1, y1 = g["ties"][1]
    canvas.stack(METAL1, METAL3, -outer - 1.5, y0 + 0.1, outer + 1.5, y1 - 0.1)

    # rows: A drains OUTP, B drains OUTN, alternating, and mirrored between the rows
    for row, origin, flipped in ((1, g["row1"], False), (2, g["row2"] + 4, True)):
        for k in range(8):
            x = -12 + DAC_PITCH * k + gap / 2
            device_a = (k % 2 == 0) == (row == 1)
            if row == 1:
                drain_bus, gate_bus = (bus[0], bus[1]) if device_a else (bus[1], bus[0])
            else:
                drain_bus, gate_bus = (bus[2], bus[3]) if device_a else (bus[3], bus[2])
            far = {b: (b[2] if not flipped else b[1]) for b in (drain_bus, gate_bus)}
            draw_mos(canvas, devices, "pair_unit", x, origin, mirror_y=flipped, stubs=(1, 3),
                     stub_end=abs(far[drain_bus] - origin), gate_strip=2, gate_end=abs(far[gate_bus] - origin))
            for index in (1, 3):
                land(canvas, x + centre(unit["strips"][index]), drain_bus)
            land(canvas, x + centre(unit["strips"][2]), gate_bus)

        # dummies at the ends, tied to the substrate strip
        sign = -1 if flipped else 1
        tie = g["ties"][2] if row == 1 else g["ties"][1]
        tie_edge = tie[3] - 0.08 if row == 1 else tie[1] + 0.08
        for x in (-12 + gap / 2 - gap - dummy["width"], 12 - gap / 2 + gap):
            draw_mos(canvas, devices, "pair_dummy", x, origin, mirror_y=flipped, dummy=True)
            canvas.rect(METAL1, x + dummy["strips"][0][0], origin, x + dummy["strips"][-1][1], tie_edge)

        # Take every source strip up to an M3 plate over its row on its own
        # vias, so that no narrow bar carries the row's current.
        for k in range(8):
            x = -12 + DAC_PITCH * k + gap / 2
            frame = Frame(canvas, x, origin, False, flipped)
            for index in (0, 2, 4):
                source_feed(frame, centre(unit["strips"][index]), 0.9, METAL3)
        plate = (origin - sign * 0.95, origin + sign * unit["height"])
        canvas.rect(METAL3, -PAIR_RISER[1], plate[0], PAIR_RISER[1], plate[1])
        for side in (-1, 1):
            canvas.vias(VIA2, side * PAIR_RISER[0], plate[0], side * PAIR_RISER[1], plate[1])

    # guard ring sides joined to the tie rows on Metal1
    for x0, y0, x1, y1 in g["pair_ring"]:
        canvas.rect(METAL1, x0 + 0.08, y0 - 0.92, x1 - 0.08, y1 + 0.92)

    # tail risers from both rows down to the tail bar, and out to the switch columns
    top = g["row2"] + 4 + 0.95
    low, high = g["tail_bar"]
    for side in (-1, 1):
        canvas.rect(METAL2, side * PAIR_RISER[0], top, side * PAIR_RISER[1], low)
        canvas.vias(VIA2, side * PAIR_RISER[0], low, side * PAIR_RISER[1], high)
        canvas.rect(METAL3, side * PAIR_RISER[0], low, side * TAIL_RISER[1], high)
        canvas.rect(METAL4, side * TAIL_RISER[0], low, side * TAIL_RISER[1], high)
        canvas.vias(VIA3, side * TAIL_RISER[0], low, side * TAIL_RISER[1], high)
    canvas.label(METAL2, "TAIL", PAIR_RISER[0] + TAIL_WIDTH / 2, (top + low) / 2)

    # strap landings
    landing = -STRAP_LENGTH
    for side, low, high in ((-1, bus[0], bus[2]), (1, bus[1], bus[3])):
        x0, x1 = side * inner, side * outer
        for layer, y0, y1 in (low, high):
            canvas.stack(layer, METAL5, x0, y0, x1, y1)
        canvas.rect(METAL5, x0, low[1], x1, high[2])
        if not low[1] <= landing <= high[2] - 1.5:
            raise SystemExit(f"strap end {landing:.2f} misses the landing {low[1]:.2f} to {high[2]:.2f}")
        canvas.vias(TOPVIA1, x0, max(low[1], landing), x1, high[2])
    print(f"  strap landings from {bus[1][1]:.2f} to {bus[2][2]:.2f}, strap end {landing:.2f}")


# tail DAC

def draw_dac(canvas, devices, g):
    print("drawing the tail DAC")
    unit = devices.info["dac_unit"]
    half = unit["width"] / 2
    strips = unit["strips"]

    # array: dummy ring, unit rows 0 and 1 with one channel each
    rows = {0: {}, 1: {}}
    for c in range(1, 7):
        rows[0][c], rows[1][-c] = SLOT_P[c], SLOT_P[c]
        rows[0][-c], rows[1][c] = SLOT_Q[c], SLOT_Q[c]
    rows[0][0], rows[1][0] = "M0", "IUNIT"
    layout_rows = [
        ("d1", g["d1"], False, None, None),
        ("r1", g["r1"], True, rows[1], g["c1"]),
        ("r0", g["r0"], False, rows[0], g["c0"]),
        ("d0", g["d0"], True, None, None),
    ]
    for name, origin, flipped, nets, channel in layout_rows:
        for c in range(-7, 8):
            mirrored = c < 0
            x = DAC_PITCH * c + (half if mirrored else -half)
            net = nets.get(c) if nets else None
            if net is None:
                draw_mos(canvas, devices, "dac_unit", x, origin, mirror_x=mirrored, mirror_y=flipped,
                         bar_depth=0.7, dummy=True)
                continue
            drain_bus = (METAL3,) + channel[net]
            gate_bus = (METAL3,) + channel["IUNIT"]
            reach = (lambda b: b[1]) if flipped else (lambda b: b[2])
            frame = draw_mos(canvas, devices, "dac_unit", x, origin, mirror_x=mirrored, mirror_y=flipped,
                             stubs=(1,), stub_end=abs(reach(drain_bus) - origin),
                             gate_strip=2, gate_end=abs(reach(gate_bus) - origin))
            land(canvas, frame.gx(centre(strips[1])), drain_bus)
            land(canvas, frame.gx(centre(strips[2])), gate_bus)

            # sources up to the VSS return plate, clear of the tie row
            for index, offset in ((0, -0.2), (2, 0.2)):
                source_feed(frame, centre(strips[index]), 0.37, METAL5, offset)

    # VSS return: a Metal5 plate over the array and a wide strap to the pin
    ring_top, ring_bottom = g["dac_ring"]
    # Two halves keep the plate under the 30 um width that needs slits.
    for side in (-1, 1):
        canvas.rect(METAL5, side * 0.5, ring_bottom[3] - 3.0, side * 22.0, ring_top[1])
    canvas.rect(METAL5, -22.0, ring_bottom[3] - 3.0, 22.0, ring_bottom[3])
    canvas.rect(METAL5, VSS_PIN[0], ring_bottom[3], VSS_PIN[1], g["bottom"] + 0.08)
    canvas.label(METAL5, "VSS", sum(VSS_PIN) / 2, g["bottom"] + 0.5)

    # the ring's own tie to the cell's ring, apart from the return, and the tie rows joined to it
    for side in (-1, 1):
        canvas.rect(METAL1, side * 22.48, ring_top[3] - 0.08, side * 23.32, g["bottom"] + 0.5)
        for tie in g["dac_rows"]:
            canvas.rect(METAL1, side * 22.2, tie[1] + 0.08, side * 22.6, tie[3] - 0.08)

    # channel buses and risers at both ends
    for channel in (g["c0"], g["c1"]):
        for net, (y0, y1) in channel.items():
            reach = RISER_X[net] + SEGMENT_WIDTH[net] / 2
            canvas.rect(METAL3, -reach, y0, reach, y1)

    # segment switches beside the array, halves on each side
    for net, gate, fingers in SWITCHES:
        name = f"dac_switch_{fingers}"
        info = devices.info[name]
        activ, bar = g["switches"][net]
        gate_bus = (METAL3, activ + 6.9, activ + 7.4)
        for side in (-1, 1):
            frame = draw_mos(canvas, devices, name, side * SWITCH_X, activ, mirror_x=side < 0,
                             stubs=range(1, fingers + 1, 2), stub_end=6.0, gate_strip=0, gate_end=7.4)

            # drains straight up to the tail riser over the switch
            for index in range(1, fingers + 1, 2):
                land(canvas, frame.gx(centre(info["strips"][index])), (METAL4, activ + 1.0, activ + 5.0))

            # gate out to its line
            gate_x = frame.gx(centre(info["strips"][0]))
            land(canvas, gate_x, gate_bus)
            line = side * GATE_LINE_X[gate]
            canvas.rect(METAL3, gate_x - side * 0.13, gate_bus[1], line + side * 0.2, gate_bus[2])
            canvas.rect(METAL2, line - 0.2, gate_bus[2], line + 0.2, g["gate_lines"][gate][0])
            canvas.vias(VIA2, line - 0.2, gate_bus[1], line + 0.2, gate_bus[2])
            canvas.vias(VIA2, line - 0.2, g["gate_lines"][gate][0], line + 0.2, g["gate_lines"][gate][1])

            # sources on an M2 bar to the segment riser
            for index in range(0, fingers + 1, 2):
                x = centre(info["strips"][index])
                frame.rect(METAL1, x - 0.13, bar[0] - activ, x + 0.13, 0.0)
                frame.vias(VIA1, x - 0.13, bar[0] - activ, x + 0.13, bar[1] - activ, side_margin=0.03)
            riser = side * RISER_X[net]
            edge = side * (SWITCH_X + info["width"] + 0.13)
            canvas.rect(METAL2, riser - side * SEGMENT_WIDTH[net] / 2, bar[0], edge, bar[1])
            canvas.rect(METAL3, riser - SEGMENT_WIDTH[net] / 2, bar[0], riser + SEGMENT_WIDTH[net] / 2, bar[1])
            for via in (VIA2, VIA3):
                canvas.vias(via, riser - SEGMENT_WIDTH[net] / 2, bar[0], riser + SEGMENT_WIDTH[net] / 2, bar[1])

    # tail riser on Metal4 from the tail bar down over the switches
    lowest = min(activ for activ, _ in g["switches"].values())
    for side in (-1, 1):
        canvas.rect(METAL4, side * TAIL_RISER[0], g["tail_bar"][1], side * TAIL_RISER[1], lowest + 0.5)

    # segment risers on Metal4 from the channels to the switch sources
    for net in SEGMENTS:
        bar = g["switches"][net][1]
        width = SEGMENT_WIDTH[net]
        for side in (-1, 1):
            x = side * RISER_X[net]
            ends = [bar[0], bar[1]] + [y for channel in (g["c0"], g["c1"]) if net in channel for y in channel[net]]
            canvas.rect(METAL4, x - width / 2, min(ends), x + width / 2, max(ends))
            for channel in (g["c0"], g["c1"]):
                if net in channel:
                    canvas.vias(VIA3, x - width / 2, channel[net][0], x + width / 2, channel[net][1])
        canvas.label(METAL4, net, RISER_X[net], sum(bar) / 2)
    x = -RISER_X["IUNIT"]
    canvas.rect(METAL2, x - 0.2, g["c1"]["IUNIT"][1], x + 0.2, g["bottom"])
    for channel in (g["c0"], g["c1"]):
        canvas.vias(VIA2, x - 0.2, channel["IUNIT"][0], x + 0.2, channel["IUNIT"][1])
    canvas.label(METAL2, "IUNIT", x, g["bottom"] + 0.3)

    # switch gate lines across the bottom, with their ports
    for index, (_, gate, _) in enumerate(SWITCHES):
        y0, y1 = g["gate_lines"][gate]
        reach = GATE_LINE_X[gate] + 0.2
        canvas.rect(METAL3, -reach, y0, reach, y1)
        x = -4.0 + 2.0 * index
        canvas.rect(METAL2, x - 0.2, y1, x + 0.2, g["bottom"])
        canvas.vias(VIA2, x - 0.2, y0, x + 0.2, y1)
        canvas.label(METAL2, gate, x, g["bottom"] + 0.3)


# assembly

def build():
    print("building sentank_core")
    fixed = (snap(FIXED_WIDTH), snap(FIXED_LENGTH))
    print(f"fixed capacitor halves {fixed[0]} um by {fixed[1]} um, straps {STRAP_LENGTH:g} um by {STRAP_WIDTH:g} um, "
          f"{STRAP_SPACING:g} um apart")
    g = plan(fixed)
    library, top, canvas = new_cell("sentank_core")

    # kit devices, one PCell at a time
    print("making the kit devices")
    devices = Devices()
    devices.make("pair_unit", "nmos", {"w": "16u", "l": "0.13u", "ng": 4})
    devices.make("pair_dummy", "nmos", {"w": "8u", "l": "0.13u", "ng": 2})
    devices.make("dac_unit", "nmos", {"w": "12u", "l": "0.5u", "ng": 2})
    for _, _, fingers in SWITCHES:
        devices.make(f"dac_switch_{fingers}", "nmos", {"w": f"{6 * fingers}u", "l": "0.13u", "ng": fingers})
    devices.make("bank_switch", "nmos", {"w": "36u", "l": "0.13u", "ng": 9})
    devices.make("bank_cap", "cmim", {"w": "8.4u", "l": "8.4u"})
    devices.make("fixed_cap", "cmim", {"w": f"{fixed[0]}u", "l": f"{fixed[1]}u"})
    devices.make("bank_res", "rhigh", {"w": "0.5u", "l": "18u", "b": 0})

    # substrate ties: ring and rows
    ties = [
        (-EDGE - 1, -1.0, EDGE + 1, 0.0),
        (-EDGE - 1, g["bottom"], EDGE + 1, g["bottom"] + 1),
        (-EDGE - 1, g["bottom"] + 1.5, -EDGE, -1.5),
        (EDGE, g["bottom"] + 1.5, EDGE + 1, -1.5),
    ] + g["ties"]
    names = make_ties(devices, ties)
    devices.load(library)
    for (x0, y0, x1, y1), name in zip(ties, names):
        canvas.place(devices.cells[name], x0, y0)
        if x1 - x0 > 100:
            x0, x1 = -EDGE - 0.92, EDGE + 0.92
        if y1 - y0 > 100:
            y0, y1 = g["bottom"], 0.0
        canvas.rect(METAL1, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
    canvas.label(METAL1, "VSS", -EDGE - 0.5, g["bottom"] + 0.5)

    draw_bank(canvas, devices, g)
    draw_pair(canvas, devices, g)
    draw_dac(canvas, devices, g)

    write(library, top, OUTPUT)


if __name__ == "__main__":
    build()
