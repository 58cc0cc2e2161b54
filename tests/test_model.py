"""Tests of the model bench's measures and parameters."""

import math

import pytest

from sentank import model


def sine(f, amp, step=10e-12, start=30e-9, stop=60e-9, offset=0.0, phase=0.3):
    count = int(round((stop - start) / step)) + 1
    times = [start + k * step for k in range(count)]
    return times, [offset + amp * math.sin(2 * math.pi * f * t + phase) for t in times]


def wrdata(times, *columns):
    lines = []
    for k, t in enumerate(times):
        lines.append(" ".join(f"{t:.10e} {column[k]:.10e}" for column in columns))
    return "\n".join(lines) + "\n"


def test_frequency_and_amplitude_of_a_known_sine():
    times, values = sine(3.5e9, 0.6)
    f, error = model.frequency(times, values)
    amp = model.amplitude(times, values)
    print(f"sine: {f / 1e9:.9f} GHz (standard error {error:.3g} Hz), amplitude {amp:.6f} V")
    assert f == pytest.approx(3.5e9, rel=1e-6)
    assert amp == pytest.approx(0.6, rel=1e-3)


def test_crossings_rise_only():
    times, values = sine(1e9, 1.0, step=1e-12, start=0, stop=10e-9, phase=0.1)
    crossings = model.rising_crossings(times, values)
    assert len(crossings) == 10
    for k, t in enumerate(crossings):
        assert math.sin(2 * math.pi * 1e9 * t + 0.1) == pytest.approx(0, abs=1e-6)
        assert math.cos(2 * math.pi * 1e9 * t + 0.1) > 0
    assert crossings[1] - crossings[0] == pytest.approx(1e-9, rel=1e-6)


def test_cycle_mean_leaves_out_the_ripple():
    times, values = sine(3.5e9, 0.6)
    current = [3.6e-3 + 1e-3 * math.sin(4 * math.pi * 3.5e9 * t) for t in times]
    assert model.cycle_mean(times, current, values) == pytest.approx(3.6e-3, rel=1e-4)


def test_trapezoidal_correction():
    # the rule's phase advance per step, 2 atan(w h / 2), read back as a frequency
    f, step = 3.87e9, 10e-12
    omega = 2 * math.pi * f
    apparent = 2 * math.atan(omega * step / 2) / (2 * math.pi * step)
    assert apparent < f * 0.996
    assert model.trapezoidal_frequency(apparent, step) == pytest.approx(f, rel=1e-9)
    with pytest.raises(ValueError):
        model.trapezoidal_frequency(60e9, 10e-12)
    with pytest.raises(ValueError):
        model.trapezoidal_frequency(-1.0, 10e-12)


def test_step_must_be_fixed():
    times, _ = sine(3.5e9, 0.6)
    assert model.uniform_step(times) == pytest.approx(10e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model.uniform_step(times[:100] + [times[99] + 5e-12] + [t + 5e-12 for t in times[100:200]])
    with pytest.raises(ValueError):
        model.uniform_step(list(reversed(times)))


def test_tank_parameters():
    inductance = 1.494e-9
    c0 = model.tank_capacitance(3.87e9, inductance)
    f_back = 1 / (2 * math.pi * math.sqrt(inductance * c0))
    assert f_back == pytest.approx(3.87e9, rel=1e-12)
    assert c0 == pytest.approx(1.132e-12, rel=1e-3)
    g0 = model.tank_conductance(3.6e-3, 0.9)
    assert g0 == pytest.approx(2 * 3.6e-3 / (math.pi * 0.9), rel=1e-12)
    assert 2 * 3.6e-3 / (math.pi * g0) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        model.tank_conductance(3.6e-3, 0.0)
    with pytest.raises(ValueError):
        model.tank_capacitance(0.0, inductance)


def parallel_rc(g, c, f):
    z = 1 / complex(g, 2 * math.pi * f * c)
    return z.real, z.imag


def test_bit_steps_from_known_admittances():
    f = 3.8e9
    off = (1e-4, 823e-15)
    impedances = {0: parallel_rc(*off, f)}
    for bit in range(4):
        units = 1 << bit
        impedances[units] = parallel_rc(off[0] + 25e-6 * units, off[1] + 45e-15 * units, f)
    steps = model.bit_steps(impedances, f)
    for bit, (dg, dc) in enumerate(steps):
        assert dg == pytest.approx(25e-6 * (1 << bit), rel=1e-6)
        assert dc == pytest.approx(45e-15 * (1 << bit), rel=1e-6)


def test_capacitance_step_keeps_its_sign():
    f = 3.8e9
    off = parallel_rc(1e-4, 823e-15, f)
    on = parallel_rc(4e-4, 1501e-15, f)
    assert model.capacitance_step(off, on, f) == pytest.approx(678e-15, rel=1e-6)
    assert model.capacitance_step(on, off, f) == pytest.approx(-678e-15, rel=1e-6)
    with pytest.raises(ValueError):
        model.capacitance_step(off, (0.0, 0.0), f)


def test_bit_steps_refuse_missing_or_swapped_codes():
    f = 3.8e9
    impedances = {code: parallel_rc(1e-4, 823e-15 + 45e-15 * code, f) for code in (0, 1, 2, 4, 8)}
    partial = dict(impedances)
    del partial[4]
    with pytest.raises(ValueError):
        model.bit_steps(partial, f)
    swapped = dict(impedances)
    swapped[0], swapped[2] = impedances[2], impedances[0]
    with pytest.raises(ValueError):
        model.bit_steps(swapped, f)


def test_worst_error_in_both_orders():
    reference = {1: 3.8e9, 15: 3.2e9}
    model_values = {1: 3.8e9 * 1.002, 15: 3.2e9 * 0.99}
    assert model.worst_error_pct(model_values, reference) == pytest.approx(1.0)
    model_values = {1: 3.8e9 * 0.99, 15: 3.2e9 * 1.002}
    assert model.worst_error_pct(model_values, reference) == pytest.approx(1.0)
    shifts = {"small": -500.0, "large": -4975.0}
    assert model.worst_error_pct({"small": -510.0, "large": -4975.0}, shifts) == pytest.approx(2.0)
    assert model.worst_error_pct({"small": -500.0, "large": -5074.5}, shifts) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        model.worst_error_pct({1: 1.0}, reference)
    with pytest.raises(ValueError):
        model.worst_error_pct({}, {})


def test_waveforms_read_back():
    times, values = sine(3.5e9, 0.6)
    current = [3.6e-3] * len(times)
    read_times, (read_values, read_current) = model.read_waveforms(wrdata(times, values, current), 2)
    assert len(read_times) == len(times)
    assert read_values[10] == pytest.approx(values[10], rel=1e-9)
    assert read_current[-1] == pytest.approx(3.6e-3)


def test_garbled_waveforms_fail():
    times, values = sine(3.5e9, 0.6, stop=31e-9)
    good = wrdata(times, values, values)
    with pytest.raises(ValueError):
        model.read_waveforms("", 2)
    with pytest.raises(ValueError):
        model.read_waveforms(good.replace("e-01", "e-O1", 1), 2)
    with pytest.raises(ValueError):
        model.read_waveforms(good, 3)
    with pytest.raises(ValueError):
        model.read_waveforms(good + "3.1e-08 nan 3.1e-08 1.0\n", 2)
    lines = good.splitlines()
    fields = lines[5].split()
    fields[2] = "9.9e-08"
    lines[5] = " ".join(fields)
    with pytest.raises(ValueError):
        model.read_waveforms("\n".join(lines), 2)


def test_no_oscillation_fails():
    times = [30e-9 + k * 10e-12 for k in range(3001)]
    flat = [1e-4] * len(times)
    with pytest.raises(ValueError):
        model.frequency(times, flat)
    with pytest.raises(ValueError):
        model.amplitude(times, flat)
    short_times, short = sine(3.5e9, 0.6, stop=32e-9)
    with pytest.raises(ValueError):
        model.frequency(short_times, short)


def test_operating_points_read_in_order():
    log = "Doing analysis at TEMP = 27\n" + "\n".join(
        f"v(freq{k}) = {3.9 - 0.1 * k:.6e}\nv(amp{k}) = {0.5 + 0.05 * k:.6e}" for k in range(3))
    points = model.operating_points(log, 3)
    assert points[0] == (pytest.approx(3.9), pytest.approx(0.5))
    assert points[2] == (pytest.approx(3.7), pytest.approx(0.6))


def test_operating_points_missing_or_repeated_fail():
    with pytest.raises(ValueError):
        model.operating_points("v(freq0) = 3.9\n", 1)
    with pytest.raises(ValueError, match="twice"):
        model.operating_points("v(freq0) = 3.9\nv(amp0) = 0.6\nv(amp0) = 0.7\n", 1)
    with pytest.raises(ValueError):
        model.operating_points("v(freq0) = nan\nv(amp0) = 0.6\n", 1)


def test_operating_point_deck_codes():
    deck = model.operating_point_deck("header.spice", [(8, 1, 0.001)], {"c0": 1.1e-12})
    assert ".model sentank_fit sentank_osc c0=1.1e-12" in deck
    assert "nosc0 lo lo lo hi hi lo lo lo bead0 freq0 amp0 sentank_fit" in deck
    assert "vbead0 bead0 0 0.001" in deck
