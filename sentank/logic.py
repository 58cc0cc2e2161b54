"""Calibration logic checks."""

from dataclasses import dataclass

from sentank.bench import number
from sentank.model import BITS, code_bits, crossings, model_card

CODES = 16

# Amplitudes closer than this count as one level
DISTINCT_V = 1e-6

# Rising edges of CLK from EN to DONE, and the latest DONE after EN
EDGES_SEARCH = 8
EDGES_ZERO = 9
DONE_LIMIT_S = 450e-9

# EN rises 35 ns after a CLK edge, falls 5 ns after one and stays low two cycles
EN_RISES_S = (60e-9, 680e-9)
EN_FALL_S = 580e-9
STOP_S = 1180e-9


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


def enabled_windows(columns, level):
    """Each stretch of EN high, from its rise to its fall or the end of the trace."""
    times, enable = columns["time"], columns["v(en)"]
    rises = crossings(times, enable, level, True)
    falls = crossings(times, enable, level, False)
    windows = []
    for start in rises:
        later = [t for t in falls if t > start]
        windows.append((start, later[0] if later else times[-1]))
    return windows


def calibration_windows(columns, level):
    """The two EN-high windows of a calibration deck: rise to fall, then rise to the end."""
    windows = enabled_windows(columns, level)
    if len(windows) != 2 or windows[-1][1] != columns["time"][-1]:
        raise ValueError("EN edges are not rise, fall, rise")
    return windows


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


def calibration_deck(header, cap, trip, trace, parameters=None):
    """ngspice deck of two calibrations around the model at one trip point."""
    caps = code_bits(cap)
    (first, second), fall = EN_RISES_S, EN_FALL_S
    return f"""Sentank logic bench: calibration around the model
.include {header}
{model_card(parameters)}
.model sentank_cal_cosim d_cosim(simulation="ivlng" sim_args=["./sentank_cal.vvp"] delay=100p)

* Bridges and gates act within 100 ps, so that only the logic and the
* comparator set the timing.
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)
.model logic_inv d_inverter(rise_delay=10p fall_delay=10p)

* compare the amplitude with the trip point
.model trip_point adc_bridge(in_low={trip:.10g} in_high={trip:.10g} rise_delay=10p fall_delay=10p)

* Latch the comparator 10 ns after the falling CLK edge, its decision-time limit,
* so that the logic reads it 15 ns later on the rising edge.
.model decision d_dff(clk_delay=10n set_delay=10n reset_delay=10n ic=0 rise_delay=10p fall_delay=10p)

* drive the clock, enable and capacitor code
vclk clk 0 pulse(0 {{vdd}} 24.9n 0.2n 0.2n 24.8n 50n)
ven en 0 pwl(0 0 {first:.4g} 0 {first + 0.2e-9:.4g} {{vdd}} {fall:.4g} {{vdd}} {fall + 0.2e-9:.4g} 0
+ {second:.4g} 0 {second + 0.2e-9:.4g} {{vdd}})
vhi hi 0 {{vdd}}
vlo lo 0 0

* run the logic in Icarus
ain [clk en] [clk_d en_d] logic_in
acal [clk_d en_d cmp_d] [code3_d code2_d code1_d code0_d done_d low_d high_d] sentank_cal_cosim
aout [code3_d code2_d code1_d code0_d done_d low_d high_d] [code3 code2 code1 code0 done low high] logic_out

* feed the code to the model and sample the comparator
nosc code0 code1 code2 code3 {caps} lo freq amp sentank_fit
atrip [amp] [above_d] trip_point
aclkb clk_d clkb_d logic_inv
adecide above_d clkb_d NULL NULL cmp_d NULL decision

.control
set num_threads=1
tran 1n {STOP_S:.4g}
set wr_singlescale
set wr_vecnames
wrdata {trace} v(clk) v(en) v(done) v(low) v(high) v(code0) v(code1) v(code2) v(code3) v(amp) v(freq)
.endc
.end
"""
