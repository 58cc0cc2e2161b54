"""Command bench runs and their logs."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = ("error", "fatal")


class BenchError(Exception):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def figures(text, names, once=False):
    """Pick 'name = number' lines out of a log; every name must be there (exactly once if once)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if once and match.group(1) in found:
            raise ValueError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = number(match.group(2))
        except ValueError:
            raise ValueError(f"{match.group(1)} is not finite: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing from the log: " + ", ".join(missing))
    return found


def environment(names):
    """The signoff variables that a command bench needs, each one set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def preamble(env, title, levels):
    """Title, signoff's header and netlist, and the project's levels above the cells."""
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in levels]
    return "\n".join(lines) + "\n"


def run(command, folder, name, timeout=3600):
    """Run one tool in a folder, keep its log as NAME.log and return it."""
    folder = Path(folder)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} timed out after {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed on {name} (exit {result.returncode}), see {name}.log")
    for line in log.splitlines():
        if line.lstrip().lower().startswith(FAILED) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def ngspice(folder, name, deck, timeout=3600):
    """Write a deck as NAME.sp, run ngspice on it and return its log."""
    (Path(folder) / f"{name}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{name}.sp"], folder, name, timeout)


def bit_sources(prefix, code, node):
    """Static code sources through 1 kOhm, bit 0 first."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {node}{bit}_s 0 {level}\nr{prefix}{bit} {node}{bit}_s {node}{bit} 1k")
    return "\n".join(lines)


def oscillator_deck(data, tail_code, cap_code, step, stop, start, bead=0.0, iref_step=0.0):
    """The analog section in oscillation at static codes, after a preamble.

    The tail current is read at the coil's centre tap, and the differential
    voltage and that current are written to data from start to stop at one
    fixed step. iref_step adds a current to IREF.
    """
    step_line = f"istep iref 0 dc {iref_step:.6g}\n" if iref_step else ""
    return f"""vsup vdd 0 {{vdd}}
vct vdd ct 0
xchip iref vref 0 sentank_chip_bias
{step_line}xread outp outn vdd 0 sentank_readout
ven en_s 0 pwl(0 0 2n 0 2.2n {{vdd}})
ren en_s en 50
{bit_sources("code", tail_code, "c")}
{bit_sources("cap", cap_code, "b")}
xcoil outp outn ct sentank_coil bead={bead:g}
xosc outp outn iunit en c0 c1 c2 c3 b0 b1 b2 b3 vdd 0 sentank_osc
xbias iref iunit idet vdd 0 sentank_bias
xdet outp outn vref idet vdet vth vdd 0 sentank_detector
cvdet vdet 0 20f
cvth vth 0 20f
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(outp) v(outn) i(vct)
tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}
let vd = v(outp) - v(outn)
wrdata {data} vd i(vct)
.endc
.end
"""
