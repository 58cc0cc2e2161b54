# Sentank core layout

import math
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "layout")]
from sentank import straps  # noqa: E402
from kit import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2,  # noqa: E402
                 TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, Canvas, Devices, centre, draw_mos, land, snap)

OUTPUT = os.path.join(ROOT, "build", "layout", "sentank_core.gds")

FIXED_SIDE = 15.2

STRAP_LENGTH = straps.LENGTH * 1e6
STRAP_WIDTH = straps.WIDTH * 1e6
STRAP_SPACING = straps.SPACING * 1e6

# bank: bit of each unit per band (top band first) and column, and the M4 track of each column
BAND_BITS = [[3, 3, 3, 3], [2, 2, 2, 2], [0, 1, 1, None], [3, 3, 3, 3]]
TRACKS = [3.4, 4.9, 6.4, 7.9]
BANK_LINE_X = {f"BANK{bit}": -44.0 - 0.8 * bit for bit in range(4)}
BANK_LINE_X.update({f"BANKB{bit}": -47.6 - 0.8 * bit for bit in range(4)})

# tail DAC: segment of each slot pair, so that every segment has its centroid in the middle
SLOT_P = {1: "M3", 2: "MB", 3: "M2", 4: "MB", 5: "M3", 6: "M1"}
SLOT_Q = {1: "MB", 2: "M3", 3: "MB", 4: "M2", 5: "MB", 6: "M3"}
SEGMENTS = ["MB", "M3", "M2", "M1", "M0"]
SWITCHES = [("MB", "DACEN", 10), ("M3", "DAC3", 8), ("M2", "DAC2", 4), ("M1", "DAC1", 2), ("M0", "DAC0", 1)]
RISER_X = {net: 23.4 + 0.8 * index for index, net in enumerate(["IUNIT"] + SEGMENTS)}
GATE_LINE_X = {gate: 37.0 + 0.8 * index for index, (_, gate, _) in enumerate(SWITCHES)}
TAIL_RISER_X = 35.4
DAC_PITCH = 3.0
EDGE = 63.0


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

    # tail DAC array: dummy row, row 1, channels, row 0, dummy row
    g["tail_bar"] = (tie_low - 1 - 1.6, tie_low - 1 - 0.6)
    g["dac_top"] = g["tail_bar"][0] - 1.4
    g["d1"] = g["dac_top"] - 0.6 - 6
    tie_a = g["d1"] - 0.55
    g["ties"].append((-23.0, tie_a - 1, 23.0, tie_a))
    g["r1"] = tie_a - 1 - 0.55
    top = g["r1"] - 6 - 0.9
    g["c1"] = {}
    for net in ["IUNIT", "MB", "M3", "M2", "M1"]:
        g["c1"][net] = (top - 0.5, top)
        top -= 0.9
    top -= 0.3
    g["c0"] = {}
    for net in ["M0", "M1", "M2", "M3", "MB", "IUNIT"]:
        g["c0"][net] = (top - 0.5, top)
        top -= 0.9
    g["r0"] = top + 0.9 - 0.5 - 0.9 - 6
    tie_b = g["r0"] - 0.55
    g["ties"].append((-23.0, tie_b - 1, 23.0, tie_b))
    g["d0"] = tie_b - 1 - 0.55
    top = g["d0"] - 6 - 1.3
    g["gate_lines"] = {}
    for _, gate, _ in SWITCHES:
        g["gate_lines"][gate] = (top - 0.5, top)
        top -= 0.9
    switches_bottom = g["dac_top"] - 0.2 - 9.7 * (len(SWITCHES) - 1) - 9.2
    g["bottom"] = min(top + 0.9 - 0.5 - 0.8 - 1.0, switches_bottom - 0.4 - 1.0)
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

    # fixed capacitor halves, plates swapped: bottom plate to the other strap, top plate to its own
    half = fixed / 2
    for cap_top, side in ((-2.1, 1), (-2.1 - fixed - 1.8, -1)):
        cap_bottom = cap_top - fixed
        canvas.place(devices.cells["fixed_cap"], -half, cap_bottom)
        canvas.rect(METAL5, side * half, cap_bottom - 0.6, side * (outer - 0.4), cap_top + 0.6)
        canvas.vias(TOPVIA1, side * inner, cap_bottom - 0.5, side * (outer - 0.3), cap_top + 0.5)
        canvas.rect(TOPMETAL2, -side * (inner + 1.0), cap_bottom + 0.42, side * (half - 0.42), cap_top - 0.42)
        canvas.vias(TOPVIA2, -half + 0.42, cap_bottom + 0.42, half - 0.42, cap_top - 0.42)

    for band, bits in enumerate(BAND_BITS):
        base = g["bands"][band] - 10
        mim = base + 0.8
        used = sorted({bit for bit in bits if bit is not None}, reverse=True)
        gate_rows = {bit: (base + 1.5 + 0.65 * k, base + 1.9 + 0.65 * k) for k, bit in enumerate(used)}
        bias_rows = {bit: (base + 0.2 + 0.65 * k, base + 0.6 + 0.65 * k) for k, bit in enumerate(used)}
        join_x = {bit: 40.78 + 0.97 * k for k, bit in enumerate(used)}
        last = max(j for j, bit in enumerate(bits) if bit is not None)
        far = g["cap_start"] + 10 * last + cap

        # node plates of the band on TopMetal2, joined in the strap columns
        for side in (-1, 1):
            canvas.rect(TOPMETAL2, side * (outer - 1.0), mim + 0.42, side * (far - 0.42), mim + cap - 0.42)

        gate_xs = {bit: [] for bit in used}
        bias_tops = {bit: -math.inf for bit in used}
        for j, bit in enumerate(bits):
            if bit is None:
                continue
            track = base + TRACKS[j]
            edge = g["cap_start"] + 10 * j

            # unit capacitors, OUTP on the left and OUTN on the right
            for side in (-1, 1):
                canvas.place(devices.cells["bank_cap"], side * edge - (cap if side < 0 else 0), mim)
                canvas.vias(TOPVIA2, side * (edge + 0.42), mim + 0.42, side * (edge + cap - 0.42), mim + cap - 0.42)

            # switch in the middle, gate down, node A strips up to a bar, node B strips on M2
            left = -10.5 + 7 * j - switch["width"] / 2
            right = left + switch["width"]
            activ_top = base + 7.3
            frame = draw_mos(canvas, devices, "bank_switch", left, activ_top, mirror_y=True,
                             bar=range(0, 10, 2), stubs=range(1, 10, 2), stub_end=switch["height"],
                             gate_strip=4, gate_end=activ_top - gate_rows[bit][0])
            frame.rect(METAL1, -0.6, -0.25, strips[8][1], -0.85)
            frame.rect(METAL2, strips[1][0], 1.7, switch["width"] + 0.6, 2.3)
            a_x, a_y = left - 0.35, activ_top + 0.55
            b_x, b_y = right + 0.35, activ_top - 2.0
            canvas.rect(VIA1, a_x - 0.095, a_y - 0.095, a_x + 0.095, a_y + 0.095)
            canvas.rect(METAL2, a_x - 0.2, a_y - 0.3, a_x + 0.2, a_y + 0.3)
            for x, y in ((a_x, a_y), (b_x, b_y)):
                canvas.vias(VIA2, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
                canvas.rect(METAL3, x - 0.2, min(y, track) - 0.4, x + 0.2, max(y, track) + 0.4)
                canvas.vias(VIA3, x - 0.2, track - 0.4, x + 0.2, track + 0.4)
            gate_x = frame.gx(centre(strips[4]))
            canvas.vias(VIA2, gate_x - 0.13, gate_rows[bit][0], gate_x + 0.13, gate_rows[bit][1], side_margin=0.03)
            gate_xs[bit].append(gate_x)

            # M4 tracks from the bottom plates to the switch nodes
            for side, end in ((-1, a_x + 0.2), (1, b_x - 0.2)):
                reach = max(edge, 22.6)
                canvas.rect(METAL4, side * reach, track - 0.4, end, track + 0.4)
                canvas.vias(VIA4, side * (edge - 0.39), track - 0.4, side * (edge - 0.2), track + 0.4, side_margin=0)

            # bias resistors, switch node at the inner head
            for side in (-1, 1):
                if side < 0:
                    canvas.place(devices.cells["bank_res"], -22.5, track - 0.25, rotation=math.pi / 2)
                else:
                    canvas.place(devices.cells["bank_res"], 22.5, track + 0.25, rotation=-math.pi / 2)
                near, head = side * 22.22, side * 40.78
                canvas.stack(METAL1, METAL4, near - 0.2, track - 0.25, near + 0.2, track + 0.25)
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
            bias_x = BANK_LINE_X[f"BANKB{bit}"]
            canvas.rect(METAL3, bias_x - 0.2, low, join_x[bit] + 0.2, high)
            canvas.vias(VIA2, bias_x - 0.2, low, bias_x + 0.2, high)
            gate_x = BANK_LINE_X[f"BANK{bit}"]
            low, high = gate_rows[bit]
            canvas.rect(METAL3, gate_x - 0.2, low, max(gate_xs[bit]) + 0.2, high)
            canvas.vias(VIA2, gate_x - 0.2, low, gate_x + 0.2, high)

    # vertical lines to the ports on the bottom edge
    for net, x in BANK_LINE_X.items():
        bit = int(net[-1])
        rows = [band for band, bits in enumerate(BAND_BITS) if bit in bits]
        top = g["bands"][rows[0]] - 10 + 2.5
        canvas.rect(METAL2, x - 0.2, top, x + 0.2, g["bottom"])
        canvas.label(METAL2, net, x, g["bottom"] + 0.3)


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
            draw_mos(canvas, devices, "pair_unit", x, origin, mirror_y=flipped, bar=(0, 2, 4), stubs=(1, 3),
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

        # tail bar on Metal1 and Metal2 out to the risers
        y0, y1 = origin - sign * 0.3, origin - sign * 0.9
        canvas.rect(METAL1, -12 + gap / 2 - 0.1, y0, 12 - gap / 2 + 0.1, y1)
        canvas.rect(METAL2, -16.7, y0, 16.7, y1)
        canvas.vias(VIA1, -12 + gap / 2, y0, 12 - gap / 2, y1)

    # tail risers down to the DAC switches
    top = g["row2"] + 4 + 0.9
    for side in (-1, 1):
        canvas.rect(METAL2, side * 16.3, top, side * 16.7, g["tail_bar"][0])
        canvas.vias(VIA2, side * 16.3, g["tail_bar"][0], side * 16.7, g["tail_bar"][1])
        canvas.rect(METAL3, side * 16.3, g["tail_bar"][0], side * (TAIL_RISER_X + 0.4), g["tail_bar"][1])
        canvas.vias(VIA3, side * (TAIL_RISER_X - 0.4), g["tail_bar"][0], side * (TAIL_RISER_X + 0.4), g["tail_bar"][1])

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
                             bar=(0, 2), bar_depth=0.7, stubs=(1,), stub_end=abs(reach(drain_bus) - origin),
                             gate_strip=2, gate_end=abs(reach(gate_bus) - origin))
            land(canvas, frame.gx(centre(strips[1])), drain_bus)
            land(canvas, frame.gx(centre(strips[2])), gate_bus)

    # channel buses and risers at both ends
    for channel in (g["c0"], g["c1"]):
        for net, (y0, y1) in channel.items():
            reach = RISER_X[net] + 0.2
            canvas.rect(METAL3, -reach, y0, reach, y1)
    for side in (-1, 1):
        canvas.rect(METAL1, side * 22.45, g["ties"][3][3] - 0.1, side * 22.95, g["bottom"] + 0.5)

    # segment switches beside the array, halves on each side
    top = g["dac_top"] - 0.2
    bars = {}
    for net, gate, fingers in SWITCHES:
        name = f"dac_switch_{fingers}"
        info = devices.info[name]
        activ = top - 2.3 - 6
        bars[net] = (activ - 0.9, activ - 0.3)
        tail_bus = (METAL3, activ + 6.9, activ + 7.4)
        gate_bus = (METAL3, activ + 7.8, activ + 8.3)
        for side in (-1, 1):
            frame = draw_mos(canvas, devices, name, side * 29.0, activ, mirror_x=side < 0,
                             bar=range(0, fingers + 1, 2), stubs=range(1, fingers + 1, 2), stub_end=7.4,
                             gate_strip=0, gate_end=8.3)
            for index in range(1, fingers + 1, 2):
                land(canvas, frame.gx(centre(info["strips"][index])), tail_bus)
            gate_x = frame.gx(centre(info["strips"][0]))
            land(canvas, gate_x, gate_bus)
            canvas.rect(METAL3, frame.gx(centre(info["strips"][1])) - side * 0.13, tail_bus[1],
                        side * (TAIL_RISER_X + 0.4), tail_bus[2])
            canvas.vias(VIA3, side * (TAIL_RISER_X - 0.4), tail_bus[1], side * (TAIL_RISER_X + 0.4), tail_bus[2])
            canvas.rect(METAL3, gate_x - side * 0.13, gate_bus[1], side * (GATE_LINE_X[gate] + 0.2), gate_bus[2])
            canvas.rect(METAL2, side * (GATE_LINE_X[gate] - 0.2), gate_bus[2], side * (GATE_LINE_X[gate] + 0.2),
                        g["gate_lines"][gate][0])
            canvas.vias(VIA2, side * (GATE_LINE_X[gate] - 0.2), gate_bus[1], side * (GATE_LINE_X[gate] + 0.2),
                        gate_bus[2])
            canvas.vias(VIA2, side * (GATE_LINE_X[gate] - 0.2), g["gate_lines"][gate][0],
                        side * (GATE_LINE_X[gate] + 0.2), g["gate_lines"][gate][1])
            riser = side * RISER_X[net]
            canvas.rect(METAL1, riser - side * 0.2, bars[net][0], side * (29.0 + info["width"]), bars[net][1])
            canvas.rect(VIA1, riser - 0.095, sum(bars[net]) / 2 - 0.095, riser + 0.095, sum(bars[net]) / 2 + 0.095)
        top = activ - 0.9 - 0.5

    # tail riser on Metal4 from the pair's tail bar down the switch column
    for side in (-1, 1):
        canvas.rect(METAL4, side * (TAIL_RISER_X - 0.4), g["tail_bar"][1], side * (TAIL_RISER_X + 0.4),
                    top + 0.5 + 0.9 + 6.9)

    # segment risers from the channels to the switch sources
    for net in SEGMENTS:
        for side in (-1, 1):
            x = side * RISER_X[net]
            high = max(g["c1"][net][1] if net in g["c1"] else g["c0"][net][1], bars[net][1])
            canvas.rect(METAL2, x - 0.2, high, x + 0.2, min(bars[net][0], g["c0"][net][0]))
            for channel in (g["c0"], g["c1"]):
                if net in channel:
                    canvas.vias(VIA2, x - 0.2, channel[net][0], x + 0.2, channel[net][1])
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
    fixed = snap(FIXED_SIDE)
    print(f"fixed capacitor {fixed} um square, straps {STRAP_LENGTH:g} um by {STRAP_WIDTH:g} um, "
          f"{STRAP_SPACING:g} um apart")
    g = plan(fixed)
    library = gdstk.Library("sentank", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("sentank_core")
    library.add(top)
    canvas = Canvas(top)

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
    devices.make("fixed_cap", "cmim", {"w": f"{fixed}u", "l": f"{fixed}u"})
    devices.make("bank_res", "rhigh", {"w": "0.5u", "l": "18u", "b": 0})

    # substrate ties: ring and rows
    ties = [
        (-EDGE - 1, -1.0, EDGE + 1, 0.0),
        (-EDGE - 1, g["bottom"], EDGE + 1, g["bottom"] + 1),
        (-EDGE - 1, g["bottom"] + 1.5, -EDGE, -1.5),
        (EDGE, g["bottom"] + 1.5, EDGE + 1, -1.5),
    ] + g["ties"]
    names = []
    for x0, y0, x1, y1 in ties:
        width, length = snap(x1 - x0), snap(y1 - y0)
        name = f"tie_{round(width * 1000)}_{round(length * 1000)}"
        devices.make(name, "ptap1", {"w": f"{width}u", "l": f"{length}u"})
        names.append(name)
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

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


if __name__ == "__main__":
    build()
