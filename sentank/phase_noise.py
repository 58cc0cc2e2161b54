"""Phase-noise estimate of the Sentank oscillator."""

import math

from sentank import coil

BOLTZMANN = 1.380649e-23

# Tail noise near 2 f0 reaching the phase of the carrier, as a share of its density
TAIL_CONVERSION = 16 / (9 * math.pi ** 2)


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def kelvin(temp_c):
    temp_c = finite("temperature", temp_c)
    if temp_c < -273.15:
        raise ValueError(f"temperature below absolute zero: {temp_c}")
    return temp_c + 273.15


def coil_inductance():
    """Differential inductance of the product coil with its straps, at zero bead."""
    lumped = coil.lumped_coil(coil.PRODUCT_GEOMETRY, straps=coil.PRODUCT_STRAPS)
    return coil.derate(lumped).differential_inductance


def tank_capacitance(f0, inductance):
    """Differential capacitance that resonates with L at f0, C = 1 / ((2 pi f0)^2 L)."""
    f0 = positive("f0", f0)
    inductance = positive("inductance", inductance)
    return 1 / ((2 * math.pi * f0) ** 2 * inductance)


def tank_rp(amplitude, tail_current):
    """Differential parallel resistance that a current-limited pair sees: A = 2 I Rp / pi."""
    amplitude = positive("amplitude", amplitude)
    tail_current = positive("tail current", tail_current)
    return math.pi * amplitude / (2 * tail_current)


def white_dbc(density, capacitance, amplitude, offset):
    """Phase noise in dBc/Hz of a white differential noise current across the tank.

    density is the single-sided density S (A^2/Hz) of a current between OUTP
    and OUTN, capacitance the differential C and amplitude the differential
    peak A. A charge q injected at phase w0 t moves the phase by
    Gamma(w0 t) q / (C A), and the tank's impulse sensitivity is a sinusoid
    whose mean square is 1/2. Hajimiri and Lee, "A general theory of phase
    noise in electrical oscillators" (IEEE Journal of Solid-State Circuits,
    1998), give in the section on phase noise from white sources

        L(df) = Gamma_rms^2 S / (2 q_max^2 (2 pi df)^2),  q_max = C A,

    which is S / (4 C^2 A^2 (2 pi df)^2) here. For the tank's own loss,
    S = 4kT / R, this is kT / (R C^2 A^2 (2 pi df)^2), the result that the same
    paper gives for an ideal LC tank in its section on general considerations
    and that Leeson's form with F = 1, P = A^2 / (2 R) and Q = 2 pi f0 R C
    reproduces. It holds in the 1/f^2 region, far above the flicker corner
    and far below f0 / (2 Q).
    """
    density = positive("noise density", density)
    capacitance = positive("capacitance", capacitance)
    amplitude = positive("amplitude", amplitude)
    offset = positive("offset", offset)
    charge = capacitance * amplitude
    return 10 * math.log10(density / (4 * charge ** 2 * (2 * math.pi * offset) ** 2))


def tank_density(conductance, temp_c):
    """Thermal noise 4kT G of the tank's own differential loss."""
    return 4 * BOLTZMANN * kelvin(temp_c) * positive("tank conductance", conductance)


def pair_gamma(drain_density, gm, temp_c):
    """Channel-noise factor gamma = S_id / (4kT gm) of one pair device at its bias."""
    drain_density = positive("drain noise density", drain_density)
    gm = positive("gm", gm)
    return drain_density / (4 * BOLTZMANN * kelvin(temp_c) * gm)


def pair_density(gamma, tail_current, amplitude, temp_c):
    """Stationary equivalent of the switching pair's channel noise, 4kT gamma 2 I / (pi A).

    With device conductances g1 and g2 the pair puts 4kT gamma G(t) across the
    tank, G = g1 g2 / (g1 + g2) being the magnitude of its differential
    conductance, and the noise flows only while both devices conduct. Each
    crossing steers the differential current I/2 - (-I/2) = I while the tank
    voltage slews at 2 pi f0 A, so G integrates to I / (2 pi f0 A) per
    crossing and averages I / (pi A) over a cycle of two crossings. The
    crossings fall where the tank's impulse sensitivity has its peak, so
    against a stationary source, whose sensitivity has a mean square of 1/2,
    the pair counts twice its mean, 4kT gamma 2 I / (pi A). This is the
    argument of Rael and Abidi, "Physical processes of phase noise in
    differential LC oscillators" (Custom Integrated Circuits Conference,
    2000), in the section on the noise of the differential pair, and of
    Hajimiri and Lee in the section on cyclostationary noise sources. When
    the pair limits the current, 2 I / (pi A) equals the tank's loss in
    oscillation, so the pair adds gamma times that loss's noise.
    """
    gamma = positive("gamma", gamma)
    tail_current = positive("tail current", tail_current)
    amplitude = positive("amplitude", amplitude)
    return 4 * BOLTZMANN * kelvin(temp_c) * gamma * 2 * tail_current / (math.pi * amplitude)


def tail_density(density_2f0, share=1.0):
    """Equivalent differential density of the tail's noise near 2 f0.

    The switching pair multiplies the tail current by a square wave of f0,
    (4/pi)(cos w0t - cos 3w0t / 3 + ...), and half the tail current flows
    differentially. A tail noise line at 2 f0 + df therefore lands at f0 + df
    through the fundamental with a gain of 1/pi and at f0 - df through the third
    harmonic with a gain of 1/(3 pi). The two sidebands come from one source, so
    their phase parts add in amplitude and the density that reaches the phase is
    (1/pi + 1/(3 pi))^2 = 16/(9 pi^2) of the tail's. This follows the treatment
    of tail-current noise in Rael and Abidi, "Physical processes of phase noise
    in differential LC oscillators", in the section on the tail current source.
    share is the part of the DAC's noise current that reaches the pair's
    sources past the tail node's capacitance.
    """
    density_2f0 = positive("tail noise density at 2 f0", density_2f0)
    share = positive("tail share", share)
    return TAIL_CONVERSION * share * density_2f0


def offset_dbc(slope, density, offset):
    """Phase noise in dBc/Hz of tail current noise at the offset itself.

    The frequency follows the tail current, K = df0 / dI, because the
    amplitude sets the devices' mean capacitance. Noise of density S_I at the
    offset df gives frequency noise K^2 S_I (Hz^2/Hz), phase noise
    K^2 S_I / df^2 (rad^2/Hz) and, split over two sidebands,
    L(df) = K^2 S_I / (2 df^2). This is the tail's low-frequency path in
    Rael and Abidi, "Physical processes of phase noise in differential LC
    oscillators", in the section on the tail current source, with K taken
    from the circuit rather than from the varactor-like capacitances alone.
    The sign of K drops out. K = 0 gives no noise (-inf).
    """
    slope = finite("K", slope)
    density = positive("tail noise density at the offset", density)
    offset = positive("offset", offset)
    if slope == 0:
        return -math.inf
    return 10 * math.log10(slope ** 2 * density / (2 * offset ** 2))


def current_slope(f_low, f_high, i_low, i_high):
    """K = df / dI from two runs at a lower and a higher tail current (Hz/A)."""
    for name, value in (("f_low", f_low), ("f_high", f_high), ("i_low", i_low), ("i_high", i_high)):
        positive(name, value)
    if not i_high > i_low:
        raise ValueError(f"the higher run carries no more tail current ({i_high:.6g} A against {i_low:.6g} A)")
    return (f_high - f_low) / (i_high - i_low)


def capacitor_code(text):
    """A capacitor code from 0 to 15, given as text ("15" or "15.0")."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"the capacitor code is not a number: {text!r}") from None
    if not value.is_integer() or not 0 <= value <= 15:
        raise ValueError(f"the capacitor code must be a whole number from 0 to 15, not {text!r}")
    return int(value)


def total_dbc(parts):
    """Sum of uncorrelated parts given in dBc/Hz."""
    values = [finite("part", value) if value != -math.inf else value for value in parts]
    if not values or all(value == -math.inf for value in values):
        raise ValueError("no part to sum")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def estimate(*, f0, inductance, amplitude, tail_current, tank_conductance, gamma,
             tail_2f0, tail_share, slope, tail_offset, temp_c, offset=1e6):
    """The four parts and their total, each in dBc/Hz.

    C comes from L and f0, the tank's noise from its own conductance in an AC
    run, the pair's from gamma and the cycle's mean conductance, the tail's
    near 2 f0 from its density and share, and the tail's at the offset from K.
    """
    capacitance = tank_capacitance(f0, inductance)
    parts = {
        "tank": white_dbc(tank_density(tank_conductance, temp_c), capacitance, amplitude, offset),
        "pair": white_dbc(pair_density(gamma, tail_current, amplitude, temp_c),
                          capacitance, amplitude, offset),
        "tail_2f0": white_dbc(tail_density(tail_2f0, tail_share), capacitance, amplitude, offset),
        "tail_offset": offset_dbc(slope, tail_offset, offset),
    }
    parts["total"] = total_dbc(parts.values())
    return parts


def resonance(freqs, z_real, z_imag):
    """Peak of a parallel tank's impedance and its loaded Q from the phase slope.

    Returns (f_r, Rp, Q). A parabola through the three evenly spaced samples
    around the largest |Z| refines the peak, and Q = (f_r / 2) |d phase / d f|.
    """
    count = check_sweep(freqs, z_real, z_imag)
    steps = [b - a for a, b in zip(freqs, freqs[1:])]
    mags = [math.hypot(r, i) for r, i in zip(z_real, z_imag)]
    peak = max(range(count), key=lambda k: mags[k])
    if peak in (0, count - 1):
        raise ValueError("no resonance inside the swept band")

    # fit a parabola about the largest sample
    below, centre, above = mags[peak - 1:peak + 2]
    curve = (below + above) / 2 - centre
    tilt = (above - below) / 2
    shift = -tilt / (2 * curve) if curve < 0 else 0.0
    f_r = freqs[peak] + shift * steps[0]
    rp = centre - tilt * tilt / (4 * curve) if curve < 0 else centre

    # take the phase slope across the peak
    phases = [math.atan2(i, r) for r, i in zip(z_real, z_imag)]
    slope = (phases[peak + 1] - phases[peak - 1]) / (freqs[peak + 1] - freqs[peak - 1])
    return f_r, rp, f_r / 2 * abs(slope)


def conductance_at(freqs, z_real, z_imag, f):
    """Real part of the tank's admittance 1/Z at f, linear between the two nearest samples."""
    check_sweep(freqs, z_real, z_imag)
    f = positive("frequency", f)
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f:.6g} Hz lies outside the sweep {freqs[0]:.6g} to {freqs[-1]:.6g} Hz")
    upper = next(k for k in range(1, len(freqs)) if freqs[k] >= f)
    lower = upper - 1
    values = []
    for k in (lower, upper):
        z = complex(z_real[k], z_imag[k])
        if z == 0:
            raise ValueError(f"zero impedance at {freqs[k]:.6g} Hz")
        values.append((1 / z).real)
    share = (f - freqs[lower]) / (freqs[upper] - freqs[lower])
    conductance = values[0] + share * (values[1] - values[0])
    if conductance <= 0:
        raise ValueError(f"the tank shows no loss at {f:.6g} Hz (G = {conductance:.4g} S)")
    return conductance


def check_sweep(freqs, z_real, z_imag):
    count = len(freqs)
    if count < 5 or len(z_real) != count or len(z_imag) != count:
        raise ValueError("a tank sweep needs five or more matching samples")
    for value in list(freqs) + list(z_real) + list(z_imag):
        finite("sweep sample", value)
    steps = [b - a for a, b in zip(freqs, freqs[1:])]
    if min(steps) <= 0 or max(steps) > 1.001 * min(steps):
        raise ValueError("frequencies must rise in even steps")
    return count
