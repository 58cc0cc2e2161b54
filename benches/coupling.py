#!/usr/bin/env python3
"""Sentank bank control-line coupling to the tank nodes."""

import os
import sys
from pathlib import Path

CELL = "sentank_core"
LINES = [f"BANK{bit}" for bit in range(4)] + [f"BANKB{bit}" for bit in range(4)]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower().split("=")[-1]
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def capacitors(netlist):
    """Net-to-net capacitance inside the core's subcircuit, both orders."""
    coupling = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == CELL
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "cC" and len(words) >= 4:
            farad = value(words[3])
            for pair in ((words[1], words[2]), (words[2], words[1])):
                coupling[pair] = coupling.get(pair, 0.0) + farad
    return coupling


def main():
    # read the cells of this run, which hold the extracted core
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not (Path(folder) / "cells.spice").is_file():
        raise SystemExit("coupling: SIGNOFF_DIR holds no cells.spice")
    coupling = capacitors((Path(folder) / "cells.spice").read_text())
    if not coupling:
        raise SystemExit(f"coupling: no capacitor inside {CELL} in cells.spice")

    # compare each line's coupling to OUTP with its coupling to OUTN
    worst = 0.0
    for line in LINES:
        outp, outn = coupling.get((line, "OUTP"), 0.0), coupling.get((line, "OUTN"), 0.0)
        if min(outp, outn) <= 0.0:
            raise SystemExit(f"coupling: {line} has no capacitor to OUTP or OUTN")
        mismatch = 100.0 * (max(outp, outn) / min(outp, outn) - 1.0)
        worst = max(worst, mismatch)
        print(f"coupling: {line} to OUTP {outp * 1e18:.0f} aF, to OUTN {outn * 1e18:.0f} aF")
        print(f"coupling_{line.lower()}_pct = {mismatch:.2f}")
    print(f"coupling_worst_pct = {worst:.2f}")


if __name__ == "__main__":
    sys.exit(main())
