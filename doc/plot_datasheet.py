# Sentank datasheet curves

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORDS = os.path.join(ROOT, "doc", "records.csv")
TRANSIENT = os.path.join(ROOT, "build", "records", "tt", "transient.csv")
OUT = os.path.join(ROOT, "doc")
CORNERS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 110


def read_records():
    with open(RECORDS) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    records = list(csv.DictReader(rows))
    if not records:
        sys.exit(f"plot_datasheet: {RECORDS} holds no rows (make records)")
    return records


def pick(records, corner, kind, **match):
    rows = [row for row in records if row["corner"] == corner and row["kind"] == kind
            and all(float(row[key]) == value for key, value in match.items())]
    return rows


def save(figure, name):
    path = os.path.join(OUT, name)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {os.path.relpath(path, ROOT)}")


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, name)


def tuning(records):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS.items():
        model = sorted(pick(records, corner, "model", tail_code=8, bead=0), key=lambda row: int(row["cap_code"]))
        axes.plot([int(row["cap_code"]) for row in model], [float(row["freq_ghz"]) for row in model],
                  color=colour, label=f"{corner}, model")
        points = pick(records, corner, "transistors")
        axes.plot([int(row["cap_code"]) for row in points], [float(row["freq_ghz"]) for row in points],
                  "o", color=colour, markersize=4, label=f"{corner}, extracted core")
    for limit in (3.3, 3.7):
        axes.axhline(limit, color="grey", linestyle=":", linewidth=0.8)
    finish(figure, axes, "capacitor code", "frequency (GHz)", "Frequency at tail code 1000", "sentank_tuning.png")


def amplitude(records, trip):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS.items():
        for cap, style in ((0, "-"), (15, "--")):
            rows = sorted(pick(records, corner, "model", cap_code=cap, bead=0), key=lambda row: int(row["tail_code"]))
            axes.plot([int(row["tail_code"]) for row in rows], [float(row["amp_v"]) for row in rows],
                      style, color=colour, label=f"{corner}, cap code {cap}")
    axes.axhspan(0.5, 0.75, color="grey", alpha=0.12, label="calibrated window")
    axes.axhline(trip, color="black", linewidth=0.8, label=f"trip point at tt ({trip:.3f} V)")
    finish(figure, axes, "tail code", "differential peak amplitude (V)", "Amplitude against tail code, model",
           "sentank_amplitude.png")


def calibration():
    if not os.path.isfile(TRANSIENT):
        sys.exit(f"plot_datasheet: {TRANSIENT} is missing (make records)")
    with open(TRANSIENT) as handle:
        rows = list(csv.DictReader(handle))
    threshold = max(float(row["v(en)"]) for row in rows) / 2
    enabled = [float(row["v(en)"]) > threshold for row in rows]
    start = enabled.index(True)
    stop = start + enabled[start:].index(False)

    # show the first calibration from 20 ns before EN; the tail is off while EN is low
    first = max(0, next(k for k, row in enumerate(rows) if float(row["time"]) >= float(rows[start]["time"]) - 20e-9))
    shown = rows[first:stop]
    time = [float(row["time"]) * 1e9 for row in shown]
    amplitude = [float(row["v(amp)"]) if on else 0.0 for row, on in zip(shown, enabled[first:stop])]
    code = [sum(1 << bit for bit in range(4) if float(row[f"v(code{bit})"]) > threshold) for row in shown]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.2), sharex=True)
    top.plot(time, amplitude, color="tab:green")
    top.set_ylabel("amplitude (V)")
    top.set_title("Calibration at capacitor code 0, tt, model with the logic", fontsize=10)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post", color="tab:blue", label="CODE")
    bottom.plot(time, [8 * float(row["v(done)"]) / (2 * threshold) for row in shown],
                color="tab:orange", label="DONE (high = 8)")
    bottom.plot(time, [8 * float(row["v(en)"]) / (2 * threshold) for row in shown],
                color="grey", linewidth=0.8, label="EN (high = 8)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("tail code")
    bottom.legend(fontsize=6)
    bottom.grid(alpha=0.3)
    save(figure, "sentank_calibration.png")


def main():
    # The images are generated from the records; they are never edited by hand.
    records = read_records()
    trip_rows = [row for row in records if row["corner"] == "tt"]
    if not trip_rows:
        sys.exit("plot_datasheet: no tt rows in the records")
    tuning(records)
    amplitude(records, trip_point())
    calibration()


def trip_point():
    path = os.path.join(ROOT, "doc", "records.md")
    with open(path) as handle:
        for line in handle:
            if line.startswith("Trip point "):
                return float(line.split()[2])
    sys.exit(f"plot_datasheet: {path} gives no trip point")


if __name__ == "__main__":
    main()
