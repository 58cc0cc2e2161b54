#!/usr/bin/env python3
"""Sentank calibration logic bench."""

# Notes on the d_cosim runs
#
# d_cosim gives the logic no event for a level that is low from time zero. The
# logic then keeps unknown flops until its first CLK edge, and if EN rises before
# that edge the synchronizer never clears and the search never starts. In
# d_cosim the unknown outputs also read as 0, so nothing shows it. Every EN rise
# here therefore comes after the first CLK edge, as in benches/calibrate.sp. The
# hardware needs no such rule, because EN low clears the synchronizer at once
# and holds the search in reset. The Icarus reset test below shows what the
# logic does with EN low from power-up.

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import bench  # noqa: E402
from sentank import logic  # noqa: E402
from sentank import model  # noqa: E402

LOGIC = ROOT / "rtl" / "sentank_cal.sv"
RESET_TEST = ROOT / "rtl" / "sentank_cal_reset_tb.sv"

TIMEOUT_S = 600


def environment():
    env = bench.environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD"))
    tools = [tool for tool in ("ngspice", "iverilog", "vvp") if shutil.which(tool) is None]
    if tools:
        raise bench.BenchError("not found: " + ", ".join(tools))
    for path in (LOGIC, RESET_TEST):
        if not path.is_file():
            raise bench.BenchError(f"{path} is missing")
    return Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], float(env["SIGNOFF_VDD"])


def model_amplitudes(folder, header):
    """Model amplitude at every capacitor and tail code, from one operating point."""
    cases = [(tail, cap, 0.0) for cap in range(logic.CODES) for tail in range(logic.CODES)]
    log = bench.ngspice(folder, "amplitudes", model.operating_point_deck(header, cases))
    outputs = model.operating_points(log, len(cases))
    return {cap: [amp for _, amp in outputs[cap * logic.CODES:(cap + 1) * logic.CODES]]
            for cap in range(logic.CODES)}


def run_case(folder, header, vdd, cap, index, case):
    """Two calibrations at one trip point; returns the failed checks."""
    name = f"case{index:02d}"
    trace = folder / f"{name}.txt"
    trace.unlink(missing_ok=True)
    bench.ngspice(folder, name, logic.calibration_deck(header, cap, case.trip, trace.name), TIMEOUT_S)
    if not trace.is_file():
        raise bench.BenchError(f"case {case.name}: ngspice wrote no trace")
    columns = logic.trace(trace.read_text())
    if "v(en)" not in columns or columns["time"][-1] < logic.STOP_S * (1 - 1e-6):
        raise bench.BenchError(f"case {case.name}: trace is incomplete")

    # find the calibration windows from the EN edges
    level = vdd / 2
    windows = logic.calibration_windows(columns, level)

    faults, results = [], []
    for number, (start, stop) in enumerate(windows, 1):
        result, found = logic.calibration(columns, start, stop, level)
        if result is not None:
            found += logic.check(case, result)
            results.append(result)
            print(f"logic: {case.name} (trip {case.trip:.5f} V), calibration {number}: code {result.code}, "
                  f"DONE on edge {result.edge} at {result.done_s * 1e9:.1f} ns, "
                  f"LOW {result.low:d}, HIGH {result.high:d}", flush=True)
        faults += [f"calibration {number}: {fault}" for fault in found]
    if len(results) == 2:
        faults += logic.same(*results)
    return faults


def reset_test(folder):
    """Compile and run the Icarus reset test; returns its figures."""
    bench.run(["iverilog", "-g2012", "-Wall", "-o", "sentank_cal_reset_tb.vvp", str(RESET_TEST), str(LOGIC)],
              folder, "reset_compile", TIMEOUT_S)
    log = bench.run(["vvp", "-n", "sentank_cal_reset_tb.vvp"], folder, "reset", TIMEOUT_S)
    for line in log.splitlines():
        if not bench.FIGURE.match(line) and line.strip():
            print(f"reset: {line.strip()}", flush=True)
    return bench.figures(log, ("unknown_outputs", "failures"), once=True)


def main():
    folder, header, vdd = environment()

    # read the model's amplitudes and pick the capacitor code
    print("logic: model amplitudes at every capacitor and tail code", flush=True)
    table = model_amplitudes(folder, header)
    cap = logic.widest_cap_code(table)
    levels = table[cap]
    print(f"logic: capacitor code {cap}, amplitudes at tail codes 0 to 15: "
          + " ".join(f"{level:.4f}" for level in levels), flush=True)
    failures = 0
    for code in logic.flat_steps(levels):
        print(f"FAIL: amplitudes at tail codes {code - 1} and {code} are not distinct", flush=True)
        failures += 1

    # Compile the logic beside the decks, because ngspice lowercases the .model
    # line and a path with capitals then names no file. Compiling here rather
    # than reading build/rtl keeps a stale build from standing in for the source.
    bench.run(["iverilog", "-g2012", "-Wall", "-o", "sentank_cal.vvp", str(LOGIC)], folder, "compile", TIMEOUT_S)

    # calibrate at every trip point
    for index, case in enumerate(logic.cases(levels), 1):
        for fault in run_case(folder, header, vdd, cap, index, case):
            print(f"FAIL: {case.name}: {fault}", flush=True)
            failures += 1

    # run the reset test in Icarus
    print("logic: reset test in Icarus", flush=True)
    reset = reset_test(folder)
    failures += int(reset["failures"])

    print(f"failures = {failures}")
    print(f"unknown_outputs = {int(reset['unknown_outputs'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
