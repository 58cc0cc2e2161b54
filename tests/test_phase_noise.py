"""Tests of the phase-noise estimate and its tank measurement."""

import math

import pytest

from sentank import coil
from sentank import model
from sentank import phase_noise as pn

FF_HOT = 85.0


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


def kt(temp_c):
    return pn.BOLTZMANN * (temp_c + 273.15)


def ff_hot_case(**changes):
    """Inputs near the extracted core at ff_hot, capacitor code 0, tail code 0."""
    case = dict(f0=4.026e9, inductance=1.4943e-9, amplitude=0.60, tail_current=2.314e-3,
                tank_conductance=1 / 366.1, gamma=0.86, tail_2f0=2.94e-22, tail_share=0.9,
                slope=-11.2e9, tail_offset=8.87e-20, temp_c=FF_HOT, offset=1e6)
    case.update(changes)
    return case


# Tank sweep
def test_resonance_of_a_known_tank():
    freqs = sweep(3.9e9)
    reals, imags = rlc(3.9e9, 350.0, 9.0, freqs)
    f_r, rp, q = pn.resonance(freqs, reals, imags)
    print(f"resonance {f_r / 1e9:.5f} GHz, Rp {rp:.2f} Ohm, Q {q:.3f}")
    assert f_r == pytest.approx(3.9e9, abs=0, rel=1e-4)
    assert rp == pytest.approx(350.0, abs=0, rel=1e-3)
    assert q == pytest.approx(9.0, abs=0, rel=1e-2)


def test_resonance_tells_a_doubled_q():
    freqs = sweep(3.5e9)
    _, _, q_low = pn.resonance(freqs, *rlc(3.5e9, 300.0, 8.0, freqs))
    _, _, q_high = pn.resonance(freqs, *rlc(3.5e9, 300.0, 16.0, freqs))
    assert q_high / q_low == pytest.approx(2.0, abs=0, rel=2e-2)


def test_resonance_rejects_bad_sweeps():
    freqs = sweep(3.5e9)
    reals, imags = rlc(3.5e9, 300.0, 8.0, freqs)
    with pytest.raises(ValueError):
        pn.resonance(freqs[:3], reals[:3], imags[:3])
    with pytest.raises(ValueError):
        pn.resonance(list(reversed(freqs)), reals, imags)
    with pytest.raises(ValueError):
        pn.resonance(freqs, reals[:-1], imags)
    with pytest.raises(ValueError):
        pn.resonance(freqs, reals[:200] + [math.nan] + reals[201:], imags)
    off_band = sweep(5e9)
    with pytest.raises(ValueError):
        pn.resonance(off_band, *rlc(3.5e9, 300.0, 8.0, off_band))


def test_conductance_of_a_known_tank():
    # a parallel RLC has Re(1/Z) = 1/Rp at every frequency
    freqs = sweep(3.9e9)
    reals, imags = rlc(3.9e9, 366.1, 9.0, freqs)
    for f in (3.9e9, 3.7e9, 4.05e9):
        conductance = pn.conductance_at(freqs, reals, imags, f)
        print(f"G at {f / 1e9:.2f} GHz: {conductance * 1e3:.5f} mS")
        assert conductance == pytest.approx(1 / 366.1, abs=0, rel=1e-9)


def test_conductance_follows_a_series_loss():
    # a coil with series R: G = R / (R^2 + (w L)^2), which falls with frequency
    inductance, resistance = 1.5e-9, 3.0
    freqs = sweep(3.9e9)
    zs = [1 / (1 / complex(resistance, 2 * math.pi * f * inductance)) for f in freqs]
    reals, imags = [z.real for z in zs], [z.imag for z in zs]
    for f in (3.5e9, 4.2e9):
        expected = resistance / (resistance ** 2 + (2 * math.pi * f * inductance) ** 2)
        assert pn.conductance_at(freqs, reals, imags, f) == pytest.approx(expected, abs=0, rel=1e-4)


def test_conductance_rejects_bad_input():
    freqs = sweep(3.9e9)
    reals, imags = rlc(3.9e9, 366.1, 9.0, freqs)
    with pytest.raises(ValueError, match="outside"):
        pn.conductance_at(freqs, reals, imags, 5e9)
    with pytest.raises(ValueError):
        pn.conductance_at(freqs, reals, imags, math.nan)
    with pytest.raises(ValueError):
        pn.conductance_at(freqs, reals[:-1], imags, 3.9e9)
    with pytest.raises(ValueError, match="no loss"):
        pn.conductance_at(freqs, [-r for r in reals], imags, 3.9e9)


# Tank capacitance from the coil
def test_coil_inductance_is_the_coil_models():
    inductance = pn.coil_inductance()
    lumped = coil.derate(coil.lumped_coil(coil.PRODUCT_GEOMETRY, straps=coil.PRODUCT_STRAPS))
    print(f"L {inductance * 1e9:.5f} nH")
    assert inductance == lumped.differential_inductance
    assert inductance == pytest.approx(1.494e-9, abs=0, rel=5e-3)


def test_tank_capacitance_known_value():
    # 1 nH resonates at 1 GHz with 1 / (4 pi^2) nF
    assert pn.tank_capacitance(1e9, 1e-9) == pytest.approx(1e-9 / (4 * math.pi ** 2), abs=0, rel=1e-12)
    assert pn.tank_capacitance(4.027e9, 1.4943e-9) == pytest.approx(1.045e-12, abs=0, rel=2e-3)
    assert pn.tank_capacitance(2e9, 1e-9) == pytest.approx(pn.tank_capacitance(1e9, 1e-9) / 4, abs=0, rel=1e-12)
    with pytest.raises(ValueError):
        pn.tank_capacitance(0.0, 1e-9)
    with pytest.raises(ValueError):
        pn.tank_capacitance(4e9, math.inf)


def test_tank_rp_known_value():
    assert pn.tank_rp(0.6, 3e-3) == pytest.approx(math.pi * 0.6 / 6e-3)
    with pytest.raises(ValueError):
        pn.tank_rp(0.6, 0.0)


# White sources
def test_white_known_value():
    # S / (4 C^2 A^2 w^2) = 4e-24 / (4 1e-24 1 1e12) = 1e-12 at w = 1e6 rad/s
    value = pn.white_dbc(4e-24, 1e-12, 1.0, 1e6 / (2 * math.pi))
    print(f"white source {value:.6f} dBc/Hz, -120 expected")
    assert value == pytest.approx(-120.0, abs=1e-9)


def test_white_scales_as_expected():
    base = pn.white_dbc(1e-22, 1e-12, 0.6, 1e6)
    assert pn.white_dbc(2e-22, 1e-12, 0.6, 1e6) == pytest.approx(base + 3.0103, abs=1e-4)
    assert pn.white_dbc(1e-22, 2e-12, 0.6, 1e6) == pytest.approx(base - 6.0206, abs=1e-4)
    assert pn.white_dbc(1e-22, 1e-12, 1.2, 1e6) == pytest.approx(base - 6.0206, abs=1e-4)
    assert pn.white_dbc(1e-22, 1e-12, 0.6, 2e6) == pytest.approx(base - 6.0206, abs=1e-4)


def test_white_matches_the_ideal_tank():
    # Hajimiri and Lee's ideal tank kT / (R C^2 A^2 w^2), and Leeson with F = 1
    temp, rp, capacitance, amplitude, f0, offset = 27.0, 366.1, 1.046e-12, 0.6, 4.026e9, 1e6
    value = pn.white_dbc(pn.tank_density(1 / rp, temp), capacitance, amplitude, offset)
    ideal = kt(temp) / (rp * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)
    q = 2 * math.pi * f0 * rp * capacitance
    leeson = 2 * kt(temp) / (amplitude ** 2 / (2 * rp)) * (f0 / (2 * q * offset)) ** 2
    print(f"tank {value:.4f} dBc/Hz, ideal {10 * math.log10(ideal):.4f}, Leeson {10 * math.log10(leeson):.4f}")
    assert value == pytest.approx(10 * math.log10(ideal), abs=1e-9)
    assert value == pytest.approx(10 * math.log10(leeson), abs=1e-9)


def test_white_rejects_bad_inputs():
    for args in ((0.0, 1e-12, 0.6, 1e6), (1e-22, -1e-12, 0.6, 1e6), (1e-22, 1e-12, math.nan, 1e6),
                 (1e-22, 1e-12, 0.6, 0.0), ("1e-22", 1e-12, 0.6, 1e6), (None, 1e-12, 0.6, 1e6)):
        with pytest.raises(ValueError):
            pn.white_dbc(*args)


def test_tank_density_known_value():
    assert pn.tank_density(1 / 1000.0, 27.0) == pytest.approx(4 * kt(27.0) / 1000.0, abs=0, rel=1e-12)
    with pytest.raises(ValueError):
        pn.tank_density(0.0, 27.0)
    with pytest.raises(ValueError):
        pn.tank_density(1e-3, -300.0)


# Pair
def test_pair_gamma_known_value():
    gm = 13.7e-3
    sid = 4 * kt(FF_HOT) * gm * 0.86
    assert pn.pair_gamma(sid, gm, FF_HOT) == pytest.approx(0.86, abs=0, rel=1e-12)
    assert pn.pair_gamma(2 * sid, gm, FF_HOT) == pytest.approx(1.72, abs=0, rel=1e-12)
    with pytest.raises(ValueError):
        pn.pair_gamma(sid, 0.0, FF_HOT)
    with pytest.raises(ValueError):
        pn.pair_gamma(math.nan, gm, FF_HOT)


def test_pair_density_known_value():
    # 4kT gamma 2 I / (pi A): I = pi / 2 mA and A = 1 V give 4kT gamma 1 mS
    density = pn.pair_density(0.9, math.pi / 2 * 1e-3, 1.0, 27.0)
    assert density == pytest.approx(4 * kt(27.0) * 0.9 * 1e-3, abs=0, rel=1e-12)
    assert pn.pair_density(0.9, math.pi * 1e-3, 1.0, 27.0) == pytest.approx(2 * density, abs=0, rel=1e-12)
    assert pn.pair_density(0.9, math.pi / 2 * 1e-3, 2.0, 27.0) == pytest.approx(density / 2, abs=0, rel=1e-12)
    with pytest.raises(ValueError):
        pn.pair_density(0.9, -1e-3, 1.0, 27.0)


def test_pair_adds_gamma_when_current_limited():
    # Rp = pi A / (2 I): the pair's part sits 10 log10(gamma) from the tank's
    amplitude, current, gamma = 0.6, 2.3e-3, 0.86
    rp = pn.tank_rp(amplitude, current)
    parts = pn.estimate(**ff_hot_case(amplitude=amplitude, tail_current=current, gamma=gamma,
                                      tank_conductance=1 / rp))
    print(f"tank {parts['tank']:.3f}, pair {parts['pair']:.3f} dBc/Hz")
    assert parts["pair"] - parts["tank"] == pytest.approx(10 * math.log10(gamma), abs=1e-9)


# Tail
def test_tail_conversion_counts_both_sidebands():
    # fundamental 1/pi and third harmonic 1/(3 pi) add in amplitude
    assert pn.TAIL_CONVERSION == pytest.approx((1 / math.pi + 1 / (3 * math.pi)) ** 2, abs=0, rel=1e-12)
    assert pn.TAIL_CONVERSION * math.pi ** 2 == pytest.approx(16 / 9, abs=0, rel=1e-12)
    assert pn.tail_density(1e-22) == pytest.approx(16 / (9 * math.pi ** 2) * 1e-22, abs=0, rel=1e-12)
    assert pn.tail_density(1e-22, 0.5) == pytest.approx(8 / (9 * math.pi ** 2) * 1e-22, abs=0, rel=1e-12)
    ratio = pn.tail_density(2.94e-22) / pn.tank_density(1 / 387.0, FF_HOT)
    print(f"tail against the tank at the ff_hot densities: {ratio:.3f}")
    assert ratio == pytest.approx(1.04, abs=0.02)
    with pytest.raises(ValueError):
        pn.tail_density(1e-22, 0.0)
    with pytest.raises(ValueError):
        pn.tail_density(-1e-22)


def test_offset_known_value():
    # K^2 S / (2 df^2) with K = 1 MHz/mA, S = 2e-18 A^2/Hz, df = 1 MHz is 1e-12
    value = pn.offset_dbc(1e9, 2e-18, 1e6)
    print(f"offset term {value:.6f} dBc/Hz, -120 expected")
    assert value == pytest.approx(-120.0, abs=1e-9)
    assert pn.offset_dbc(2e9, 2e-18, 1e6) == pytest.approx(value + 6.0206, abs=1e-4)
    assert pn.offset_dbc(1e9, 2e-18, 2e6) == pytest.approx(value - 6.0206, abs=1e-4)


def test_offset_at_the_reviewed_ff_hot_point():
    # K = -11.2 MHz/mA and 8.87e-20 A^2/Hz gave -112.6 dBc/Hz alone
    value = pn.offset_dbc(-11.2e9, 8.87e-20, 1e6)
    print(f"tail at the offset {value:.3f} dBc/Hz")
    assert value == pytest.approx(-112.6, abs=0.1)
    assert pn.offset_dbc(11.2e9, 8.87e-20, 1e6) == value
    assert pn.offset_dbc(0.0, 8.87e-20, 1e6) == -math.inf
    with pytest.raises(ValueError):
        pn.offset_dbc(math.nan, 8.87e-20, 1e6)
    with pytest.raises(ValueError):
        pn.offset_dbc(-11.2e9, 0.0, 1e6)


def test_current_slope_known_value():
    # IREF stepped 1 uA either way at ff_hot: 4.027271 GHz at 2.2155 mA, 4.025064 GHz at 2.4127 mA
    slope = pn.current_slope(4.027271e9, 4.025064e9, 2.2155e-3, 2.4127e-3)
    print(f"K {slope / 1e9:.4f} MHz/mA")
    assert slope == pytest.approx(-2.207e6 / 0.1972e-3, abs=0, rel=1e-9)
    assert slope / 1e9 == pytest.approx(-11.19, abs=0.01)
    rising = pn.current_slope(3.8e9, 3.801e9, 4.0e-3, 4.1e-3)
    assert rising == pytest.approx(1e9 * 10, abs=0, rel=1e-9)


def test_current_slope_rejects_swapped_or_bad_runs():
    with pytest.raises(ValueError, match="no more tail current"):
        pn.current_slope(4.025064e9, 4.027271e9, 2.4127e-3, 2.2155e-3)
    with pytest.raises(ValueError):
        pn.current_slope(4.0e9, 4.0e9, 2.3e-3, 2.3e-3)
    with pytest.raises(ValueError):
        pn.current_slope(4.0e9, math.nan, 2.2e-3, 2.4e-3)
    with pytest.raises(ValueError):
        pn.current_slope(4.0e9, 4.0e9, -2.2e-3, 2.4e-3)


# Whole estimate
def test_total_sums_powers():
    assert pn.total_dbc([-120.0, -120.0]) == pytest.approx(-120.0 + 10 * math.log10(2), abs=1e-9)
    assert pn.total_dbc([-110.0, -120.0]) == pytest.approx(-110.0 + 10 * math.log10(1.1), abs=1e-9)
    assert pn.total_dbc([-120.0, -math.inf]) == pytest.approx(-120.0, abs=1e-12)
    with pytest.raises(ValueError):
        pn.total_dbc([])
    with pytest.raises(ValueError):
        pn.total_dbc([-math.inf])
    with pytest.raises(ValueError):
        pn.total_dbc([-120.0, math.nan])


def test_estimate_at_ff_hot():
    parts = pn.estimate(**ff_hot_case())
    print("parts: " + ", ".join(f"{name} {value:.2f}" for name, value in parts.items()))
    assert set(parts) == {"tank", "pair", "tail_2f0", "tail_offset", "total"}
    assert parts["total"] == pytest.approx(pn.total_dbc([parts[name] for name in
                                                        ("tank", "pair", "tail_2f0", "tail_offset")]))
    capacitance = pn.tank_capacitance(4.026e9, 1.4943e-9)
    tank = 4 * kt(FF_HOT) / 366.1 / (4 * capacitance ** 2 * 0.36 * (2 * math.pi * 1e6) ** 2)
    assert parts["tank"] == pytest.approx(10 * math.log10(tank), abs=1e-9)
    assert parts["tail_offset"] == pytest.approx(-112.6, abs=0.1)
    assert -121 < parts["tank"] < -120
    assert parts["total"] > parts["tail_offset"]


def test_estimate_moves_only_the_tank_with_rp():
    # doubling the tank's own Rp at fixed C lowers its part by 3 dB and nothing else
    low = pn.estimate(**ff_hot_case(tank_conductance=1 / 366.1))
    high = pn.estimate(**ff_hot_case(tank_conductance=1 / 732.2))
    assert high["tank"] == pytest.approx(low["tank"] - 10 * math.log10(2), abs=1e-9)
    for name in ("pair", "tail_2f0", "tail_offset"):
        assert high[name] == low[name]
    assert high["total"] < low["total"]


def test_estimate_takes_c_from_l_and_f0_not_from_q():
    # the tank's own Rp (366.1 Ohm) counts, whatever the oscillation's 2 I / (pi A) says (411.6 Ohm)
    case = ff_hot_case(tank_conductance=1 / 366.1)
    capacitance = pn.tank_capacitance(case["f0"], case["inductance"])
    own = pn.white_dbc(4 * kt(FF_HOT) / 366.1, capacitance, case["amplitude"], 1e6)
    oscillation = pn.white_dbc(4 * kt(FF_HOT) / 411.6, capacitance, case["amplitude"], 1e6)
    parts = pn.estimate(**case)
    print(f"tank part {parts['tank']:.3f} dBc/Hz; {oscillation:.3f} with the oscillation's Rp")
    assert parts["tank"] == pytest.approx(own, abs=1e-9)
    assert parts["tank"] - oscillation == pytest.approx(10 * math.log10(411.6 / 366.1), abs=1e-9)
    # a Q scaled by 411.6 / 366.1 would imply 0.93 pF, and the part would rise by about 1 dB
    assert pn.estimate(**ff_hot_case(inductance=1.4943e-9 * 411.6 / 366.1))["tank"] > parts["tank"] + 0.9


def test_estimate_rejects_missing_and_garbled_inputs():
    case = ff_hot_case()
    del case["gamma"]
    with pytest.raises(TypeError):
        pn.estimate(**case)
    for name, value in (("amplitude", 0.0), ("f0", math.nan), ("tank_conductance", -1e-3),
                        ("tail_offset", math.inf), ("slope", "fast"), ("temp_c", -400.0),
                        ("inductance", None)):
        with pytest.raises(ValueError):
            pn.estimate(**ff_hot_case(**{name: value}))


# Runs with IREF stepped
def trapezoidal_run(f, amplitude, current, step=10e-12, start=30e-9, stop=61e-9, ripple=0.3e-3):
    """wrdata text of vd and itail as a fixed-step trapezoidal run would show a tank at f."""
    apparent = math.atan(math.pi * f * step) / (math.pi * step)
    lines = []
    for k in range(round(start / step), round(stop / step) + 1):
        t = k * step
        vd = amplitude * math.sin(2 * math.pi * apparent * t + 0.3)
        itail = current + ripple * math.cos(4 * math.pi * apparent * t)
        lines.append(f"{t:.12e} {vd:.12e} {t:.12e} {itail:.12e}")
    return "\n".join(lines) + "\n"


WINDOW = (30e-9, 60e-9)


def test_oscillation_known_run():
    run = model.core_oscillation(trapezoidal_run(4.026e9, 0.60, 2.3e-3), 10e-12, WINDOW)
    print(f"run: {run['f'] / 1e9:.6f} GHz, {run['amp']:.5f} V, {run['itail'] * 1e3:.5f} mA, "
          f"halves {run['drift_ppm']:+.3f} ppm")
    assert run["f"] == pytest.approx(4.026e9, abs=0, rel=1e-7)
    assert run["amp"] == pytest.approx(0.60, abs=0, rel=1e-3)
    assert run["itail"] == pytest.approx(2.3e-3, abs=0, rel=1e-3)
    assert abs(run["drift_ppm"]) < 0.5


def test_oscillation_gives_k_of_a_known_pair_of_runs():
    # -11.2 MHz/mA over 0.1 mA is -1.12 MHz, 278 ppm at 4.026 GHz
    low = model.core_oscillation(trapezoidal_run(4.02656e9, 0.59, 2.25e-3), 10e-12, WINDOW)
    high = model.core_oscillation(trapezoidal_run(4.02544e9, 0.61, 2.35e-3), 10e-12, WINDOW)
    slope = pn.current_slope(low["f"], high["f"], low["itail"], high["itail"])
    print(f"K {slope / 1e9:.4f} MHz/mA")
    assert slope / 1e9 == pytest.approx(-11.2, abs=0.01)
    with pytest.raises(ValueError):
        pn.current_slope(high["f"], low["f"], high["itail"], low["itail"])


def test_oscillation_rejects_bad_runs():
    good = trapezoidal_run(4.026e9, 0.60, 2.3e-3)
    with pytest.raises(ValueError, match="not 5e-12"):
        model.core_oscillation(good, 5e-12, WINDOW)
    with pytest.raises(ValueError, match="cover"):
        model.core_oscillation(good, 10e-12, (30e-9, 70e-9))
    with pytest.raises(ValueError, match="cover"):
        model.core_oscillation(trapezoidal_run(4.026e9, 0.60, 2.3e-3, start=40e-9), 10e-12, WINDOW)
    with pytest.raises(ValueError, match="no oscillation"):
        model.core_oscillation(trapezoidal_run(4.026e9, 0.01, 2.3e-3), 10e-12, WINDOW)
    with pytest.raises(ValueError, match="no oscillation"):
        model.core_oscillation(trapezoidal_run(4.026e9, 0.60, -2.3e-3, ripple=0.0), 10e-12, WINDOW)
    with pytest.raises(ValueError):
        model.core_oscillation(good.replace("e-", "x-", 1), 10e-12, WINDOW)
    with pytest.raises(ValueError):
        model.core_oscillation("", 10e-12, WINDOW)


def test_capacitor_code():
    assert pn.capacitor_code("0") == 0
    assert pn.capacitor_code("15.0") == 15
    for text in ("16", "-1", "1.5", "nan", "inf", "cap", "", None):
        with pytest.raises(ValueError):
            pn.capacitor_code(text)
