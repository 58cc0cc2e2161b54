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

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sentank import logic  # noqa: E402

LOGIC = ROOT / "rtl" / "sentank_cal.sv"
RESET_TEST = ROOT / "rtl" / "sentank_cal_reset_tb.sv"

TIMEOUT_S = 600


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    tools = [tool for tool in ("ngspice", "iverilog", "vvp") if shutil.which(tool) is None]
    if tools:
        raise BenchError("not found: " + ", ".join(tools))
    for path in (LOGIC, RESET_TEST):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])


def run(command, folder, name):
    """Run one tool in the bench folder, keep its log and return it."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out after {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed on {name} (exit {result.returncode}), see {name}.log")
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            raise BenchError(f"{name}: {line.strip()}")
    return log


def spice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{name}.sp"], folder, name)


def model_amplitudes(folder, header):
    """Model amplitude at every capacitor and tail code, from one operating point."""
    instances, prints = [], []
    for cap in range(logic.CODES):
        for tail in range(logic.CODES):
            tails = " ".join("hi" if tail >> bit & 1 else "lo" for bit in range(logic.BITS))
            caps = " ".join("hi" if cap >> bit & 1 else "lo" for bit in range(logic.BITS))
            instances.append(f"nosc_{cap}_{tail} {tails} {caps} lo freq_{cap}_{tail} amp_{cap}_{tail} sentank_osc")
            prints.append(f"print v(amp_{cap}_{tail})")
    deck = f"""Sentank logic bench: model amplitudes
.include {header}
.model sentank_osc sentank_osc
vhi hi 0 {{vdd}}
vlo lo 0 0
{chr(10).join(instances)}
.control
set num_threads=1
op
{chr(10).join(prints)}
.endc
.end
"""
    return logic.amplitudes(spice(folder, "amplitudes", deck))


def run_case(folder, header, vdd, cap, index, case):
    """Two calibrations at one trip point; returns the failed checks."""
    name = f"case{index:02d}"
    trace = folder / f"{name}.txt"
    trace.unlink(missing_ok=True)
    spice(folder, name, logic.calibration_deck(header, cap, case.trip, trace.name))
    if not trace.is_file():
        raise BenchError(f"case {case.name}: ngspice wrote no trace")
    columns = logic.trace(trace.read_text())
    if "v(en)" not in columns or columns["time"][-1] < logic.STOP_S * (1 - 1e-6):
        raise BenchError(f"case {case.name}: trace is incomplete")

    # find the calibration windows from the EN edges
    level = vdd / 2
    rises = logic.crossings(columns["time"], columns["v(en)"], level, True)
    falls = logic.crossings(columns["time"], columns["v(en)"], level, False)
    if len(rises) != 2 or len(falls) != 1:
        raise BenchError(f"case {case.name}: EN rose {len(rises)} and fell {len(falls)} times")
    windows = ((rises[0], falls[0]), (rises[1], columns["time"][-1]))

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
    run(["iverilog", "-g2012", "-Wall", "-o", "sentank_cal_reset_tb.vvp", str(RESET_TEST), str(LOGIC)],
        folder, "reset_compile")
    log = run(["vvp", "-n", "sentank_cal_reset_tb.vvp"], folder, "reset")
    for line in log.splitlines():
        if not logic.FIGURE.match(line) and line.strip():
            print(f"reset: {line.strip()}", flush=True)
    return logic.figures(log, ("unknown_outputs", "failures"))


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
    run(["iverilog", "-g2012", "-Wall", "-o", "sentank_cal.vvp", str(LOGIC)], folder, "compile")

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
    except (BenchError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
