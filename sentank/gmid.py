"""gm/ID tables for SG13G2 low-voltage MOS."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS_UM = (0.13, 0.2, 0.5, 1.0)
WIDTH_UM = 10.0
FINGERS = 4
VDS = 0.6
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
COLUMNS = ("vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "vth")


def pdk_models():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise FileNotFoundError(f"SG13G2 models not found under {models}")
    return models


def deck(kind, length_um, corner, temp, out):
    """ngspice deck that sweeps VGS at fixed VDS and writes the small-signal data."""
    inst = "n.xm.n" + DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    return f"""gm/ID sweep {kind} L={length_um}u
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 {DEVICES[kind]} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
.control
set num_threads=1
save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[cgsol] @{inst}[cgdol] @{inst}[vth]
dc vg 0 {sign * 1.2} {sign * 0.01}
let idabs = abs(@{inst}[ids])
let ctot = @{inst}[cgg] + @{inst}[cgsol] + @{inst}[cgdol]
wrdata {out} idabs @{inst}[gm] @{inst}[gds] ctot @{inst}[vth]
.endc
.end
"""


def sweep(kind, length_um, corner="tt", temp=27):
    """Return table rows for one device and length."""
    models = pdk_models()
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = Path(work)
        shutil.copy(models / ".spiceinit", work / ".spiceinit")
        out = work / "sweep.txt"
        (work / "sweep.sp").write_text(deck(kind, length_um, corner, temp, out))
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not out.is_file():
            raise RuntimeError(f"ngspice sweep failed for {kind} L={length_um}u:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        rows = []
        for line in out.read_text().splitlines():
            fields = [float(x) for x in line.split()]
            if len(fields) != 10:
                raise RuntimeError(f"unexpected sweep line: {line!r}")
            vgs, ids, _, gm, _, gds, _, ctot, _, vth = fields
            if ids <= 1e-12 or gds <= 0 or ctot <= 0:
                continue
            rows.append({
                "vgs": abs(vgs),
                "id_per_um": ids / WIDTH_UM,
                "gm_id": gm / ids,
                "ft_ghz": gm / (2 * 3.141592653589793 * ctot) / 1e9,
                "gm_gds": gm / gds,
                "vth": abs(vth),
            })
    if not rows:
        raise RuntimeError(f"no operating points for {kind} L={length_um}u")
    return rows


def write_tables(outdir, corner="tt", temp=27):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for kind in DEVICES:
        for length in LENGTHS_UM:
            path = outdir / f"{kind}_l{length:g}.csv"
            rows = sweep(kind, length, corner, temp)
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=COLUMNS)
                writer.writeheader()
                for row in rows:
                    writer.writerow({k: f"{row[k]:.6g}" for k in COLUMNS})
            print(f"gmid: wrote {path} ({len(rows)} points)")
            written.append(path)
    return written


def lookup(path, gm_id):
    """Interpolate a table row at the given gm/ID (on the strong-inversion side of the peak)."""
    with Path(path).open() as handle:
        rows = [{k: float(v) for k, v in row.items()} for row in csv.DictReader(handle)]
    peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
    side = rows[peak:]
    for lo, hi in zip(side, side[1:]):
        if hi["gm_id"] <= gm_id <= lo["gm_id"]:
            frac = (lo["gm_id"] - gm_id) / (lo["gm_id"] - hi["gm_id"])
            return {k: lo[k] + frac * (hi[k] - lo[k]) for k in lo}
    raise ValueError(f"gm/ID {gm_id} outside the table {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--lookup", nargs=2, metavar=("TABLE", "GM_ID"))
    args = parser.parse_args(argv)
    if args.lookup:
        row = lookup(args.lookup[0], float(args.lookup[1]))
        print(" ".join(f"{k}={row[k]:.4g}" for k in COLUMNS))
        return 0
    write_tables(args.out, args.corner, args.temp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
