"""Sentank records from the Verilog-A model."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from sentank import bench, logic, model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sentank.toml"
LIMITS = ROOT / "signoff" / "sentank.limits.toml"
BEADS = (0.0, 0.001, 0.002, 0.005, 0.01)
BEAD_CAPS = (0, 15)

# rows of the specification that a calibration must hold
AMPLITUDE_V = (0.5, 0.75)
FREEZE_S = 500e-9

COMMAND = "make records"
PARAMETER = re.compile(r"^model: parameter (\w+)\s+(\S+)\s+from (.+)$")
CORE = re.compile(r"^model: core_cap(\d+): (\S+) GHz .*amplitude (\S+) V")
SIM_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


class RecordError(Exception):
    pass


def say(text):
    print(f"records: {text}", flush=True)


def signoff_sim(name, corner):
    """Run one bench at one corner; returns signoff's output and the bench folder."""
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "--samples", "0"]
    say(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    output = result.stdout + result.stderr
    if "exited with" in output or "Traceback" in output:
        raise RecordError(f"{name} at {corner} failed:\n{output}")
    return output, ROOT / "build" / "signoff" / f"sentank.sim.{name}" / "spec" / name / corner


def sim_figures(output, name, corner):
    """Figures from signoff sim's 'bench corner: a=1, b=2' line."""
    for line in output.splitlines():
        match = SIM_LINE.match(line.strip())
        if match and match.group(1) == name and match.group(2) == corner:
            found = {}
            for item in match.group(3).split(","):
                figure, _, value = item.strip().partition("=")
                if not value:
                    raise RecordError(f"unreadable figure {item!r} from {name} at {corner}")
                found[figure] = bench.number(value)
            return found
    raise RecordError(f"{name} printed no figures at {corner}")


def model_parameters(log):
    """Parameters of the model, with their sources, from the model bench's log."""
    parameters, sources = {}, {}
    for line in log.splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            parameters[match.group(1)] = bench.number(match.group(2))
            sources[match.group(1)] = match.group(3)
    needed = ["c0", "g0", "l", "iunit", "base", "amax", "vlogic"]
    needed += [f"{kind}{bit}" for kind in ("dc", "dg") for bit in range(logic.BITS)]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise RecordError("model bench log lacks parameters: " + ", ".join(missing))
    return parameters, sources


def transistor_points(log):
    """Frequency and amplitude of the core in oscillation by capacitor code, from the same log."""
    points = {}
    for line in log.splitlines():
        match = CORE.match(line.strip())
        if match:
            points[int(match.group(1))] = (bench.number(match.group(2)), bench.number(match.group(3)))
    if sorted(points) != [0, 1, 2, 4, 8, 15]:
        raise RecordError(f"model bench log holds core runs at codes {sorted(points)}")
    return points


def corner_supplies():
    """Supply of each corner, from the locked corners."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def header(folder, corner, vdd):
    """Supply and the compiled model, in place of signoff's header."""
    osdi = ROOT / "build" / "model" / "sentank_osc.osdi"
    if not osdi.is_file():
        raise RecordError(f"{osdi} is not built (make model)")
    path = folder / "header.spice"
    path.write_text(f"* {corner}\n.param vdd={vdd}\n.control\npre_osdi {osdi}\n.endc\n")
    return path


def model_table(folder, head, parameters, cases):
    """Model frequency (GHz) and amplitude (V) for each case (tail code, cap code, bead)."""
    log = bench.ngspice(folder, "model_table", model.operating_point_deck(head, cases, parameters), 600)
    return model.operating_points(log, len(cases))


def calibrate(folder, head, parameters, cap, trip, vdd):
    """First calibration around the model at one capacitor code; returns the result and its trace."""
    name = f"calibrate_cap{cap}"
    trace = folder / f"{name}.txt"
    trace.unlink(missing_ok=True)
    bench.ngspice(folder, name, logic.calibration_deck(head, cap, trip, trace.name, parameters), 600)
    columns = logic.trace(trace.read_text())
    level = vdd / 2
    result, faults = logic.calibration(columns, *logic.calibration_windows(columns, level)[0], level)
    if result is None:
        raise RecordError(f"{name}: " + "; ".join(faults))
    return result, faults, columns


def corner_records(corner, vdd, folder):
    """Parameters, calibrations at every capacitor code and the bead sweep at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    output, bench_folder = signoff_sim("model", corner)
    log = (bench_folder / "command.log").read_text()
    parameters, sources = model_parameters(log)
    points = transistor_points(log)
    errors = bench.figures(log, ("freq_error_pct", "amp_error_pct"), once=True)
    say(f"{corner}: model against the transistors, frequency {errors['freq_error_pct']:.3f}%, "
        f"amplitude {errors['amp_error_pct']:.2f}%")
    trip = sim_figures(signoff_sim("comparator", corner)[0], "comparator", corner)["trip_amp_v"]
    say(f"{corner}: trip point {trip:.4f} V from the comparator bench")

    head = header(folder, corner, vdd)
    shutil.copyfile(ROOT / "build" / "rtl" / "sentank_cal.vvp", folder / "sentank_cal.vvp")

    # model at every tail and capacitor code, and the bead steps
    grid = [(tail, cap, 0.0) for cap in range(logic.CODES) for tail in range(logic.CODES)]
    steps = [(8, cap, bead) for cap in BEAD_CAPS for bead in BEADS]
    table = model_table(folder, head, parameters, grid + steps)
    levels = {cap: [table[cap * logic.CODES + tail] for tail in range(logic.CODES)] for cap in range(logic.CODES)}
    tuning = [levels[cap][8] for cap in range(logic.CODES)]
    sweep = table[len(grid):]

    # calibrate at every capacitor code
    calibrations = []
    for cap in range(logic.CODES):
        result, faults, columns = calibrate(folder, head, parameters, cap, trip, vdd)
        level = levels[cap][result.code][1]
        checks = list(faults)
        if not AMPLITUDE_V[0] <= level <= AMPLITUDE_V[1]:
            checks.append(f"amplitude {level:.3f} V outside {AMPLITUDE_V[0]} to {AMPLITUDE_V[1]} V")
        if result.done_s > FREEZE_S:
            checks.append(f"DONE {result.done_s * 1e9:.0f} ns after EN")
        if result.low:
            checks.append("LOW: code 15 misses the trip point")
        calibrations.append({"cap": cap, "freq_ghz": tuning[cap][0], "code": result.code,
                             "amp_v": level, "done_ns": result.done_s * 1e9, "low": result.low,
                             "high": result.high, "failures": checks})
        if cap == 0:
            save_transient(folder, columns)
        say(f"{corner}: cap code {cap}: code {result.code}, {level:.3f} V, DONE at "
            f"{result.done_s * 1e9:.0f} ns" + (", " + "; ".join(checks) if checks else ""))
    return {"parameters": parameters, "sources": sources, "points": points, "trip": trip, "errors": errors,
            "levels": levels, "sweep": sweep, "calibrations": calibrations}


def save_transient(folder, columns):
    """Keep the first calibration at capacitor code 0 for the datasheet's plot."""
    names = ["time", "v(en)", "v(clk)", "v(done)", "v(amp)", "v(code0)", "v(code1)", "v(code2)", "v(code3)"]
    with open(folder / "transient.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(columns[name] for name in names)):
            writer.writerow([f"{value:.6g}" for value in row])


def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by `{COMMAND}` (python3 -m sentank.records); do not edit by hand.\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "kind", "tail_code", "cap_code", "bead", "freq_ghz", "amp_v"])
        for corner, record in records.items():
            for cap, levels in record["levels"].items():
                for tail, (f, a) in enumerate(levels):
                    writer.writerow([corner, "model", tail, cap, 0, f"{f:.6f}", f"{a:.5f}"])
            for cap, (f, a) in sorted(record["points"].items()):
                writer.writerow([corner, "transistors", 8, cap, 0, f"{f:.6f}", f"{a:.5f}"])
            cases = [(cap, bead) for cap in BEAD_CAPS for bead in BEADS]
            for (cap, bead), (f, a) in zip(cases, record["sweep"]):
                if bead:
                    writer.writerow([corner, "model", 8, cap, bead, f"{f:.7f}", f"{a:.5f}"])


def write_markdown(path, records):
    lines = ["# Sentank records", "",
             f"Generated by `{COMMAND}` (python3 -m sentank.records); do not edit by hand. "
             "Every figure here comes from the Verilog-A model, with its parameters taken from the model "
             "bench at the same corner (`signoff sim signoff/sentank.toml model --corner CORNER`), "
             "and the trip point from the comparator bench at that corner. The calibration is the "
             "logic in d_cosim around the model, as in the logic bench.", ""]
    failures = []
    for corner, record in records.items():
        lines += [f"## Calibration at every capacitor code, {corner}", "",
                  f"Trip point {record['trip']:.4f} V differential peak.", "",
                  "| cap code | frequency (GHz) | frozen code | amplitude (V) | DONE after EN (ns) | LOW | HIGH | result |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in record["calibrations"]:
            result = "; ".join(row["failures"]) or "met"
            if row["failures"]:
                failures.append(f"{corner}, cap code {row['cap']}: {result}")
            lines.append(f"| {row['cap']} | {row['freq_ghz']:.4f} | {row['code']} | {row['amp_v']:.3f} | "
                         f"{row['done_ns']:.0f} | {row['low']:d} | {row['high']:d} | {result} |")
        lines.append("")

    lines += ["## Bead sweep", "",
              "Frequency shift in MHz against the bead step at tail code 1000, from the model. In the model "
              "the relative shift is (1 + bead)^(-1/2) - 1 at every corner and code, "
              + ", ".join(f"{((1 + bead) ** -0.5 - 1) * 1e6:.1f} ppm at {bead * 100:g}%" for bead in BEADS[1:])
              + ". The model bench compares it with the transistors at tt and capacitor code 0.", "",
              "| corner | cap code | frequency (GHz) | " + " | ".join(f"{bead * 100:g}% (MHz)" for bead in BEADS[1:]) + " |",
              "|---|---|---|" + "---|" * (len(BEADS) - 1)]
    for corner, record in records.items():
        for k, cap in enumerate(BEAD_CAPS):
            row = record["sweep"][k * len(BEADS):(k + 1) * len(BEADS)]
            base = row[0][0]
            shifts = [(f - base) * 1e3 for f, _ in row[1:]]
            lines.append(f"| {corner} | {cap} | {base:.4f} | " + " | ".join(f"{shift:.2f}" for shift in shifts) + " |")
    lines.append("")

    lines += ["## Model parameters", "", "| parameter | " + " | ".join(records) + " | source |",
              "|---|" + "---|" * (len(records) + 1)]
    first = next(iter(records.values()))
    for name in first["parameters"]:
        values = " | ".join(f"{record['parameters'][name]:.5g}" for record in records.values())
        lines.append(f"| {name} | {values} | {first['sources'][name]} |")
    lines.append("")

    lines += ["## Model against the transistors", "",
              "Largest errors of the model bench over capacitor codes 1, 2, 4, 8 and 15 at tail code 1000, "
              "against the extracted core in oscillation. Code 0 is the fitting point.", "",
              "| corner | frequency (%) | amplitude (%) |", "|---|---|---|"]
    for corner, record in records.items():
        lines.append(f"| {corner} | {record['errors']['freq_error_pct']:.3f} | "
                     f"{record['errors']['amp_error_pct']:.2f} |")
    lines.append("")
    lines += ["The model's amplitude follows A = 2 I / (pi G) with G fitted at tail code 1000, about 0.95 V. "
              "It reads high at high capacitor codes, where the coil's loss grows as the frequency falls, and "
              "low at the calibrated amplitudes near 0.6 V, where the pair no longer enters triode. The codes "
              "frozen above are therefore a guide and can lie a code or two from the transistors'. The "
              "calibrate bench holds the calibrated amplitude on the transistors at capacitor codes 0 and 15.", ""]

    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    lines.append("")
    path.write_text("\n".join(lines))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", help="default: every locked corner")
    parser.add_argument("--out", default="doc/records")
    args = parser.parse_args(argv)
    try:
        supplies = corner_supplies()
        records = {}
        for corner in args.corners or list(supplies):
            if corner not in supplies:
                raise RecordError(f"unknown corner {corner}")
            records[corner] = corner_records(corner, supplies[corner], ROOT / "build" / "records" / corner)
        out = ROOT / args.out
        write_csv(out.with_suffix(".csv"), records)
        failures = write_markdown(out.with_suffix(".md"), records)
    except (RecordError, bench.BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        say(f"failed: {error}")
        return 1
    say(f"wrote {out.with_suffix('.md')} and {out.with_suffix('.csv')}, {len(failures)} failures listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
