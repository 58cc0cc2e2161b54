"""Square spiral coil model."""

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from sentank import straps as strap_layout

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12


# Kit stack
@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float
    sheet_resistance: float
    height: float

    @property
    def resistivity(self):
        return self.sheet_resistance * self.thickness


# Thickness and sheet resistance from libs.tech/parasitics/itf/sg13g2_typ.itf
# (11 mOhm/sq typical, also in libs.tech/magic/ihp-sg13g2-extract.tech), and the
# bottom heights above silicon from libs.tech/klayout/tech/d25/sg13g2_beol.lyd25.
TOP_METAL2 = Metal("TopMetal2", 3.0e-6, 0.011, 11.23e-6)
TOP_METAL1 = Metal("TopMetal1", 2.0e-6, 0.018, 6.43e-6)
OXIDE_PERMITTIVITY = 4.1

# The kit files give no temperature coefficient for the top metals, so the
# handbook value for aluminium is used, with the sheet resistances taken at 27 C.
ALUMINIUM_TCR = 3.9e-3
REFERENCE_TEMPERATURE = 27.0


# Geometry
@dataclass(frozen=True)
class Geometry:
    turns: float
    width: float
    spacing: float
    thickness: float
    inner_diameter: float
    bridge_thickness: float = None

    def __post_init__(self):
        if self.bridge_thickness is None:
            object.__setattr__(self, "bridge_thickness", self.thickness)
        for name in ("turns", "width", "spacing", "thickness", "inner_diameter",
                     "bridge_thickness"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"coil {name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"coil {name} must be finite, got {value!r}")
            if value <= 0:
                raise ValueError(f"coil {name} must be positive, got {value!r}")
        if self.turns < 1 or abs(2 * self.turns - round(2 * self.turns)) > 1e-9:
            raise ValueError(
                f"coil turns must be a multiple of one half, at least 1, got {self.turns!r}")
        if self.inner_diameter < self.minimum_inner_diameter:
            raise ValueError(
                f"coil inner diameter {self.inner_diameter * 1e6:.3g} um leaves no room "
                f"for the bridge landing, at least {self.minimum_inner_diameter * 1e6:.3g} "
                f"um is needed")

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def minimum_inner_diameter(self):
        # one track-wide via landing with a spacing on each side
        return self.width + 2 * self.spacing

    @property
    def outer_diameter(self):
        return (self.inner_diameter + 2 * self.turns * self.width
                + 2 * (self.turns - 1) * self.spacing)


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: float
    thickness: float
    bridge: bool = False
    half: int = 0

    @property
    def vector(self):
        return (self.end[0] - self.start[0], self.end[1] - self.start[1])

    @property
    def length(self):
        return math.hypot(*self.vector)


def _walk(points, geometry, bridge_steps=(), half=0):
    segments = []
    for index, (start, end) in enumerate(zip(points, points[1:])):
        bridge = index in bridge_steps
        thickness = geometry.bridge_thickness if bridge else geometry.thickness
        segments.append(Segment(start, end, geometry.width, thickness, bridge, half))
    return segments


def spiral_winding(geometry):
    """Plain square spiral from the outer terminal inwards, then the crossunder out."""
    pitch = geometry.pitch
    side = geometry.outer_diameter - geometry.width
    corner = side / 2

    # Spiral inwards clockwise from the bottom right corner, the outer turn
    # spanning the full outer diameter, then one pitch shorter every second segment
    x, y = corner, -corner
    points = [(x, y)]
    headings = ((-1, 0), (0, 1), (1, 0), (0, -1))
    count = round(4 * geometry.turns)
    for index in range(count):
        length = side - max(index - 1, 0) // 2 * pitch
        dx, dy = headings[index % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))

    # Leave through the crossunder, outwards at right angles to the last segment
    dx, dy = headings[(count + 2) % 4]
    reach = corner + pitch
    if dx:
        points.append((math.copysign(reach, dx), y))
    else:
        points.append((x, math.copysign(reach, dy)))
    return _walk(points, geometry, bridge_steps=(count,))


def symmetric_winding(geometry):
    """Centre-tapped symmetric square winding: P half, then the CT-to-N half."""
    if abs(geometry.turns - round(geometry.turns)) > 1e-9:
        raise ValueError(
            f"a centre-tapped winding needs a whole number of turns, got {geometry.turns!r}")
    rings = round(geometry.turns)
    pitch = geometry.pitch
    gap = pitch / 2
    radii = [(geometry.outer_diameter - geometry.width) / 2 - k * pitch for k in range(rings)]

    # Walk the P half clockwise from the port, crossing inwards on alternate sides
    points = [(-gap, -radii[0]), (-radii[0], -radii[0]), (-radii[0], radii[0])]
    crossings = []
    for ring in range(rings):
        radius = radii[ring]
        top = ring % 2 == 0
        sign = 1 if top else -1
        if ring == rings - 1:
            points.append((0.0, sign * radius))
            break
        inner = radii[ring + 1]
        points.append((-sign * gap, sign * radius))
        crossings.append(len(points) - 1)
        points.append((sign * gap, sign * inner))
        points.append((sign * inner, sign * inner))
        points.append((sign * inner, -sign * inner))
    first_half = _walk(points, geometry, half=0)

    # Mirror the P half about the y axis and reverse it for the N half, whose
    # crossing diagonals run under the P half on the bridge metal
    second_half = []
    for index, segment in reversed(list(enumerate(first_half))):
        bridge = index in crossings
        thickness = geometry.bridge_thickness if bridge else geometry.thickness
        second_half.append(Segment((-segment.end[0], segment.end[1]),
                                   (-segment.start[0], segment.start[1]),
                                   geometry.width, thickness, bridge, 1))
    return first_half + second_half


@dataclass(frozen=True)
class Straps:
    length: float
    width: float
    spacing: float
    thickness: float

    def __post_init__(self):
        for name in ("length", "width", "spacing", "thickness"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"strap {name} must be a positive number, got {value!r}")

    @property
    def pitch(self):
        return self.width + self.spacing


def strap_segments(geometry, straps):
    """The core's two tank straps, running from below the coil's port side.

    The P strap carries the current up into P and belongs to the P half, the N
    strap carries it down out of N and belongs to the N half, so the sum counts
    their opposed mutual term as the loop that the layout draws.
    """
    edge = -geometry.outer_diameter / 2
    far = edge - straps.length
    offset = straps.pitch / 2
    return [Segment((-offset, far), (-offset, edge), straps.width, straps.thickness, False, 0),
            Segment((offset, edge), (offset, far), straps.width, straps.thickness, False, 1)]


# Inductance. Equation numbers are those of "Modeling, Simulation, and Optimized
# Design of Micro-machined Inductor", sections 3.2 to 3.4.
def segment_self_inductance(length, width, thickness):
    # rectangular bar, equation 3.5
    return MU0 / (2 * math.pi) * length * (
        math.log(2 * length / (width + thickness)) + 0.50049
        + (width + thickness) / (3 * length))


def equal_filament_mutual(length, distance):
    # Two equal parallel filaments, equation 3.7, with the second root taken as
    # sqrt(1 + (d/l)^2) because the printed (l/d) would make every mutual negative
    if length == 0:
        return 0.0
    ratio = length / distance
    return MU0 / (2 * math.pi) * (
        length * math.asinh(ratio) - math.hypot(length, distance) + distance)


def collinear_filament_mutual(a1, a2, b1, b2):
    # limit of equation 3.8 as the distance goes to zero, for filaments in line
    def term(x):
        x = abs(x)
        return x * math.log(x) if x > 0 else 0.0
    return MU0 / (4 * math.pi) * (term(a2 - b1) + term(a1 - b2) - term(a2 - b2) - term(a1 - b1))


def parallel_mutual(first, second):
    """Signed mutual inductance of two segments, zero unless they are parallel."""
    ux, uy = first.vector
    length = first.length
    ux, uy = ux / length, uy / length
    vx, vy = second.vector
    if abs(ux * vy - uy * vx) > 1e-9 * second.length:
        return 0.0

    # Project the second segment on the axis of the first
    sign = 1.0 if ux * vx + uy * vy > 0 else -1.0
    a1, a2 = 0.0, length
    b1 = (second.start[0] - first.start[0]) * ux + (second.start[1] - first.start[1]) * uy
    b2 = (second.end[0] - first.start[0]) * ux + (second.end[1] - first.start[1]) * uy
    b1, b2 = min(b1, b2), max(b1, b2)
    distance = abs(ux * (second.start[1] - first.start[1])
                   - uy * (second.start[0] - first.start[0]))

    if distance < 1e-12:
        if b1 < a2 - 1e-12 and b2 > a1 + 1e-12:
            raise ValueError("coil segments overlap in line")
        return sign * collinear_filament_mutual(a1, a2, b1, b2)

    # Four equal-filament terms, equation 3.8
    return sign * 0.5 * (equal_filament_mutual(abs(a2 - b1), distance)
                         + equal_filament_mutual(abs(b2 - a1), distance)
                         - equal_filament_mutual(abs(b2 - a2), distance)
                         - equal_filament_mutual(abs(b1 - a1), distance))


@dataclass(frozen=True)
class GreenhouseSum:
    self_terms: float
    positive_mutual: float
    negative_mutual: float
    bridge: float

    @property
    def total(self):
        # equation 3.12
        return self.self_terms + self.positive_mutual - self.negative_mutual + self.bridge


def greenhouse_sum(segments):
    """Greenhouse sum over every segment and every pair of parallel segments."""
    self_terms = positive = negative = bridge = 0.0
    for segment in segments:
        inductance = segment_self_inductance(segment.length, segment.width, segment.thickness)
        if segment.bridge:
            bridge += inductance
        else:
            self_terms += inductance

    # Each pair is counted twice, as M(j, k) and M(k, j)
    for j, first in enumerate(segments):
        for second in segments[j + 1:]:
            mutual = 2 * parallel_mutual(first, second)
            if first.bridge or second.bridge:
                bridge += mutual
            elif mutual > 0:
                positive += mutual
            else:
                negative -= mutual
    return GreenhouseSum(self_terms, positive, negative, bridge)


def half_inductances(segments):
    """Self inductance of each half and their mutual, from L_diff = L1 + L2 + 2M."""
    first = greenhouse_sum([s for s in segments if s.half == 0]).total
    second = greenhouse_sum([s for s in segments if s.half == 1]).total
    whole = greenhouse_sum(segments).total
    return first, second, (whole - first - second) / 2


# Closed forms of Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions
# for planar spiral inductances", IEEE JSSC 34(10), 1999, square coefficients
def fill_ratio(inner_diameter, outer_diameter):
    return (outer_diameter - inner_diameter) / (outer_diameter + inner_diameter)


def modified_wheeler(turns, inner_diameter, outer_diameter):
    average = (inner_diameter + outer_diameter) / 2
    rho = fill_ratio(inner_diameter, outer_diameter)
    return 2.34 * MU0 * turns ** 2 * average / (1 + 2.75 * rho)


def current_sheet(turns, inner_diameter, outer_diameter):
    average = (inner_diameter + outer_diameter) / 2
    rho = fill_ratio(inner_diameter, outer_diameter)
    return MU0 * turns ** 2 * average * 1.27 / 2 * (
        math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)


# Series resistance
def resistivity_at(metal, temperature):
    return metal.resistivity * (1 + ALUMINIUM_TCR * (temperature - REFERENCE_TEMPERATURE))


def skin_depth(resistivity, frequency):
    # Abbey, "CMOS On-Chip 3D Inductor Design & Application in RF Bio-Sensing", 4.3.2
    return math.sqrt(resistivity / (math.pi * MU0 * frequency))


def skin_effect_resistance(length, width, thickness, resistivity, frequency):
    # equation 3.24
    depth = skin_depth(resistivity, frequency)
    return resistivity * length / (width * depth * (1 - math.exp(-thickness / depth)))


def series_resistance(segments, frequency, temperature,
                      track=TOP_METAL2, bridge=TOP_METAL1):
    total = 0.0
    for segment in segments:
        metal = bridge if segment.bridge else track
        total += skin_effect_resistance(segment.length, segment.width, segment.thickness,
                                        resistivity_at(metal, temperature), frequency)
    return total


# Capacitance
def adjacent_track_capacitance(width, spacing, thickness, permittivity=OXIDE_PERMITTIVITY):
    # per metre between two equal tracks, equation 3.21
    return math.pi * permittivity * EPSILON0 / math.log(
        math.pi * (spacing + width) / (width + thickness) + 1)


def _winding_positions(segments):
    positions, start = [], 0.0
    for segment in segments:
        positions.append(start)
        start += segment.length
    return positions, start


def _intersection(first, second):
    (x1, y1), (x2, y2) = first.start, first.end
    (x3, y3), (x4, y4) = second.start, second.end
    denominator = (x2 - x1) * (y4 - y3) - (y2 - y1) * (x4 - x3)
    if abs(denominator) < 1e-24:
        return None
    t = ((x3 - x1) * (y4 - y3) - (y3 - y1) * (x4 - x3)) / denominator
    u = ((x3 - x1) * (y2 - y1) - (y3 - y1) * (x2 - x1)) / denominator
    if 1e-9 < t < 1 - 1e-9 and 1e-9 < u < 1 - 1e-9:
        return t, u
    return None


def interwinding_capacitance(segments, geometry, track=TOP_METAL2, bridge=TOP_METAL1):
    """Terminal-to-terminal Cs from the linear voltage profile along the winding."""
    positions, total_length = _winding_positions(segments)
    per_metre = adjacent_track_capacitance(geometry.width, geometry.spacing,
                                           geometry.thickness)
    capacitance = 0.0

    # Adjacent tracks, equation 3.23 taken per segment pair, with each segment at
    # the mean of its own voltage profile
    for j, first in enumerate(segments):
        for k in range(j + 1, len(segments)):
            second = segments[k]
            if first.bridge or second.bridge:
                continue
            ux, uy = first.vector
            vx, vy = second.vector
            if abs(ux * vy - uy * vx) > 1e-9 * first.length * second.length:
                continue
            unit = (ux / first.length, uy / first.length)
            distance = abs(unit[0] * (second.start[1] - first.start[1])
                           - unit[1] * (second.start[0] - first.start[0]))
            if abs(distance - geometry.pitch) > 1e-3 * geometry.pitch:
                continue
            b1 = (second.start[0] - first.start[0]) * unit[0] \
                + (second.start[1] - first.start[1]) * unit[1]
            b2 = (second.end[0] - first.start[0]) * unit[0] \
                + (second.end[1] - first.start[1]) * unit[1]
            overlap = min(first.length, max(b1, b2)) - max(0.0, min(b1, b2))
            if overlap <= 0:
                continue
            first_voltage = 1 - (positions[j] + first.length / 2) / total_length
            second_voltage = 1 - (positions[k] + second.length / 2) / total_length
            capacitance += per_metre * overlap * (first_voltage - second_voltage) ** 2

    # Crossunder under a track, a plate of one track width squared
    gap = track.height - (bridge.height + bridge.thickness)
    plate = OXIDE_PERMITTIVITY * EPSILON0 * geometry.width ** 2 / gap
    for j, first in enumerate(segments):
        if not first.bridge:
            continue
        for k, second in enumerate(segments):
            if second.bridge:
                continue
            crossing = _intersection(first, second)
            if crossing is None:
                continue
            first_voltage = 1 - (positions[j] + crossing[0] * first.length) / total_length
            second_voltage = 1 - (positions[k] + crossing[1] * second.length) / total_length
            capacitance += plate * (first_voltage - second_voltage) ** 2
    return capacitance


def oxide_capacitance(segments, track=TOP_METAL2, bridge=TOP_METAL1):
    # whole plate to the substrate, half of it at each end, as in "CMOS On-Chip
    # 3D Inductor Design & Application in RF Bio-Sensing", section 5.2 (Figure 27)
    total = 0.0
    for segment in segments:
        metal = bridge if segment.bridge else track
        total += OXIDE_PERMITTIVITY * EPSILON0 * segment.length * segment.width / metal.height
    return total


# Lumped model
DESIGN_FREQUENCY = 3.5e9
BAND = (3.1e9, 4.0e9)
TARGET_Q = 10.0
HOT_TEMPERATURE = 85.0
BEAD_RANGE = (0.001, 0.01)

# The track is 40 um wide because a flat Q of 10 needs the physical Q at 85 C
# near 20, and the spacing is the 5 um wide-metal rule of TopMetal2
PRODUCT_GEOMETRY = Geometry(turns=2, width=40e-6, spacing=5e-6,
                            thickness=TOP_METAL2.thickness, inner_diameter=180e-6,
                            bridge_thickness=TOP_METAL1.thickness)
PRODUCT_STRAPS = Straps(strap_layout.LENGTH, strap_layout.WIDTH, strap_layout.SPACING,
                        TOP_METAL1.thickness)


@dataclass(frozen=True)
class LumpedCoil:
    first_inductance: float
    second_inductance: float
    mutual: float
    interwinding: float
    first_oxide: float
    second_oxide: float
    first_resistance: float
    second_resistance: float
    added_series: float = 0.0
    parallel: float = math.inf

    @property
    def coupling(self):
        return self.mutual / math.sqrt(self.first_inductance * self.second_inductance)

    @property
    def differential_inductance(self):
        return self.first_inductance + self.second_inductance + 2 * self.mutual


def lumped_coil(geometry, frequency=DESIGN_FREQUENCY, temperature=HOT_TEMPERATURE,
                straps=None):
    """Physical lumped model: halves, coupling, Cs, oxide and skin-effect loss.

    With straps, the tank straps join the Greenhouse sum. Their capacitance
    belongs to the extracted core, so it is not added here. Their resistance
    (about 0.2 Ohm for the pair at 3.5 GHz) is left out as well, because with
    it the coil can no longer be derated to a flat Q of 10. It lowers the
    tank Q by about 3%, which the calibration absorbs as tail current.
    """
    segments = symmetric_winding(geometry)
    first = [s for s in segments if s.half == 0]
    second = [s for s in segments if s.half == 1]
    looped = segments + strap_segments(geometry, straps) if straps is not None else segments
    first_inductance, second_inductance, mutual = half_inductances(looped)
    return LumpedCoil(
        first_inductance, second_inductance, mutual,
        interwinding_capacitance(segments, geometry),
        oxide_capacitance(first), oxide_capacitance(second),
        series_resistance(first, frequency, temperature),
        series_resistance(second, frequency, temperature))


def differential_impedance(coil, frequency, bead=0.0):
    """Impedance from P to N with CT at AC ground, by nodal analysis."""
    omega = 2 * math.pi * frequency
    scale = 1 + bead
    added = coil.added_series / 2

    # Invert the coupled branch impedance of the two halves
    z11 = coil.first_resistance + added + 1j * omega * coil.first_inductance * scale
    z22 = coil.second_resistance + added + 1j * omega * coil.second_inductance * scale
    z12 = 1j * omega * coil.mutual * scale
    determinant = z11 * z22 - z12 * z12
    y11, y22, y12 = z22 / determinant, z11 / determinant, -z12 / determinant

    # Stamp the branch (P to CT, CT to N) and the shunt elements
    across = 1j * omega * coil.interwinding
    if math.isfinite(coil.parallel):
        across += 1 / coil.parallel
    pp = y11 + across + 1j * omega * coil.first_oxide / 2
    nn = y22 + across + 1j * omega * coil.second_oxide / 2
    pn = -y12 - across

    # Drive 1 A into P and out of N
    determinant = pp * nn - pn * pn
    v_p = (nn + pn) / determinant
    v_n = (-pp - pn) / determinant
    return v_p - v_n


def quality_factor(coil, frequency, bead=0.0):
    impedance = differential_impedance(coil, frequency, bead)
    return impedance.imag / impedance.real


def effective_inductance(coil, frequency, bead=0.0):
    return differential_impedance(coil, frequency, bead).imag / (2 * math.pi * frequency)


def derate(coil, target=TARGET_Q, band=BAND):
    """Add series and parallel loss so that Q is flat at the target across the band.

    The pair is solved to put the Q peak at the band's geometric centre, with the
    band edges as far below the target as the peak is above it.
    """
    low, high = band
    middle = math.sqrt(low * high)
    physical = coil.first_resistance + coil.second_resistance
    reactance = 2 * math.pi * middle * coil.differential_inductance
    guess = [reactance / (2 * target) - physical, 2 * target * reactance]

    def residual(values):
        trial = replace(coil, added_series=values[0], parallel=values[1])
        edge_low, edge_high = quality_factor(trial, low), quality_factor(trial, high)
        return [edge_low - edge_high, edge_low + quality_factor(trial, middle) - 2 * target]

    # Newton steps on the series and parallel resistors
    values = guess
    for _ in range(50):
        error = residual(values)
        if max(abs(e) for e in error) < 1e-9 * target:
            break
        steps = (1e-6 * reactance, 1e-6 * values[1])
        jacobian = []
        for index, step in enumerate(steps):
            moved = list(values)
            moved[index] += step
            jacobian.append([(a - b) / step for a, b in zip(residual(moved), error)])
        (a, c), (b, d) = jacobian
        determinant = a * d - b * c
        values = [values[0] - (d * error[0] - b * error[1]) / determinant,
                  values[1] - (-c * error[0] + a * error[1]) / determinant]
    else:
        raise ValueError("Q derating did not converge")

    added, parallel = values
    if added < 0:
        raise ValueError(
            f"physical series loss {physical:.3g} Ohm exceeds the {added + physical:.3g} "
            f"Ohm that a flat Q of {target:g} allows. Widen the track.")
    derated = replace(coil, added_series=added, parallel=parallel)

    # Check the whole band, not only the three solved points
    for step in range(19):
        frequency = low + (high - low) * step / 18
        q = quality_factor(derated, frequency)
        if abs(q / target - 1) > 0.02:
            raise ValueError(f"derated Q is {q:.3g} at {frequency / 1e9:.3g} GHz")
    return derated


# Netlist
def check_bead(bead):
    if isinstance(bead, bool) or not isinstance(bead, (int, float)) or not math.isfinite(bead):
        raise ValueError(f"bead step must be a finite number, got {bead!r}")
    if bead != 0 and not BEAD_RANGE[0] <= bead <= BEAD_RANGE[1]:
        raise ValueError(
            f"bead step must be 0 or {BEAD_RANGE[0]:g} to {BEAD_RANGE[1]:g}, got {bead!r}")
    return bead


def _number(value):
    return f"{value:.6g}"


def netlist(geometry=PRODUCT_GEOMETRY, bead=0.0, straps=PRODUCT_STRAPS):
    """Lumped ngspice subcircuit of the derated coil with the core's tank straps."""
    check_bead(bead)
    physical = lumped_coil(geometry, straps=straps)
    coil = derate(physical)
    bare = greenhouse_sum(symmetric_winding(geometry)).total
    loop = greenhouse_sum(strap_segments(geometry, straps)).total
    physical_q = quality_factor(physical, DESIGN_FREQUENCY)
    um = 1e6
    half = coil.added_series / 2
    lines = [
        "* Sentank coil lumped model",
        "* Generated by `python3 -m sentank.coil --emit circuits/sentank_coil.spice`",
        "* from sentank/coil.py. Do not edit by hand.",
        "*",
        f"* Symmetric square winding on {TOP_METAL2.name}, crossunder on {TOP_METAL1.name}:",
        f"*   turns {geometry.turns:g}, width {_number(geometry.width * um)} um,"
        f" spacing {_number(geometry.spacing * um)} um,"
        f" thickness {_number(geometry.thickness * um)} um",
        f"*   inner diameter {_number(geometry.inner_diameter * um)} um,"
        f" outer diameter {_number(geometry.outer_diameter * um)} um",
        f"* Tank straps in the core on {TOP_METAL1.name} (sentank/straps.py, drawn by"
        f" layout/sentank_core.py):",
        f"*   length {_number(straps.length * um)} um, width {_number(straps.width * um)} um,"
        f" spacing {_number(straps.spacing * um)} um, loop {_number(loop * 1e12)} pH alone",
        f"* Winding alone {_number(bare * 1e9)} nH; with the straps:",
        f"* Greenhouse sum: L1 {_number(coil.first_inductance * 1e9)} nH,"
        f" L2 {_number(coil.second_inductance * 1e9)} nH,"
        f" M {_number(coil.mutual * 1e9)} nH,"
        f" L_diff {_number(coil.differential_inductance * 1e9)} nH",
        f"* Cs {_number(coil.interwinding * 1e15)} fF,"
        f" oxide per half {_number(coil.first_oxide * 1e15)} fF"
        f" and {_number(coil.second_oxide * 1e15)} fF, half of each at its port",
        f"* Rs at {DESIGN_FREQUENCY / 1e9:g} GHz and {HOT_TEMPERATURE:g} C:"
        f" {_number(coil.first_resistance)} Ohm and {_number(coil.second_resistance)} Ohm,"
        f" physical Q {_number(physical_q)}",
        f"* Added for Q = {TARGET_Q:g} from {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz:"
        f" series {_number(coil.added_series)} Ohm, parallel {_number(coil.parallel)} Ohm",
        "* The loss is fixed, so Q holds at every temperature up to 85 C, and bead",
        "* scales every inductance by (1 + bead).",
        "",
        f".subckt sentank_coil P N CT bead={_number(bead)}",
        f"L1 P p1 {{{_number(coil.first_inductance)}*(1+bead)}}",
        f"R1phys p1 p2 {_number(coil.first_resistance)}",
        f"R1add p2 CT {_number(half)}",
        f"L2 CT n1 {{{_number(coil.second_inductance)}*(1+bead)}}",
        f"R2phys n1 n2 {_number(coil.second_resistance)}",
        f"R2add n2 N {_number(half)}",
        f"K12 L1 L2 {_number(coil.coupling)}",
        f"Cs P N {_number(coil.interwinding)}",
        f"Cox1 P CT {_number(coil.first_oxide / 2)}",
        f"Cox2 N CT {_number(coil.second_oxide / 2)}",
        f"Rpar P N {_number(coil.parallel)}",
        ".ends sentank_coil",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sentank.coil")
    parser.add_argument("--emit", metavar="PATH", help="write the ngspice subcircuit")
    parser.add_argument("--bead", type=float, default=0.0,
                        help="default bead step of the subcircuit (0, or 0.001 to 0.01)")
    args = parser.parse_args(argv)

    try:
        text = netlist(bead=args.bead)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the model figures
    physical = lumped_coil(PRODUCT_GEOMETRY, straps=PRODUCT_STRAPS)
    coil = derate(physical)
    print(f"physical Q at {HOT_TEMPERATURE:g} C, {DESIGN_FREQUENCY / 1e9:g} GHz:"
          f" {quality_factor(physical, DESIGN_FREQUENCY):.2f}")
    for frequency in (BAND[0], DESIGN_FREQUENCY, BAND[1]):
        print(f"derated at {frequency / 1e9:.2f} GHz:"
              f" L {effective_inductance(coil, frequency) * 1e9:.4f} nH,"
              f" Q {quality_factor(coil, frequency):.3f}")

    if args.emit:
        path = Path(args.emit)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
