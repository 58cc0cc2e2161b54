"""Tests of the calibration logic checks."""

import pytest

from sentank import logic

PERIOD = 50e-9
VDD = 1.2
LADDER = [0.5 + 0.05 * code for code in range(16)]


def waveform(code, low, high, done_edge, en_rise=60e-9, stop=600e-9, step=1e-9):
    """wrdata text of one calibration: CLK from 25 ns, EN high, DONE and outputs after an edge."""
    names = ["time", "v(clk)", "v(en)", "v(done)", "v(low)", "v(high)"] + [f"v(code{bit})" for bit in range(4)]
    done_at = 25e-9 + PERIOD * (done_edge - 1 + int((en_rise - 25e-9) // PERIOD) + 1) + 0.2e-9
    lines = ["  ".join(names)]
    for index in range(int(stop / step) + 1):
        time = index * step
        clk = VDD if (time - 25e-9) % PERIOD < PERIOD / 2 and time >= 25e-9 else 0.0
        en = VDD if time >= en_rise else 0.0
        frozen = time >= done_at
        bits = code if frozen else 8
        values = [time, clk, en, VDD * frozen, VDD * (frozen and low), VDD * (frozen and high)]
        values += [VDD * (bits >> bit & 1) for bit in range(4)]
        lines.append("  ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def test_expected_results_of_the_rule():
    assert logic.expect(LADDER, 0.82) == (7, 8, False, False)
    assert logic.expect(LADDER, 0.52) == (1, 9, False, False)
    assert logic.expect(LADDER, 1.22) == (15, 8, False, False)
    assert logic.expect(LADDER, 0.45) == (0, 9, False, True)
    assert logic.expect(LADDER, 1.30) == (15, 8, True, False)


def test_cases_cover_every_boundary():
    cases = logic.cases(LADDER)
    print("\n".join(f"{case.name}: trip {case.trip:.3f}, code {case.code}" for case in cases))
    assert [case.code for case in cases] == list(range(1, 16)) + [0, 15]
    assert cases[-2].high and not cases[-2].low
    assert cases[-1].low and not cases[-1].high
    assert all(LADDER[k - 1] < cases[k - 1].trip < LADDER[k] for k in range(1, 16))


def test_widest_cap_code_in_both_orders():
    narrow = list(LADDER)
    narrow[9] = narrow[8] + 0.01
    wide = [0.4 + 0.04 * code for code in range(16)]
    assert logic.widest_cap_code({3: narrow, 7: wide}) == 7
    assert logic.widest_cap_code({7: wide, 3: narrow}) == 7


def test_flat_steps_are_counted():
    levels = list(LADDER)
    levels[5] = levels[4]
    levels[12] = levels[11] - 0.01
    assert logic.flat_steps(levels) == [5, 12]
    assert logic.flat_steps(LADDER) == []


def test_calibration_read_from_a_trace():
    columns = logic.trace(waveform(code=5, low=False, high=False, done_edge=8))
    result, faults = logic.calibration(columns, 60e-9, 600e-9, VDD / 2)
    print(result, faults)
    assert faults == []
    assert (result.code, result.edge, result.low, result.high) == (5, 8, False, False)
    assert result.done_s == pytest.approx(365.2e-9, abs=1e-9)
    case = logic.Case("between 4 and 5", 0.72, 5, 8, False, False)
    assert logic.check(case, result) == []


def test_wrong_calibration_is_reported():
    columns = logic.trace(waveform(code=4, low=False, high=True, done_edge=9))
    result, faults = logic.calibration(columns, 60e-9, 600e-9, VDD / 2)
    case = logic.Case("between 4 and 5", 0.72, 5, 8, False, False)
    found = logic.check(case, result)
    print(found)
    assert len(found) == 3
    assert len(logic.same(result, logic.Result(5, 8, False, False, 365e-9))) == 1


def test_missing_done_is_a_fault():
    columns = logic.trace(waveform(code=5, low=False, high=False, done_edge=20))
    result, faults = logic.calibration(columns, 60e-9, 600e-9, VDD / 2)
    assert result is None
    assert faults == ["DONE rose 0 times, expected once"]


def test_garbled_inputs_fail():
    text = waveform(code=5, low=False, high=False, done_edge=8)
    lines = text.splitlines()
    with pytest.raises(ValueError):
        logic.trace("\n".join(lines[:50] + [lines[50][:20]] + lines[51:]))
    with pytest.raises(ValueError):
        logic.trace(lines[0])


def test_enabled_windows():
    columns = {"time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0], "v(en)": [0, 1.2, 1.2, 0, 0, 1.2, 1.2]}
    windows = logic.enabled_windows(columns, 0.6)
    assert len(windows) == 2
    assert windows[0] == (pytest.approx(0.5), pytest.approx(2.5))
    assert windows[1] == (pytest.approx(4.5), 6.0)
