"""Leeson phase-noise estimate of the Sentank tank."""

import math

BOLTZMANN = 1.380649e-23


def tank_rp(amplitude, tail_current):
    """Differential parallel resistance that a current-limited pair sees: A = 2 I Rp / pi."""
    if amplitude <= 0 or tail_current <= 0:
        raise ValueError("amplitude and tail current must be positive")
    return math.pi * amplitude / (2 * tail_current)


# Tail noise near 2 f0 reaching the phase of the carrier, as a share of its density
TAIL_CONVERSION = 16 / (9 * math.pi ** 2)


def noise_parts(rp, temp_c, pair_psd, tail_psd_2f0):
    """Noise factor's three parts, each against the tank's own loss: tank, pair, tail.

    pair_psd is the drain noise current of one pair device at its bias, near f0.
    Half of it reaches the differential tank from each side, counted as if the
    device stayed in balance all cycle, which overstates it.

    The switching pair multiplies the tail current by a square wave of f0,
    (4/pi)(cos w0t - cos 3w0t / 3 + ...), and half the tail current flows
    differentially. A tail noise line at 2 f0 + df therefore lands at f0 + df
    through the fundamental with a gain of 1/pi and at f0 - df through the third
    harmonic with a gain of 1/(3 pi). The two sidebands come from one source, so
    their phase parts add in amplitude and the density that reaches the phase is
    (1/pi + 1/(3 pi))^2 = 16/(9 pi^2) of the tail's. This follows the treatment
    of tail-current noise in Rael and Abidi, "Physical processes of phase noise
    in differential LC oscillators" (Custom Integrated Circuits Conference,
    2000), in its section on the tail current source.

    Tail noise near the offset itself only modulates the amplitude of a
    symmetric pair, so it is left out, and so is its conversion to phase
    through the junction capacitances.
    """
    for value in (rp, pair_psd, tail_psd_2f0):
        if not value > 0:
            raise ValueError("noise densities and Rp must be positive")
    tank_psd = 4 * BOLTZMANN * kelvin(temp_c) / rp
    return {"tank": 1.0,
            "pair": pair_psd / 2 / tank_psd,
            "tail": tail_psd_2f0 * TAIL_CONVERSION / tank_psd}


def noise_factor(rp, temp_c, pair_psd, tail_psd_2f0):
    """Noise factor of the tank and the active devices, the sum of noise_parts."""
    return sum(noise_parts(rp, temp_c, pair_psd, tail_psd_2f0).values())


def leeson_dbc(f0, offset, q, amplitude, rp, factor, temp_c):
    """Single-sideband phase noise in dBc/Hz in the 1/f^2 region (Leeson)."""
    if min(f0, offset, q, amplitude, rp) <= 0 or factor < 1:
        raise ValueError("Leeson needs positive f0, offset, Q, amplitude, Rp and F >= 1")
    power = amplitude ** 2 / (2 * rp)
    ratio = 2 * factor * BOLTZMANN * kelvin(temp_c) / power
    shaping = (f0 / (2 * q * offset)) ** 2
    return 10 * math.log10(ratio * shaping)


def kelvin(temp_c):
    if temp_c < -273.15:
        raise ValueError(f"temperature below absolute zero: {temp_c}")
    return temp_c + 273.15


def resonance(freqs, z_real, z_imag):
    """Peak of a parallel tank's impedance and its loaded Q from the phase slope.

    Returns (f_r, Rp, Q). A parabola through the three evenly spaced samples
    around the largest |Z| refines the peak, and Q = (f_r / 2) |d phase / d f|.
    """
    count = len(freqs)
    if count < 5 or len(z_real) != count or len(z_imag) != count:
        raise ValueError("resonance needs five or more matching samples")
    steps = [b - a for a, b in zip(freqs, freqs[1:])]
    if min(steps) <= 0 or max(steps) > 1.001 * min(steps):
        raise ValueError("frequencies must rise in even steps")
    mags = [math.hypot(r, i) for r, i in zip(z_real, z_imag)]
    peak = max(range(count), key=lambda k: mags[k])
    if peak in (0, count - 1):
        raise ValueError("no resonance inside the swept band")

    # parabola in steps about the largest sample
    below, centre, above = mags[peak - 1:peak + 2]
    curve = (below + above) / 2 - centre
    tilt = (above - below) / 2
    shift = -tilt / (2 * curve) if curve < 0 else 0.0
    f_r = freqs[peak] + shift * steps[0]
    rp = centre - tilt * tilt / (4 * curve) if curve < 0 else centre

    # phase slope across the peak
    phases = [math.atan2(i, r) for r, i in zip(z_real, z_imag)]
    slope = (phases[peak + 1] - phases[peak - 1]) / (freqs[peak + 1] - freqs[peak - 1])
    return f_r, rp, f_r / 2 * abs(slope)
