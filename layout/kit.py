# Kit devices and wiring for the Sentank layouts

import atexit
import math
import os
import shutil
import sys
import tempfile

import gdstk

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

# Give the kit's PCell library a temporary folder of its own. It writes and
# deletes its preprocessed modules under fixed names there, so two layout runs
# at once (two planted faults) would otherwise remove each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="sentank_pycells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                           "sg13g2_stdcell.gds")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]

# size, space, space in arrays over 3 by 3 (Cont: 4 by 4), enclosure kept
VIA_RULES = {
    CONT: (0.16, 0.18, 0.20, 0.07),
    VIA1: (0.19, 0.22, 0.29, 0.06),
    VIA2: (0.19, 0.22, 0.29, 0.06),
    VIA3: (0.19, 0.22, 0.29, 0.06),
    VIA4: (0.19, 0.22, 0.29, 0.06),
    TOPVIA1: (0.42, 0.42, 0.42, 0.42),
    TOPVIA2: (0.9, 1.06, 1.06, 0.5),
}


def snap(value):
    return round(value * 200) / 200


def centre(strip):
    return (strip[0] + strip[1]) / 2


# kit devices

class Devices:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.technology_name = "sg13g2"
        self.indexes = {}
        self.info = {}
        self.cells = {}

    def make(self, name, kind, params):
        if name in self.indexes:
            return
        print(f"  {name}: {kind} {params}")
        proxy = self.layout.create_cell(kind, "SG13_dev", params)
        index = self.layout.convert_cell_to_static(proxy.cell_index())
        cell = self.layout.cell(index)
        cell.name = name
        self.indexes[name] = index
        strips, gates = set(), set()
        for shape in cell.each_shape(self.layout.layer(*METAL1)):
            box = shape.dbbox()
            strips.add((round(box.left, 3), round(box.right, 3)))
        for shape in cell.each_shape(self.layout.layer(*GATPOLY)):
            box = shape.dbbox()
            if box.bottom < 0:
                gates.add((round(box.left, 3), round(box.right, 3)))
        activ = kdb.Region(cell.begin_shapes_rec(self.layout.layer(*ACTIV))).bbox()
        self.info[name] = {
            "strips": sorted(strips),
            "gates": sorted(gates),
            "width": activ.width() * self.layout.dbu,
            "height": activ.height() * self.layout.dbu,
        }

    def load(self, library):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "devices.gds")
            options = kdb.SaveLayoutOptions()
            options.select_all_cells()
            self.layout.write(path, options)
            read = gdstk.read_gds(path)
        for cell in read.cells:
            if cell.name in self.indexes:
                self.cells[cell.name] = cell
                library.add(cell)


# drawing primitives

class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def vias(self, layer, x0, y0, x1, y1, side_margin=None):
        size, space, wide_space, margin = VIA_RULES[layer]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        margin_x = margin if side_margin is None else side_margin

        def count(length, gap, edge):
            return int(math.floor((length - 2 * edge + gap) / (size + gap) + 1e-6))

        columns, rows = count(x1 - x0, space, margin_x), count(y1 - y0, space, margin)
        limit = 4 if layer == CONT else 3
        if columns > limit and rows > limit:
            space = wide_space
            columns, rows = count(x1 - x0, space, margin_x), count(y1 - y0, space, margin)
        if columns <= 0 or rows <= 0:
            raise ValueError(f"no room for {layer} in {x0} {y0} {x1} {y1}")
        pitch = size + space
        start_x = snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
        start_y = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x0, y0, x1, y1):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(VIAS[level], x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))

    def place(self, device, x, y, mirror_x=False, mirror_y=False, rotation=0.0):
        if mirror_x or mirror_y:
            rotation = math.pi if mirror_x else 0.0
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=mirror_x != mirror_y))


class Frame:
    """A device's own coordinates, Activ from the origin, mapped onto the cell."""

    def __init__(self, canvas, x, y, mirror_x, mirror_y):
        self.canvas = canvas
        self.x, self.y = x, y
        self.sx = -1 if mirror_x else 1
        self.sy = -1 if mirror_y else 1

    def gx(self, x):
        return self.x + self.sx * x

    def gy(self, y):
        return self.y + self.sy * y

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, self.gx(x0), self.gy(y0), self.gx(x1), self.gy(y1))

    def vias(self, layer, x0, y0, x1, y1, side_margin=None):
        self.canvas.vias(layer, self.gx(x0), self.gy(y0), self.gx(x1), self.gy(y1), side_margin)


def draw_mos(canvas, devices, name, x, y, mirror_x=False, mirror_y=False, bar=(), bar_depth=0.31,
             stubs=(), stub_end=None, gate_strip=None, gate_end=None, dummy=False):
    """Place one MOS with its strips, stubs and gate bar, in its own frame.

    Strips in bar reach down to -bar_depth, where the caller draws the bar.
    Strips in stubs get a Via1 column and an M2 stub up to stub_end. The gate
    fingers join in a poly bar above Activ, and an M2 stub over gate_strip
    rises from its M1 bar to gate_end. A dummy ties everything to its bar.
    """
    info = devices.info[name]
    height = info["height"]
    strips, gates = info["strips"], info["gates"]
    frame = Frame(canvas, x, y, mirror_x, mirror_y)
    canvas.place(devices.cells[name], x, y, mirror_x, mirror_y)

    # source strips down to the bar
    for index in (range(len(strips)) if dummy else bar):
        left, right = strips[index]
        frame.rect(METAL1, left, -bar_depth, right, 0.05)

    # drain stubs
    for index in stubs:
        middle = centre(strips[index])
        frame.rect(METAL1, middle - 0.13, 0, middle + 0.13, height)
        frame.vias(VIA1, middle - 0.13, 0.05, middle + 0.13, height - 0.05, side_margin=0.03)
        frame.rect(METAL2, middle - 0.13, 0, middle + 0.13, stub_end)

    # gate bar
    middle_gate = (gates[0][0] + gates[-1][1]) / 2
    poly_left = min(gates[0][0], middle_gate - 0.25)
    poly_right = max(gates[-1][1], middle_gate + 0.25)
    frame.rect(GATPOLY, poly_left, height + 0.15, poly_right, height + 0.55)
    frame.vias(CONT, poly_left, height + 0.2, poly_right, height + 0.5)
    metal_left, metal_right = poly_left + 0.02, poly_right - 0.02
    if gate_strip is not None:
        stub_x = centre(strips[gate_strip])
        metal_left = min(metal_left, stub_x - 0.2)
        metal_right = max(metal_right, stub_x + 0.2)
    if dummy:
        metal_left = min(metal_left, strips[0][0])
        frame.rect(METAL1, strips[0][0], 0, strips[0][1], height + 0.48)
    frame.rect(METAL1, metal_left, height + 0.22, metal_right, height + 0.48)
    if gate_strip is not None:
        frame.rect(VIA1, stub_x - 0.095, height + 0.255, stub_x + 0.095, height + 0.445)
        frame.rect(METAL2, stub_x - 0.13, height + 0.2, stub_x + 0.13, gate_end)
    return frame


def land(canvas, x, bus):
    """Connect an M2 stub centred on x to a bus given as (layer, y0, y1)."""
    layer, y0, y1 = bus
    if layer == METAL4:
        canvas.rect(METAL3, x - 0.15, y0, x + 0.15, y1)
        canvas.vias(VIA3, x - 0.13, y0, x + 0.13, y1, side_margin=0.03)
    canvas.vias(VIA2, x - 0.13, y0, x + 0.13, y1, side_margin=0.03)


def make_ties(devices, boxes, kind="ptap1"):
    """Make a tie PCell of each box's size; returns their names in the boxes' order."""
    names = []
    for x0, y0, x1, y1 in boxes:
        width, length = snap(x1 - x0), snap(y1 - y0)
        name = f"tie_{round(width * 1000)}_{round(length * 1000)}"
        devices.make(name, kind, {"w": f"{width}u", "l": f"{length}u"})
        names.append(name)
    return names


def new_cell(name):
    """A gdstk library holding one empty top cell, and a canvas on that cell."""
    library = gdstk.Library("sentank", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    library.add(top)
    return library, top, Canvas(top)


def standard_cells(library, names):
    """Copy kit standard cells, with their subcells, into a gdstk library."""
    cells = {}
    source = gdstk.read_gds(STDCELL_GDS)
    by_name = {cell.name: cell for cell in source.cells}
    for name in names:
        if name not in by_name:
            raise SystemExit(f"{name} is not in {STDCELL_GDS}")
        for cell in [by_name[name]] + by_name[name].dependencies(True):
            if cell.name not in {existing.name for existing in library.cells}:
                library.add(cell)
        cells[name] = by_name[name]
    return cells


def write(library, top, path):
    """Write the library and report the top cell's size."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {os.path.relpath(path)}: {x1 - x0:.2f} um by {y1 - y0:.2f} um")

