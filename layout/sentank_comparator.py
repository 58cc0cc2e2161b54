# Sentank comparator layout

import os
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "layout")]
from kit import (METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, Devices, centre,  # noqa: E402
                 draw_mos, land, snap, standard_cells, write, new_cell)

OUTPUT = os.path.join(ROOT, "build", "layout", "sentank_comparator.gds")

NWELL = (31, 0)

# input pair: slot pitch, active slots (row 1, row 2) and dummy slot
PAIR_PITCH = 1.8
PAIR_ROWS = {1: {-2: "A", -1: "B", 1: "B", 2: "A"}, 2: {-2: "B", -1: "A", 1: "A", 2: "B"}}
DUMMY_SLOT = 3

# columns beside the pair, right side (the left side mirrors them)
TAIL_RISER_X = 5.6
INPUT_RISER_X = 6.3
DRAIN_RISER_X = 7.0
NTAP_X = (6.0, 7.0)
CLOCK_LINE_X = 7.6

# The row 2 X bus is the only drain bus beside the tail switch, so its bar keeps well clear.
TAIL_GAP = 1.2
SUPPLY_LINE_X = 6.5
RING_X = (8.0, 9.0)
NWELL_X = 7.3

# regeneration and reset columns, right side, left edge of Activ
REGEN_X = 1.54
RESET_R_X = 2.9
RESET_Y_X = 4.3

# track changes of the cross lines, either side of the axis, and the inner ends of the
# reset clock line at the S and R reset gates
TWIST_X = 0.4
CLOCK_END_X = 3.3

# standard cells: name, instance, left edge and whether mirrored, in a row flipped so VSS
# faces the NMOS; the two NORs mirror each other so that S and R reach them alike, and the
# two buffers stand CELL_GAP off them so that S and R meet neither buffer's pins
CELL_GAP = 2.4
CELLS = [("sg13g2_buf_2", "xck", -4.32 - CELL_GAP, False), ("sg13g2_nor2_1", "xl2", -1.92, False),
         ("sg13g2_nor2_1", "xl1", 0.0, True), ("sg13g2_buf_1", "xout", 1.92 + CELL_GAP, False)]
CELL_WIDTH = {"sg13g2_buf_2": 2.4, "sg13g2_nor2_1": 1.92, "sg13g2_buf_1": 1.92}
CELL_HEIGHT = 3.78

# wires and via pads on Metal2 and Metal3, wide enough for the minimum area
WIRE = 0.4
PAD = 0.4
PSD = (14, 0)


# floorplan

def plan():
    """Vertical position of every row and line, bottom edge at y = 0."""
    g = {}
    g["ring_bottom"] = (0.0, 1.0)
    g["cells_bottom"] = 1.8
    g["cells_top"] = g["cells_bottom"] + CELL_HEIGHT
    g["vss_rail"] = (g["cells_top"] - 0.22, g["cells_top"] + 0.22)
    g["vdd_rail"] = (g["cells_bottom"] - 0.22, g["cells_bottom"] + 0.22)

    # NMOS row, then the low cross track, the clock line and the high cross track
    g["nmos"] = g["cells_top"] + 0.72
    g["low_track"] = (g["nmos"] + 2.3, g["nmos"] + 2.7)
    g["clock_line"] = (g["nmos"] + 3.0, g["nmos"] + 3.4)
    g["high_track"] = (g["nmos"] + 3.7, g["nmos"] + 4.1)
    g["nwell_bottom"] = g["nmos"] + 2.7
    g["pmos"] = g["nmos"] + 4.5

    # pair: drain buses, row 1, gate channel, row 2, drain buses
    top = g["pmos"] + 4
    g["y_bus1"] = (top + 0.6, top + 1.1)
    g["x_bus1"] = (top + 1.5, top + 2.0)
    g["tail_bar1"] = (top + 2.2, top + 2.8)
    g["row1"] = top + 3.1
    channel = g["row1"] + 4 + 0.9
    g["gate_buses"] = [(channel + 0.9 * k, channel + 0.9 * k + 0.5) for k in range(4)]
    g["row2"] = g["gate_buses"][-1][1] + 0.9
    top = g["row2"] + 4
    g["tail_bar2"] = (top + 0.3, top + 0.9)
    g["y_bus2"] = (top + 1.1, top + 1.6)
    g["x_bus2"] = (top + 2.0, top + 2.5)

    # tail switch, its clock line, the tie row and the ring
    g["tail_bar"] = (g["x_bus2"][1] + TAIL_GAP, g["x_bus2"][1] + TAIL_GAP + 0.6)
    g["tail"] = g["tail_bar"][1] + 0.3
    g["tail_clock"] = (g["tail"] + 4.8, g["tail"] + 5.2)
    g["ntap_row"] = (g["tail"] + 5.5, g["tail"] + 6.5)
    g["nwell_top"] = g["ntap_row"][1] + 0.3
    g["ring_top"] = (g["nwell_top"] + 0.4, g["nwell_top"] + 1.4)
    return g


def via_stack(canvas, x, y, top):
    """Vias from Metal1 up to top at one point, with pads on the metals between."""
    x, y = snap(x), snap(y)
    layers = [METAL1, METAL2, METAL3, METAL4]
    vias = [VIA1, VIA2, VIA3]
    half = PAD / 2
    for level in range(layers.index(top)):
        canvas.rect(vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        canvas.rect(layers[level + 1], x - half, y - half, x + half, y + half)


def wire(canvas, layer, points):
    """A Manhattan path of rectangles WIRE wide through the points."""
    half = WIRE / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        canvas.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def stub(frame, strips, index, height, end):
    """Via1 column on one strip and an M2 stub from Activ out to end, in the device frame.

    A stub that leaves on the source side (end < 0) stops short of the gate side,
    so that it keeps clear of a gate line that arrives there.
    """
    middle = centre(strips[index])
    top = height - 0.25 if end < 0 else height
    frame.rect(METAL1, middle - 0.13, 0, middle + 0.13, height)
    frame.vias(VIA1, middle - 0.13, 0.05, middle + 0.13, top - 0.05, side_margin=0.03)
    frame.rect(METAL2, middle - 0.13, top if end < 0 else 0, middle + 0.13, end)


def slot_x(slot, width):
    """Origin of a unit in a pair slot; units left of the axis are mirrored."""
    middle = PAIR_PITCH * (slot - 0.5 if slot > 0 else slot + 0.5)
    return (middle + width / 2, True) if slot < 0 else (middle - width / 2, False)


# input pair

def draw_pair(canvas, devices, g):
    print("drawing the input pair")
    unit = devices.info["pair_unit"]
    strips, height = unit["strips"], unit["height"]
    buses = g["gate_buses"]
    gate_bus = {(1, "A"): buses[0], (1, "B"): buses[1], (2, "A"): buses[2], (2, "B"): buses[3]}
    drain_bus = {(1, "A"): g["x_bus1"], (1, "B"): g["y_bus1"], (2, "A"): g["x_bus2"], (2, "B"): g["y_bus2"]}
    reach = 0.0

    # rows: row 1 gates up, row 2 mirrored with gates down, drains outward past the tail bars
    for row, origin, flipped in ((1, g["row1"], False), (2, g["row2"] + 4, True)):
        sign = -1 if flipped else 1
        for slot, device in PAIR_ROWS[row].items():
            x, mirrored = slot_x(slot, unit["width"])
            gate_y = gate_bus[row, device]
            drain_y = drain_bus[row, device]
            gate_far = gate_y[1] if not flipped else gate_y[0]
            drain_far = drain_y[0] if not flipped else drain_y[1]
            frame = draw_mos(canvas, devices, "pair_unit", x, origin, mirror_x=mirrored, mirror_y=flipped,
                             bar=(0,), bar_depth=0.35, gate_strip=0, gate_end=sign * (gate_far - origin))
            stub(frame, strips, 1, height, sign * (drain_far - origin))
            land(canvas, frame.gx(centre(strips[1])), (METAL3,) + drain_y)
            land(canvas, frame.gx(centre(strips[0])), (METAL3,) + gate_y)
            reach = max(reach, abs(frame.gx(centre(strips[0]))) + 0.25, abs(frame.gx(centre(strips[1]))) + 0.25)

        # dummies at the row ends, every terminal on the gate bar and out to the NWell ties
        for slot in (-DUMMY_SLOT, DUMMY_SLOT):
            x, mirrored = slot_x(slot, unit["width"])
            frame = draw_mos(canvas, devices, "pair_unit", x, origin, mirror_x=mirrored, mirror_y=flipped)
            for left, right in strips:
                frame.rect(METAL1, left, height - 0.1, right, height + 0.48)
            frame.rect(METAL1, strips[0][0], height + 0.22, strips[-1][1], height + 0.48)
            side = -1 if slot < 0 else 1
            canvas.rect(METAL1, frame.gx(strips[-1][1]), frame.gy(height + 0.22), side * (NTAP_X[0] + 0.2),
                        frame.gy(height + 0.48))

        # one pSD over the row, so the gaps between units hold no narrow pSD space
        outer = slot_x(DUMMY_SLOT, unit["width"])[0] + unit["width"] + 0.18
        canvas.rect(PSD, -outer, origin - sign * 0.3, outer, origin + sign * (height + 0.3))

        # tail bar on Metal1 under every source strip, out to the risers
        y0, y1 = g["tail_bar1"] if row == 1 else g["tail_bar2"]
        canvas.rect(METAL1, -TAIL_RISER_X - 0.2, y0, TAIL_RISER_X + 0.2, y1)
    print(f"  pair stubs reach {reach:.2f} um from the axis")

    # gate buses: INN on 0 and 2 out to the left riser, INP on 1 and 3 to the right
    for index, (y0, y1) in enumerate(buses):
        side = -1 if index % 2 == 0 else 1
        canvas.rect(METAL3, side * (INPUT_RISER_X + 0.2), y0, -side * reach, y1)
    for side, low, high, net in ((-1, buses[0], buses[2], "INN"), (1, buses[1], buses[3], "INP")):
        x = side * INPUT_RISER_X
        canvas.rect(METAL2, x - 0.2, low[0], x + 0.2, high[1])
        for y0, y1 in (low, high):
            canvas.vias(VIA2, x - 0.2, y0, x + 0.2, y1)
        canvas.label(METAL2, net, x, (low[1] + high[0]) / 2)

    # drain buses: X out to the left riser, Y to the right
    # Both risers span all four buses, so that X and Y run the same length past the same neighbours.
    riser = (min(g["x_bus1"][0], g["y_bus1"][0]), max(g["x_bus2"][1], g["y_bus2"][1]))
    for side, low, high in ((-1, g["x_bus1"], g["x_bus2"]), (1, g["y_bus1"], g["y_bus2"])):
        x = side * DRAIN_RISER_X
        for y0, y1 in (low, high):
            canvas.rect(METAL3, x + side * 0.2, y0, -side * reach, y1)
            canvas.vias(VIA2, x - 0.2, y0, x + 0.2, y1)
        canvas.rect(METAL2, x - 0.2, riser[0], x + 0.2, riser[1])

    # tail risers from the row 1 bar to the tail switch bar
    for side in (-1, 1):
        x = side * TAIL_RISER_X
        canvas.rect(METAL2, x - 0.2, g["tail_bar1"][0], x + 0.2, g["tail_bar"][1])
        for y0, y1 in (g["tail_bar1"], g["tail_bar2"], g["tail_bar"]):
            canvas.vias(VIA1, x - 0.2, y0, x + 0.2, y1)


# tail switch

def draw_tail(canvas, devices, g):
    print("drawing the tail switch")
    info = devices.info["tail"]
    strips, height = info["strips"], info["height"]
    x = -info["width"] / 2
    origin = g["tail"]
    draw_mos(canvas, devices, "tail", x, origin, bar=(1, 3), bar_depth=0.35, stubs=(0, 2, 4),
             stub_end=g["ntap_row"][1] - 0.2 - origin, gate_strip=1, gate_end=g["tail_clock"][1] - origin)
    canvas.rect(METAL1, -TAIL_RISER_X - 0.2, g["tail_bar"][0], TAIL_RISER_X + 0.2, g["tail_bar"][1])

    # sources up to the tie row, gate to the tail clock line
    for index in (0, 2, 4):
        middle = x + centre(strips[index])
        canvas.vias(VIA1, middle - 0.13, g["ntap_row"][0] + 0.2, middle + 0.13, g["ntap_row"][1] - 0.2,
                    side_margin=0.03)
    gate_x = x + centre(strips[1])
    land(canvas, gate_x, (METAL3,) + g["tail_clock"])
    canvas.rect(METAL3, -CLOCK_LINE_X - 0.2, g["tail_clock"][0], CLOCK_LINE_X + 0.2, g["tail_clock"][1])
    print(f"  tail gate at x = {gate_x:.2f}")


# regeneration and reset

def draw_regeneration(canvas, devices, g):
    print("drawing the regeneration and reset devices")
    p_info, n_info, r_info = devices.info["regen_p"], devices.info["regen_n"], devices.info["reset"]
    strips = p_info["strips"]
    nmos, pmos = g["nmos"], g["pmos"]
    pmos_top = pmos + p_info["height"]
    low, high = g["low_track"], g["high_track"]
    clock_x = []
    gate_lines = []

    # The X and Y stubs both rise to the top of the farther row 1 bus, so that they are equally long.
    bus_top = max(g["x_bus1"][1], g["y_bus1"][1])

    # S on the left, R on the right; each side's outer strip is its gate line
    for side, bus in ((-1, g["x_bus1"]), (1, g["y_bus1"])):
        mirrored = side < 0
        x = side * REGEN_X

        # NMOS: drain line up to the PMOS top, gate line up to the PMOS gate bar
        frame = draw_mos(canvas, devices, "regen_n", x, nmos, mirror_x=mirrored, bar=(1,), bar_depth=0.6,
                         stubs=(0,), stub_end=pmos_top - nmos, gate_strip=1,
                         gate_end=pmos - 0.2 - nmos)
        drain_x = frame.gx(centre(strips[0]))
        gate_lines.append(frame.gx(centre(strips[1])))

        # PMOS flipped, gate bar down onto the gate line, source up to its drain bus
        frame = draw_mos(canvas, devices, "regen_p", x, pmos_top, mirror_x=mirrored, mirror_y=True,
                         gate_strip=1, gate_end=p_info["height"] + 0.6)
        stub(frame, strips, 0, p_info["height"], p_info["height"])
        stub(frame, strips, 1, p_info["height"], -(bus_top - pmos_top))
        land(canvas, frame.gx(centre(strips[1])), (METAL3,) + bus)

        # reset of S or R beside it, drain up to the low track
        frame = draw_mos(canvas, devices, "reset", side * RESET_R_X, nmos, mirror_x=mirrored, bar=(1,),
                         bar_depth=0.6, stubs=(0,), stub_end=low[1] - nmos, gate_strip=1,
                         gate_end=g["clock_line"][1] - nmos)
        reset_x = frame.gx(centre(r_info["strips"][0]))
        clock_x.append(frame.gx(centre(r_info["strips"][1])))

        # own half of the cross line: reset and drain on the low track, in to the twist
        canvas.rect(METAL3, reset_x + side * 0.2, low[0], side * (TWIST_X - 0.2), low[1])
        land(canvas, reset_x, (METAL3,) + low)
        land(canvas, drain_x, (METAL3,) + low)

        # reset of X or Y at the outside, mirrored so its drain faces out and rises to the drain bus
        frame = draw_mos(canvas, devices, "reset", side * (RESET_Y_X + r_info["width"]), nmos,
                         mirror_x=not mirrored, bar=(1,), bar_depth=0.6, stubs=(0,), stub_end=bus_top - nmos,
                         gate_strip=1, gate_end=g["clock_line"][1] - nmos)
        land(canvas, frame.gx(centre(r_info["strips"][0])), (METAL3,) + bus)
        clock_x.append(frame.gx(centre(r_info["strips"][1])))

    # Twist the cross lines on the axis. S runs on the low track left of it and on the high
    # track right of it, and R the mirror, so that S and R pass the NMOS and the PMOS side over
    # equal lengths. S changes track on Metal2, and R on Metal4 after bridging S.
    left_gate, right_gate = gate_lines
    canvas.rect(METAL2, -TWIST_X - 0.2, low[0], -TWIST_X + 0.2, high[1])
    for y0, y1 in (low, high):
        canvas.vias(VIA2, -TWIST_X - 0.2, y0, -TWIST_X + 0.2, y1)
    canvas.rect(METAL3, -TWIST_X - 0.2, high[0], right_gate + 0.2, high[1])
    land(canvas, right_gate, (METAL3,) + high)
    bridge = -TWIST_X - 0.85
    canvas.rect(METAL3, left_gate - 0.2, high[0], bridge + 0.4, high[1])
    land(canvas, left_gate, (METAL3,) + high)
    canvas.vias(VIA3, bridge, high[0], bridge + 0.4, high[1])
    canvas.rect(METAL4, bridge, high[0], TWIST_X + 0.2, high[1])
    canvas.rect(METAL4, TWIST_X - 0.2, low[0], TWIST_X + 0.2, high[1])
    canvas.vias(VIA3, TWIST_X - 0.2, low[0], TWIST_X + 0.2, low[1])

    # Stop the reset clock line at the reset gates, so that it runs beside neither cross line.
    for side in (-1, 1):
        canvas.rect(METAL3, side * (CLOCK_LINE_X + 0.2), g["clock_line"][0], side * CLOCK_END_X,
                    g["clock_line"][1])
    for x in clock_x:
        land(canvas, x, (METAL3,) + g["clock_line"])
    print(f"  S and R drain lines {REGEN_X + centre(strips[0]):.2f} um off the axis, "
          f"NMOS {n_info['width']:.2f} um wide")


# latch and clock buffer

def draw_cells(canvas, cells, g):
    print("placing the kit cells")
    top = g["cells_top"]
    origin = {}
    for name, instance, left, mirrored in CELLS:
        if mirrored:
            right = left + CELL_WIDTH[name]
            canvas.place(cells[name], right, top, mirror_x=True, mirror_y=True)
            origin[instance] = (right, -1)
        else:
            canvas.place(cells[name], left, top, mirror_y=True)
            origin[instance] = (left, 1)

    def pin(instance, x, y):
        edge, sign = origin[instance]
        return snap(edge + sign * x), snap(top - y)

    # Q on Metal3: NOR xl1 output to NOR xl2 input B and the output buffer
    q_out, q_nor, q_buf = pin("xl1", 1.41, 2.68), pin("xl2", 1.41, 1.685), pin("xout", 0.48, 2.095)
    for point in (q_out, q_nor, q_buf):
        via_stack(canvas, *point, METAL3)
    wire(canvas, METAL3, [q_nor, (q_nor[0], q_out[1]), (q_buf[0], q_out[1]), q_buf])

    # QB on Metal2: NOR xl2 output to NOR xl1 input B
    qb_out, qb_nor = pin("xl2", 1.02, 0.91), pin("xl1", 1.41, 1.685)
    for point in (qb_out, qb_nor):
        via_stack(canvas, *point, METAL2)
    wire(canvas, METAL2, [qb_out, (qb_nor[0], qb_out[1]), qb_nor])

    # S and R on Metal3 from the regeneration drain lines down to the NOR inputs A
    drain = REGEN_X + 0.15
    turn = top - 1.2
    for instance, side in (("xl2", -1), ("xl1", 1)):
        target = pin(instance, 0.515, 1.685)
        start = (side * drain, g["nmos"] + 0.25)
        via_stack(canvas, *target, METAL3)
        canvas.vias(VIA2, start[0] - 0.13, start[1] - 0.2, start[0] + 0.13, start[1] + 0.2, side_margin=0.03)
        wire(canvas, METAL3, [start, (start[0], turn), (target[0], turn), target])

    # clock buffer: CLK in on Metal2, CLKB out on Metal3 to the left clock line at the edge
    clk = pin("xck", 1.945, 1.68)
    via_stack(canvas, *clk, METAL2)
    wire(canvas, METAL2, [clk, (clk[0], 0.5)])
    canvas.label(METAL2, "CLK", clk[0], 0.6)
    clkb = pin("xck", 1.105, 1.05)
    via_stack(canvas, *clkb, METAL3)
    wire(canvas, METAL3, [clkb, (-CLOCK_LINE_X, clkb[1])])
    canvas.vias(VIA3, -CLOCK_LINE_X - 0.2, clkb[1] - 0.2, -CLOCK_LINE_X + 0.2, clkb[1] + 0.2)
    g["clock_start"] = clkb[1] - 0.2

    # output buffer to the OUT port
    out = pin("xout", 1.45, 2.6)
    via_stack(canvas, *out, METAL2)
    wire(canvas, METAL2, [out, (out[0], 0.5)])
    canvas.label(METAL2, "OUT", out[0], 0.6)


# supplies, wells and ties

def draw_supplies(canvas, devices, g):
    print("drawing the wells, ties and supplies")
    y0, y1 = g["ring_bottom"][0], g["ring_top"][1]

    # ring of substrate ties round the block, on VSS
    ring = [
        (-RING_X[1], y0, RING_X[1], g["ring_bottom"][1]),
        (-RING_X[1], g["ring_top"][0], RING_X[1], y1),
        (-RING_X[1], g["ring_bottom"][1] + 0.5, -RING_X[0], g["ring_top"][0] - 0.5),
        (RING_X[0], g["ring_bottom"][1] + 0.5, RING_X[1], g["ring_top"][0] - 0.5),
    ]
    for (x0, b0, x1, b1), name in zip(ring, tie_names(ring, "ptap")):
        canvas.place(devices.cells[name], x0, b0)
    canvas.rect(METAL1, -RING_X[1] + 0.08, y0 + 0.08, RING_X[1] - 0.08, g["ring_bottom"][1] - 0.08)
    canvas.rect(METAL1, -RING_X[1] + 0.08, g["ring_top"][0] + 0.08, RING_X[1] - 0.08, y1 - 0.08)
    for side in (-1, 1):
        canvas.rect(METAL1, side * (RING_X[0] + 0.08), y0 + 0.08, side * (RING_X[1] - 0.08), y1 - 0.08)
    canvas.label(METAL1, "VSS", 0, sum(g["ring_bottom"]) / 2)

    # VSS rail of the kit cells across to the ring, VDD rail out to the supply lines
    canvas.rect(METAL1, -RING_X[0] - 0.1, g["vss_rail"][0], RING_X[0] + 0.1, g["vss_rail"][1])
    canvas.rect(METAL1, -SUPPLY_LINE_X - 0.3, g["vdd_rail"][0], SUPPLY_LINE_X + 0.3, g["vdd_rail"][1])

    # NWell of the PMOS with tie columns beside the pair and a tie row over the tail switch
    canvas.rect(NWELL, -NWELL_X, g["nwell_bottom"], NWELL_X, g["nwell_top"])
    column = (g["pmos"], g["ntap_row"][0] - 0.3)
    taps = [(-NTAP_X[1], column[0], -NTAP_X[0], column[1]), (NTAP_X[0], column[0], NTAP_X[1], column[1]),
            (-NTAP_X[1], g["ntap_row"][0], NTAP_X[1], g["ntap_row"][1])]
    for (x0, b0, x1, b1), name in zip(taps, tie_names(taps, "ntap")):
        canvas.place(devices.cells[name], x0, b0)
        canvas.rect(METAL1, x0 + 0.08, b0 + 0.18, x1 - 0.08, b1 - 0.18)
    for side in (-1, 1):
        canvas.rect(METAL1, side * (NTAP_X[0] + 0.08), column[0] + 0.18, side * (NTAP_X[1] - 0.08),
                    g["ntap_row"][1] - 0.18)
    canvas.label(METAL1, "VDD", 0, sum(g["ntap_row"]) / 2)

    # supply lines from the kit cells' VDD rail up to the tie columns
    for side in (-1, 1):
        x = side * SUPPLY_LINE_X
        bottom, top = sum(g["vdd_rail"]) / 2, column[0] + 0.5
        canvas.rect(METAL2, x - 0.2, bottom - 0.2, x + 0.2, top + 0.2)
        canvas.vias(VIA1, x - 0.2, bottom - 0.2, x + 0.2, bottom + 0.2)
        canvas.vias(VIA1, x - 0.2, top - 0.2, x + 0.2, top + 0.2)

    # clock lines on Metal4 at both edges, from the buffer's row up to the tail clock line
    for side in (-1, 1):
        x = side * CLOCK_LINE_X
        canvas.rect(METAL4, x - 0.2, g["clock_start"], x + 0.2, g["tail_clock"][1])
        for y0, y1 in (g["clock_line"], g["tail_clock"]):
            canvas.vias(VIA3, x - 0.2, y0, x + 0.2, y1)


def tie_names(boxes, kind):
    return [f"{kind}_{round(snap(x1 - x0) * 1000)}_{round(snap(y1 - y0) * 1000)}" for x0, y0, x1, y1 in boxes]


# assembly

def build():
    print("building sentank_comparator")
    g = plan()
    library, top, canvas = new_cell("sentank_comparator")

    # kit devices, one PCell at a time
    print("making the kit devices")
    devices = Devices()
    devices.make("pair_unit", "pmos", {"w": "4u", "l": "0.5u", "ng": 1})
    devices.make("tail", "pmos", {"w": "16u", "l": "0.13u", "ng": 4})
    devices.make("regen_p", "pmos", {"w": "4u", "l": "0.13u", "ng": 1})
    devices.make("regen_n", "nmos", {"w": "2u", "l": "0.13u", "ng": 1})
    devices.make("reset", "nmos", {"w": "1u", "l": "0.13u", "ng": 1})
    ties = {
        "ptap": [(-RING_X[1], 0, RING_X[1], 1.0),
                 (-RING_X[1], 0, -RING_X[0], g["ring_top"][0] - 0.5 - g["ring_bottom"][1] - 0.5)],
        "ntap": [(0, 0, NTAP_X[1] - NTAP_X[0], g["ntap_row"][0] - 0.3 - g["pmos"]), (0, 0, 2 * NTAP_X[1], 1.0)],
    }
    for kind, boxes in ties.items():
        for (x0, y0, x1, y1), name in zip(boxes, tie_names(boxes, kind)):
            devices.make(name, kind + "1", {"w": f"{snap(x1 - x0)}u", "l": f"{snap(y1 - y0)}u"})
    devices.load(library)
    cells = standard_cells(library, sorted({name for name, _, _, _ in CELLS}))

    draw_cells(canvas, cells, g)
    draw_supplies(canvas, devices, g)
    draw_pair(canvas, devices, g)
    draw_tail(canvas, devices, g)
    draw_regeneration(canvas, devices, g)
    write(library, top, OUTPUT)


if __name__ == "__main__":
    build()
