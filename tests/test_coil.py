"""Coil model tests."""

import math
import shutil
import subprocess
from dataclasses import replace

import pytest

from sentank import coil

TEST_SPIRAL = dict(width=15e-6, spacing=5e-6, thickness=5e-6, inner_diameter=100e-6)
NOMINAL_TURNS = {1.5: 0.5e-9, 2.5: 1.4e-9, 3.5: 2.9e-9, 4.5: 4.9e-9}
BEADS = (0.0, 0.001, 0.01)
BAND_POINTS = (3.1e9, 3.5e9, 4.0e9)


def spiral(**changes):
    values = dict(TEST_SPIRAL, turns=2.5)
    values.update(changes)
    return coil.Geometry(**values)


# Greenhouse sum against the closed forms
@pytest.mark.parametrize("turns", sorted(NOMINAL_TURNS))
def test_greenhouse_matches_closed_forms(turns):
    geometry = spiral(turns=turns)
    parts = coil.greenhouse_sum(coil.spiral_winding(geometry))
    wheeler = coil.modified_wheeler(turns, geometry.inner_diameter, geometry.outer_diameter)
    sheet = coil.current_sheet(turns, geometry.inner_diameter, geometry.outer_diameter)
    print(f"{turns} turns: Greenhouse {parts.total * 1e9:.3f} nH"
          f" (self {parts.self_terms * 1e9:.3f}, M+ {parts.positive_mutual * 1e9:.3f},"
          f" M- {parts.negative_mutual * 1e9:.3f}, bridge {parts.bridge * 1e9:.3f}),"
          f" modified Wheeler {wheeler * 1e9:.3f} nH, current sheet {sheet * 1e9:.3f} nH")

    assert parts.positive_mutual > 0 and parts.negative_mutual > 0
    assert abs(parts.total / wheeler - 1) < 0.10
    assert abs(parts.total / sheet - 1) < 0.10
    assert abs(wheeler / NOMINAL_TURNS[turns] - 1) < 0.10


def test_closed_forms_known_square():
    # square example of Abbey's thesis, section 4.2 (Figure 10): n = 4,
    # inner 100 um, outer 192 um
    wheeler = coil.modified_wheeler(4, 100e-6, 192e-6)
    sheet = coil.current_sheet(4, 100e-6, 192e-6)
    print(f"modified Wheeler {wheeler * 1e9:.3f} nH, current sheet {sheet * 1e9:.3f} nH")
    assert wheeler == pytest.approx(3.68e-9, rel=0.005)
    assert sheet == pytest.approx(3.639e-9, rel=0.005)


# Filament terms
def test_mutual_of_equal_aligned_segments():
    length, distance = 100e-6, 20e-6
    first = coil.Segment((0, 0), (length, 0), 15e-6, 5e-6)
    same = coil.Segment((0, distance), (length, distance), 15e-6, 5e-6)
    opposite = coil.Segment((length, distance), (0, distance), 15e-6, 5e-6)
    across = coil.Segment((0, distance), (0, distance + length), 15e-6, 5e-6)
    ratio = length / distance
    expected = coil.MU0 / (2 * math.pi) * length * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + ratio ** -2) + 1 / ratio)
    print(f"equal filaments: {coil.parallel_mutual(first, same) * 1e12:.3f} pH")

    assert coil.parallel_mutual(first, same) == pytest.approx(expected, rel=1e-9)
    assert coil.parallel_mutual(first, opposite) == pytest.approx(-expected, rel=1e-9)
    assert coil.parallel_mutual(first, across) == 0.0


def test_mutual_of_collinear_segments_is_the_limit():
    first = coil.Segment((0, 0), (100e-6, 0), 15e-6, 5e-6)
    second = coil.Segment((130e-6, 0), (180e-6, 0), 15e-6, 5e-6)
    near = coil.Segment((130e-6, 1e-10), (180e-6, 1e-10), 15e-6, 5e-6)
    print(f"collinear filaments: {coil.parallel_mutual(first, second) * 1e12:.4f} pH")
    assert coil.parallel_mutual(first, second) > 0
    assert coil.parallel_mutual(first, second) == pytest.approx(
        coil.parallel_mutual(first, near), rel=1e-4)


def test_halves_add_up_to_the_whole():
    segments = coil.symmetric_winding(coil.PRODUCT_GEOMETRY)
    first, second, mutual = coil.half_inductances(segments)
    whole = coil.greenhouse_sum(segments).total
    print(f"halves {first * 1e9:.4f} and {second * 1e9:.4f} nH, M {mutual * 1e9:.4f} nH,"
          f" whole {whole * 1e9:.4f} nH")
    assert first + second + 2 * mutual == pytest.approx(whole, rel=1e-12)
    assert first == pytest.approx(second, rel=0.02)
    assert 0.2 < mutual / math.sqrt(first * second) < 0.8


# Tank straps
def two_bar_loop(length, width, thickness, distance):
    """Loop inductance of two parallel bars (Rosa and Grover), written out whole."""
    size = width + thickness
    return coil.MU0 * length / math.pi * (
        math.log(2 * length / size) + 0.5 + size / (3 * length)
        - math.asinh(length / distance) + math.sqrt(1 + (distance / length) ** 2)
        - distance / length)


def strap_loop(straps):
    segments = coil.strap_segments(coil.PRODUCT_GEOMETRY, straps)
    return coil.greenhouse_sum(segments).total


def test_strap_loop_matches_two_bars():
    straps = coil.PRODUCT_STRAPS
    loop = strap_loop(straps)
    expected = two_bar_loop(straps.length, straps.width, straps.thickness, straps.pitch)
    print(f"strap loop {loop * 1e12:.3f} pH against {expected * 1e12:.3f} pH for two bars")
    assert loop > 0
    assert abs(loop / expected - 1) < 0.10


def test_long_straps_approach_a_two_wire_line():
    # per metre, (mu0 / pi) ln(d / g) with the rectangle's mean distance g = 0.2235 (w + t)
    straps = coil.Straps(length=5e-3, width=10e-6, spacing=10e-6, thickness=2e-6)
    loop = strap_loop(straps)
    line = coil.MU0 / math.pi * straps.length * math.log(
        straps.pitch / (0.2235 * (straps.width + straps.thickness)))
    print(f"5 mm straps: {loop * 1e9:.4f} nH against a two-wire line of {line * 1e9:.4f} nH")
    assert abs(loop / line - 1) < 0.10


def test_straps_scale_and_add_to_the_coil():
    base = coil.PRODUCT_STRAPS
    doubled = coil.Straps(2 * base.length, base.width, base.spacing, base.thickness)
    wider = coil.Straps(base.length, base.width, 3 * base.spacing, base.thickness)
    print(f"loops: {strap_loop(base) * 1e12:.2f} pH, twice as long {strap_loop(doubled) * 1e12:.2f},"
          f" three times the spacing {strap_loop(wider) * 1e12:.2f}")
    assert 1.8 < strap_loop(doubled) / strap_loop(base) < 2.6
    assert strap_loop(wider) > strap_loop(base)
    bare = coil.lumped_coil(coil.PRODUCT_GEOMETRY).differential_inductance
    strapped = coil.lumped_coil(coil.PRODUCT_GEOMETRY, straps=base).differential_inductance
    print(f"coil {bare * 1e9:.4f} nH, with straps {strapped * 1e9:.4f} nH")
    assert strapped - bare == pytest.approx(strap_loop(base), rel=0.25)


@pytest.mark.parametrize("changes", [dict(length=0.0), dict(width=-1e-6), dict(spacing=math.nan),
                                     dict(thickness="2e-6")],
                         ids=lambda changes: ",".join(changes))
def test_garbled_straps_rejected(changes):
    values = dict(length=30e-6, width=10e-6, spacing=10e-6, thickness=2e-6)
    values.update(changes)
    with pytest.raises(ValueError) as error:
        coil.Straps(**values)
    print(f"rejected: {error.value}")


# Loss
def test_skin_resistance_limits():
    metal = coil.TOP_METAL2
    squares = 1000e-6 / 10e-6
    direct = coil.skin_effect_resistance(1000e-6, 10e-6, metal.thickness,
                                         metal.resistivity, 1.0)
    hot = coil.skin_effect_resistance(1000e-6, 10e-6, metal.thickness,
                                      coil.resistivity_at(metal, 85.0), 1.0)
    high = coil.skin_effect_resistance(1000e-6, 10e-6, metal.thickness,
                                       metal.resistivity, 3.5e9)
    print(f"100 squares of {metal.name}: {direct:.4f} Ohm at DC, {hot:.4f} Ohm at 85 C,"
          f" {high:.4f} Ohm at 3.5 GHz")
    assert direct == pytest.approx(squares * metal.sheet_resistance, rel=1e-4)
    assert hot / direct == pytest.approx(1 + coil.ALUMINIUM_TCR * 58, rel=1e-4)
    assert 1.5 < high / direct < 3.0


def test_physical_q_hot():
    for frequency in BAND_POINTS:
        hot = coil.lumped_coil(coil.PRODUCT_GEOMETRY, frequency, coil.HOT_TEMPERATURE)
        q = coil.quality_factor(hot, frequency)
        print(f"physical Q at 85 C, {frequency / 1e9:.1f} GHz: {q:.2f}")
        assert q > 10


def test_derating_refuses_a_lossy_track():
    narrow = replace(coil.PRODUCT_GEOMETRY, width=20e-6)
    with pytest.raises(ValueError, match="Widen the track") as error:
        coil.derate(coil.lumped_coil(narrow))
    print(f"rejected: {error.value}")


# Garbled input
@pytest.mark.parametrize("changes", [
    dict(width=0.0),
    dict(width=-15e-6),
    dict(spacing=0.0),
    dict(spacing=-5e-6),
    dict(thickness=0.0),
    dict(thickness=-5e-6),
    dict(turns=2.3),
    dict(turns=0.5),
    dict(turns=0),
    dict(inner_diameter=0.0),
    dict(inner_diameter=20e-6),
    dict(width=math.nan),
    dict(spacing=math.inf),
    dict(inner_diameter=math.inf),
    dict(turns=math.nan),
    dict(thickness="5e-6"),
], ids=lambda changes: ",".join(f"{k}={v}" for k, v in changes.items()))
def test_garbled_geometry_rejected(changes):
    with pytest.raises(ValueError) as error:
        spiral(**changes)
    print(f"rejected: {error.value}")


def test_half_turns_rejected_for_centre_tap():
    with pytest.raises(ValueError, match="whole number"):
        coil.symmetric_winding(spiral(turns=2.5))


@pytest.mark.parametrize("bead", [-0.001, 0.0005, 0.02, math.nan, math.inf])
def test_bead_out_of_range_rejected(bead):
    with pytest.raises(ValueError) as error:
        coil.netlist(bead=bead)
    print(f"rejected: {error.value}")


# Emitted netlist
def test_netlist_is_reproducible():
    first, second = coil.netlist(), coil.netlist()
    lines = first.splitlines()
    print("\n".join(lines[:3]))
    assert first == second
    assert lines[0].startswith("*")
    assert "python3 -m sentank.coil --emit" in lines[1]
    assert "Do not edit by hand" in lines[2]
    assert ".subckt sentank_coil P N CT bead=0" in lines
    assert ".subckt sentank_coil P N CT bead=0.005" in coil.netlist(bead=0.005)


def run_ac(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    (tmp_path / "sentank_coil.spice").write_text(coil.netlist())

    # One coil per bead step, CT held by a source, 1 A driven from N to P
    lines = ["coil ac", ".include sentank_coil.spice"]
    for index, bead in enumerate(BEADS):
        lines += [f"vct{index} ct{index} 0 dc 1.2",
                  f"idrive{index} n{index} p{index} dc 0 ac 1",
                  f"x{index} p{index} n{index} ct{index} sentank_coil bead={bead}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "ac lin 10 3.1e9 4.0e9"]
    names = []
    for index in range(len(BEADS)):
        impedance = f"(v(p{index}) - v(n{index}))"
        lines += [f"let l{index} = imag{impedance} / (2 * pi * real(frequency))",
                  f"let q{index} = imag{impedance} / real{impedance}"]
        names += [f"l{index}", f"q{index}"]
    lines += [f"wrdata ac.txt {' '.join(names)}", ".endc", ".end"]
    (tmp_path / "ac.sp").write_text("\n".join(lines) + "\n")

    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    output = tmp_path / "ac.txt"
    assert run.returncode == 0 and output.is_file(), run.stdout + run.stderr

    # Read one row per frequency: frequency, then L and Q of each coil
    rows = {}
    for line in output.read_text().split("\n"):
        fields = line.split()
        if fields:
            values = [float(field) for field in fields]
            assert len(values) == 1 + 2 * len(BEADS), line
            rows[round(values[0] / 1e8) * 1e8] = values[1:]
    assert len(rows) == 10
    return rows


def test_netlist_in_ngspice(tmp_path):
    rows = run_ac(tmp_path)
    for frequency in BAND_POINTS:
        inductance, q = rows[frequency][:2]
        print(f"{frequency / 1e9:.1f} GHz: L {inductance * 1e9:.4f} nH, Q {q:.3f}")
        assert abs(q / coil.TARGET_Q - 1) < 0.02
    assert abs(rows[3.5e9][0] / 1.5e-9 - 1) < 0.03

    # Bead steps at 3.5 GHz
    bare = rows[3.5e9][0]
    for index, bead in enumerate(BEADS[1:], start=1):
        step = rows[3.5e9][2 * index] / bare - 1
        print(f"bead {bead:g}: L moves by {step * 100:.4f} %")
        assert step == pytest.approx(bead, rel=0.10)
