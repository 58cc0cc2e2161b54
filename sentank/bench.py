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
