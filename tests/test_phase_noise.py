"""Tests of the Leeson estimate and its tank measurement."""

import math

import pytest

from sentank import phase_noise as pn


def rlc(f0, rp, q, freqs):
    """Impedance of a parallel RLC with the given resonance, Rp and Q."""
    w0 = 2 * math.pi * f0
    c = q / (w0 * rp)
    inductance = 1 / (w0 * w0 * c)
    out_r, out_i = [], []
    for f in freqs:
        w = 2 * math.pi * f
        admittance = complex(1 / rp, w * c - 1 / (w * inductance))
        z = 1 / admittance
        out_r.append(z.real)
        out_i.append(z.imag)
    return out_r, out_i


def sweep(f0, points=401, span=0.2):
    return [f0 * (1 - span + 2 * span * k / (points - 1)) for k in range(points)]


def test_resonance_of_a_known_tank():
    freqs = sweep(3.9e9)
    reals, imags = rlc(3.9e9, 350.0, 9.0, freqs)
    f_r, rp, q = pn.resonance(freqs, reals, imags)
    print(f"resonance {f_r / 1e9:.5f} GHz, Rp {rp:.2f} Ohm, Q {q:.3f}")
    assert f_r == pytest.approx(3.9e9, rel=1e-4)
    assert rp == pytest.approx(350.0, rel=1e-3)
    assert q == pytest.approx(9.0, rel=1e-2)


def test_resonance_tells_a_doubled_q():
    freqs = sweep(3.5e9)
    _, _, q_low = pn.resonance(freqs, *rlc(3.5e9, 300.0, 8.0, freqs))
    _, _, q_high = pn.resonance(freqs, *rlc(3.5e9, 300.0, 16.0, freqs))
    assert q_high / q_low == pytest.approx(2.0, rel=2e-2)


def test_resonance_rejects_bad_sweeps():
    freqs = sweep(3.5e9)
    reals, imags = rlc(3.5e9, 300.0, 8.0, freqs)
    with pytest.raises(ValueError):
        pn.resonance(freqs[:3], reals[:3], imags[:3])
    with pytest.raises(ValueError):
        pn.resonance(list(reversed(freqs)), reals, imags)
    with pytest.raises(ValueError):
        pn.resonance(freqs, reals[:-1], imags)
    off_band = sweep(5e9)
    with pytest.raises(ValueError):
        pn.resonance(off_band, *rlc(3.5e9, 300.0, 8.0, off_band))


def test_leeson_known_value():
    # 2 F k T / P with F = 1, T = 290 K, P = 1 mW, and f0 / (2 Q df) = 1000
    temp = 290 - 273.15
    amplitude = math.sqrt(2 * 1e-3 * 500.0)
    expected = 10 * math.log10(2 * pn.BOLTZMANN * 290 / 1e-3 * 1e6)
    value = pn.leeson_dbc(4e9, 1e6, 2.0, amplitude, 500.0, 1.0, temp)
    print(f"Leeson {value:.3f} dBc/Hz against {expected:.3f}")
    assert value == pytest.approx(expected, abs=1e-9)


def test_leeson_scales_as_expected():
    base = pn.leeson_dbc(3.9e9, 1e6, 9.0, 0.6, 350.0, 3.0, 27.0)
    assert pn.leeson_dbc(3.9e9, 1e6, 18.0, 0.6, 350.0, 3.0, 27.0) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pn.leeson_dbc(3.9e9, 2e6, 9.0, 0.6, 350.0, 3.0, 27.0) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pn.leeson_dbc(3.9e9, 1e6, 9.0, 1.2, 350.0, 3.0, 27.0) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pn.leeson_dbc(3.9e9, 1e6, 9.0, 0.6, 350.0, 6.0, 27.0) == pytest.approx(base + 3.0103, abs=1e-3)


def test_leeson_rejects_bad_inputs():
    with pytest.raises(ValueError):
        pn.leeson_dbc(3.9e9, 1e6, 0.0, 0.6, 350.0, 3.0, 27.0)
    with pytest.raises(ValueError):
        pn.leeson_dbc(3.9e9, 1e6, 9.0, 0.6, 350.0, 0.5, 27.0)
    with pytest.raises(ValueError):
        pn.leeson_dbc(3.9e9, 1e6, 9.0, 0.6, 350.0, 3.0, -300.0)


def test_noise_factor_known_value():
    # a pair density of 4kT/Rp gives half a unit, a tail density of 9 pi^2/16 4kT/Rp one unit
    temp = 27.0
    tank = 4 * pn.BOLTZMANN * (temp + 273.15) / 350.0
    tail_unit = tank * 9 * math.pi ** 2 / 16
    factor = pn.noise_factor(350.0, temp, tank, tail_unit)
    print(f"noise factor {factor:.6f}, parts {pn.noise_parts(350.0, temp, tank, tail_unit)}")
    assert factor == pytest.approx(2.5, rel=1e-12)
    assert pn.noise_factor(350.0, temp, 2 * tank, tail_unit) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(ValueError):
        pn.noise_factor(350.0, temp, -tank, tank)


def test_tail_conversion_counts_both_sidebands():
    # fundamental 1/pi and third harmonic 1/(3 pi) add in amplitude
    assert pn.TAIL_CONVERSION == pytest.approx((1 / math.pi + 1 / (3 * math.pi)) ** 2, rel=1e-12)
    assert pn.TAIL_CONVERSION * math.pi ** 2 == pytest.approx(16 / 9, rel=1e-12)
    temp = 85.0
    tank = 4 * pn.BOLTZMANN * (temp + 273.15) / 387.0
    parts = pn.noise_parts(387.0, temp, 1e-30, 2.94e-22)
    print(f"tail part at the ff_hot densities: {parts['tail']:.3f}")
    assert parts["tail"] == pytest.approx(2.94e-22 * 16 / (9 * math.pi ** 2) / tank, rel=1e-12)
    assert parts["tail"] == pytest.approx(1.04, abs=0.02)
    assert parts["tank"] == 1.0


def test_tank_rp_known_value():
    assert pn.tank_rp(0.6, 3e-3) == pytest.approx(math.pi * 0.6 / 6e-3)
    with pytest.raises(ValueError):
        pn.tank_rp(0.6, 0.0)
