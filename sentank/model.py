"""Sentank oscillator model: waveform measures, parameters and model runs."""

import math
import re

from sentank import bench

# Relative spread allowed between the time steps of one waveform
STEP_TOLERANCE = 1e-3

# Fewest rising crossings that a frequency is fitted to
MIN_CROSSINGS = 20

BITS = 4
OUTPUT = re.compile(r"^\s*v\((freq|amp)(\d+)\)\s*=\s*(\S+)\s*$")


def read_waveforms(text, count):
    """Read ngspice wrdata output of count vectors: one shared time column and the values."""
    times = []
    columns = [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"line {number} is not numeric: {line.strip()!r}") from None
        if len(fields) != 2 * count:
            raise ValueError(f"line {number} has {len(fields)} fields, expected {2 * count}")
        if not all(math.isfinite(field) for field in fields):
            raise ValueError(f"line {number} is not finite: {line.strip()!r}")
        if any(fields[2 * k] != fields[0] for k in range(count)):
            raise ValueError(f"line {number} has unequal time columns")
        times.append(fields[0])
        for k in range(count):
            columns[k].append(fields[2 * k + 1])
    if len(times) < 2:
        raise ValueError("no waveform in the data")
    return times, columns


def uniform_step(times):
    """The time step of a waveform sampled at one fixed step."""
    steps = [b - a for a, b in zip(times, times[1:])]
    if not steps or min(steps) <= 0:
        raise ValueError("times must rise")
    step = sum(steps) / len(steps)
    if max(abs(s / step - 1) for s in steps) > STEP_TOLERANCE:
        raise ValueError(f"steps range from {min(steps):.4g} to {max(steps):.4g} s, not one fixed step")
    return step


def trapezoidal_frequency(apparent, step):
    """Frequency of a sinusoid that trapezoidal integration at a fixed step shows as apparent.

    The rule advances a lossless resonance by 2 atan(w h / 2) a step rather
    than w h, so the waveform runs slow by about (w h)^2 / 12 (0.5% at 3.9 GHz
    and 10 ps). Inverting that phase advance restores the circuit's frequency.
    """
    if apparent <= 0 or step <= 0:
        raise ValueError("frequency and step must be positive")
    angle = math.pi * apparent * step
    if angle >= math.pi / 2:
        raise ValueError("the step is too long for the frequency")
    return math.tan(angle) / (math.pi * step)


def crossings(times, values, level, rising):
    """Times at which values cross level, rising or falling, interpolated between samples."""
    found = []
    for k in range(len(values) - 1):
        before, after = values[k], values[k + 1]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[k] + share * (times[k + 1] - times[k]))
    return found


def rising_crossings(times, values, level=0.0):
    return crossings(times, values, level, True)


def fit_period(crossings):
    """Least-squares period through crossing times and its standard error."""
    count = len(crossings)
    if count < MIN_CROSSINGS:
        raise ValueError(f"only {count} rising crossings, {MIN_CROSSINGS} or more are needed")
    mean_index = (count - 1) / 2
    mean_time = sum(crossings) / count
    spread = sum((k - mean_index) ** 2 for k in range(count))
    period = sum((k - mean_index) * (t - mean_time) for k, t in enumerate(crossings)) / spread
    if period <= 0:
        raise ValueError("crossings do not rise in time")
    residuals = [t - mean_time - period * (k - mean_index) for k, t in enumerate(crossings)]
    error = math.sqrt(sum(r * r for r in residuals) / (count - 2) / spread)
    return period, error


def frequency(times, values):
    """Frequency from the rising zero crossings, with its standard error."""
    period, error = fit_period(rising_crossings(times, values))
    return 1 / period, error / period ** 2


def _vertex(values, k):
    """Height of the parabola through the sample k and its two neighbours."""
    below, centre, above = values[k - 1], values[k], values[k + 1]
    curve = below - 2 * centre + above
    if curve == 0:
        return centre
    return centre - (above - below) ** 2 / (8 * curve)


def amplitude(times, values):
    """Peak amplitude, the mean over whole cycles of half the peak-to-peak swing."""
    edges = rising_crossings(times, values)
    if len(edges) < 2:
        raise ValueError("no whole cycle in the waveform")
    swings = []
    k = 0
    for first, last in zip(edges, edges[1:]):
        while times[k] < first:
            k += 1
        stop = k
        while stop < len(times) and times[stop] < last:
            stop += 1
        top = max(range(k, stop), key=lambda j: values[j])
        bottom = min(range(k, stop), key=lambda j: values[j])
        if 0 < top < len(values) - 1 and 0 < bottom < len(values) - 1:
            swings.append((_vertex(values, top) - _vertex(values, bottom)) / 2)
    if not swings:
        raise ValueError("no cycle with interior peaks")
    return sum(swings) / len(swings)


def cycle_mean(times, values, reference):
    """Time-average of values over the whole cycles of reference (trapezoidal)."""
    edges = rising_crossings(times, reference)
    if len(edges) < 2:
        raise ValueError("no whole cycle in the waveform")
    first, last = edges[0], edges[-1]
    area = 0.0
    for k in range(len(times) - 1):
        left, right = max(times[k], first), min(times[k + 1], last)
        if right <= left:
            continue
        slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
        at_left = values[k] + slope * (left - times[k])
        at_right = values[k] + slope * (right - times[k])
        area += (at_left + at_right) / 2 * (right - left)
    return area / (last - first)


def core_oscillation(text, step, window):
    """Frequency, amplitude and tail current of a run at a fixed step, from wrdata of vd and itail.

    Returns f (Hz, with the trapezoidal rule's slowing taken out), the
    frequency as integrated and its standard error, the second half's
    frequency against the first's in ppm, the amplitude (V) and the cycle's
    mean tail current (A) over the window.
    """
    if not step > 0 or not all(edge > 0 for edge in window):
        raise ValueError(f"step and window must be positive, not {step!r} and {window!r}")
    start, stop = window
    times, (vd, itail) = read_waveforms(text, 2)
    inside = [k for k, t in enumerate(times) if start <= t <= stop]
    if not inside or times[inside[0]] > start + step or times[inside[-1]] < stop - step:
        raise ValueError(f"the waveform does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    times = [times[k] for k in inside]
    vd = [vd[k] for k in inside]
    itail = [itail[k] for k in inside]

    # insist on the one fixed step
    taken = uniform_step(times)
    if abs(taken / step - 1) > STEP_TOLERANCE:
        raise ValueError(f"step {taken:.4g} s, not {step:.4g} s")

    # fit the frequency over the window and over each half
    apparent, error = frequency(times, vd)
    middle = len(times) // 2
    first, _ = frequency(times[:middle], vd[:middle])
    second, _ = frequency(times[middle:], vd[middle:])
    peak = amplitude(times, vd)
    current = cycle_mean(times, itail, vd)
    if peak < 0.05 or current <= 0:
        raise ValueError(f"no oscillation (amplitude {peak:.4g} V, tail {current:.4g} A)")
    return {"f": trapezoidal_frequency(apparent, taken), "apparent": apparent, "error": error,
            "drift_ppm": (second / first - 1) * 1e6, "amp": peak, "itail": current}


def tank_capacitance(f, inductance):
    """C0 = 1 / ((2 pi f)^2 L)."""
    if f <= 0 or inductance <= 0:
        raise ValueError("frequency and inductance must be positive")
    return 1 / ((2 * math.pi * f) ** 2 * inductance)


def tank_conductance(current, amplitude_peak):
    """G0 = 2 I / (pi A), the loss that a current-limited pair sees."""
    if current <= 0 or amplitude_peak <= 0:
        raise ValueError("tail current and amplitude must be positive")
    return 2 * current / (math.pi * amplitude_peak)


def admittance(z_real, z_imag, f):
    """Parallel conductance and capacitance of a differential impedance at f."""
    z = complex(z_real, z_imag)
    if f <= 0 or not z:
        raise ValueError("frequency and impedance must be nonzero")
    y = 1 / z
    return y.real, y.imag / (2 * math.pi * f)


def capacitance_step(off, on, f):
    """Rise of the parallel capacitance from impedance off to impedance on, both (real, imaginary)."""
    return admittance(*on, f)[1] - admittance(*off, f)[1]


def bit_steps(impedances, f):
    """dG and dC of each bank bit, from impedances keyed by capacitor code (0, 1, 2, 4, 8)."""
    codes = [0] + [1 << bit for bit in range(4)]
    missing = [code for code in codes if code not in impedances]
    if missing:
        raise ValueError("bank impedance missing at capacitor code " + ", ".join(map(str, missing)))
    g_off, c_off = admittance(*impedances[0], f)
    steps = []
    for code in codes[1:]:
        g_on, c_on = admittance(*impedances[code], f)
        if c_on <= c_off:
            raise ValueError(f"capacitor code {code} adds no capacitance")
        steps.append((g_on - g_off, c_on - c_off))
    return steps


def relative_error_pct(model, reference):
    if reference == 0:
        raise ValueError("reference value is zero")
    return abs(model - reference) / abs(reference) * 100


def worst_error_pct(model, reference):
    """Largest relative error in % over matching keys of two mappings."""
    if not reference or set(model) != set(reference):
        raise ValueError("model and reference must cover the same cases")
    return max(relative_error_pct(model[key], reference[key]) for key in reference)


def code_bits(code):
    """Nodes hi and lo for the bits of a code, bit 0 first."""
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(BITS))


def model_card(parameters=None):
    """The compiled model as sentank_fit, at its defaults or the given parameters."""
    values = " ".join(f"{key}={value:.9g}" for key, value in (parameters or {}).items())
    return f".model sentank_fit sentank_osc {values}".rstrip()


def operating_point_deck(header, cases, parameters=None):
    """ngspice deck of the compiled model at each case (tail code, capacitor code, bead), one instance each."""
    lines = ["Sentank model: operating points", f".include {header}", model_card(parameters),
             "vhi hi 0 {vdd}", "vlo lo 0 0"]
    for k, (tail, cap, bead) in enumerate(cases):
        lines += [f"vbead{k} bead{k} 0 {bead:g}",
                  f"nosc{k} {code_bits(tail)} {code_bits(cap)} bead{k} freq{k} amp{k} sentank_fit"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print v(freq{k}) v(amp{k})" for k in range(len(cases))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_points(log, count):
    """Frequency (GHz) and amplitude (V) of each case, in order, from the deck's log."""
    values = {}
    for line in log.splitlines():
        match = OUTPUT.match(line)
        if match:
            key = (match.group(1), int(match.group(2)))
            if key in values:
                raise ValueError(f"v({key[0]}{key[1]}) printed twice")
            values[key] = bench.number(match.group(3))
    if set(values) != {(kind, k) for kind in ("freq", "amp") for k in range(count)}:
        raise ValueError(f"model printed {len(values)} of {2 * count} outputs")
    return [(values[("freq", k)], values[("amp", k)]) for k in range(count)]
