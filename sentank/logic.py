"""Calibration logic checks."""

import math
import re
from dataclasses import dataclass

CODES = 16
BITS = 4

# Amplitudes closer than this count as one level
DISTINCT_V = 1e-6

# Rising edges of CLK from EN to DONE, and the latest DONE after EN
EDGES_SEARCH = 8
EDGES_ZERO = 9
DONE_LIMIT_S = 450e-9

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
AMPLITUDE = re.compile(r"^\s*v\(amp_(\d+)_(\d+)\)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Case:
    name: str
    trip: float
    code: int
    edge: int
    low: bool
    high: bool


@dataclass(frozen=True)
class Result:
    code: int
    edge: int
    low: bool
    high: bool
    done_s: float


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def figures(text, names):
    """Pick 'name = number' lines; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} printed twice")
        found[match.group(1)] = number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing: " + ", ".join(missing))
    return found


def amplitudes(text):
    """Model amplitudes by capacitor code, each a list over tail codes 0 to 15."""
    table = {}
    for line in text.splitlines():
        match = AMPLITUDE.match(line)
        if not match:
            continue
        key = (int(match.group(1)), int(match.group(2)))
        if key in table:
            raise ValueError(f"amplitude at cap {key[0]}, tail {key[1]} printed twice")
        table[key] = number(match.group(3))
    missing = [(cap, tail) for cap in range(CODES) for tail in range(CODES) if (cap, tail) not in table]
    if missing:
        raise ValueError(f"{len(missing)} model amplitudes missing, first at cap {missing[0][0]}, "
                         f"tail {missing[0][1]}")
    return {cap: [table[(cap, tail)] for tail in range(CODES)] for cap in range(CODES)}


def smallest_step(levels):
    return min(levels[k] - levels[k - 1] for k in range(1, len(levels)))


def flat_steps(levels):
    """Tail codes k whose amplitude does not rise clearly above that of k - 1."""
    return [k for k in range(1, len(levels)) if levels[k] - levels[k - 1] <= DISTINCT_V]


def widest_cap_code(table):
    """Capacitor code whose smallest step between neighbouring tail codes is largest."""
    return max(sorted(table), key=lambda cap: (smallest_step(table[cap]), -cap))


def expect(levels, trip):
    """Search result by the calibration rule for a trip point against the amplitudes."""
    below = [code for code, level in enumerate(levels) if level < trip]
    highest = max(below) if below else -1
    if highest < 0:
        return 0, EDGES_ZERO, False, True
    if highest == 0:
        return 1, EDGES_ZERO, False, False
    if highest == CODES - 1:
        return CODES - 1, EDGES_SEARCH, True, False
    return highest + 1, EDGES_SEARCH, False, False


def cases(levels):
    """Trip points between every pair of neighbours, below code 0 and above code 15."""
    trips = [(f"between {k - 1} and {k}", (levels[k - 1] + levels[k]) / 2) for k in range(1, CODES)]
    trips.append(("reached at every code", levels[0] - (levels[1] - levels[0]) / 2))
    trips.append(("reached at none", levels[-1] + (levels[-1] - levels[-2]) / 2))
    return [Case(name, trip, *expect(levels, trip)) for name, trip in trips]


def trace(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("trace holds no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise ValueError("trace repeats a column name")
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"trace line has {len(fields)} fields, expected {len(names)}: {line!r}")
        for name, field in zip(names, fields):
            columns[name].append(number(field))
    times = columns.get("time")
    if times is None:
        raise ValueError("trace has no time column")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("trace time runs backwards")
    return columns


def crossings(times, values, level, rising):
    """Times at which a waveform crosses a level, interpolated between points."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """Value at the first point at or after a time."""
    for time, value in zip(times, values):
        if time >= when:
            return value
    raise ValueError(f"trace ends before {when * 1e9:.1f} ns")


def outputs_at(columns, when, level):
    code = sum(1 << bit for bit in range(BITS)
               if value_at(columns["time"], columns[f"v(code{bit})"], when) > level)
    low = value_at(columns["time"], columns["v(low)"], when) > level
    high = value_at(columns["time"], columns["v(high)"], when) > level
    return code, low, high


def calibration(columns, start, stop, level, settle=10e-9):
    """Result of the calibration between an EN rise and the next EN fall, with its faults."""
    times = columns["time"]
    rises = [t for t in crossings(times, columns["v(done)"], level, True) if start < t < stop]
    if len(rises) != 1:
        return None, [f"DONE rose {len(rises)} times, expected once"]
    done = rises[0]
    edge = len([t for t in crossings(times, columns["v(clk)"], level, True) if start < t < done])
    code, low, high = outputs_at(columns, done + settle, level)
    faults = []
    held = outputs_at(columns, stop - settle, level)
    if held != (code, low, high):
        faults.append(f"outputs moved after DONE: code {code} low {low:d} high {high:d} at DONE, "
                      f"code {held[0]} low {held[1]:d} high {held[2]:d} before EN fell")
    if value_at(times, columns["v(done)"], stop - settle) <= level:
        faults.append("DONE fell before EN")
    return Result(code, edge, low, high, done - start), faults


def check(case, result):
    """Failed checks of one calibration against the rule."""
    faults = []
    if result.code != case.code:
        faults.append(f"frozen code {result.code}, expected {case.code}")
    if result.edge != case.edge:
        faults.append(f"DONE on rising edge {result.edge} after EN, expected {case.edge}")
    if result.done_s > DONE_LIMIT_S:
        faults.append(f"DONE {result.done_s * 1e9:.1f} ns after EN, limit {DONE_LIMIT_S * 1e9:.0f} ns")
    if result.low != case.low:
        faults.append(f"LOW {result.low:d}, expected {case.low:d}")
    if result.high != case.high:
        faults.append(f"HIGH {result.high:d}, expected {case.high:d}")
    return faults


def same(first, second):
    """Failed checks of a repeated calibration against the first."""
    keys = ("code", "edge", "low", "high")
    differ = [key for key in keys if getattr(first, key) != getattr(second, key)]
    if not differ:
        return []
    return ["second calibration differs in " + ", ".join(differ) + ": "
            + ", ".join(f"{key} {getattr(first, key):d} then {getattr(second, key):d}" for key in differ)]
