#!/usr/bin/env python3
# Writes doc/plots/training_trace.png from a training trace of tb/train.tcl; the PNG is committed with this script.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "training_trace.png"
COLUMNS = ["cycle", "step", "phase_sel", "detune", "slicer", "trim", "clk_trim", "words", "ones", "slip", "error",
           "result"]


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0].keys()) != COLUMNS:
        raise ValueError(f"{path}: not a training trace")
    for row in rows:
        for name in COLUMNS:
            if name not in ("step", "result"):
                row[name] = int(row[name])
    return rows


def main(trace, output):
    rows = read_trace(trace)
    sweep = [row for row in rows if row["step"] == "sweep"]
    trims = [row for row in rows if row["step"] == "trim"]
    if not sweep or not trims:
        raise ValueError(f"{trace}: no sweep or no trim steps")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2))

    # PHASE SWEEP
    for sel in range(4):
        good = [row["detune"] for row in sweep if row["phase_sel"] == sel and row["result"] == "good"]
        bad = [row["detune"] for row in sweep if row["phase_sel"] == sel and row["result"] == "bad"]
        top.scatter(bad, [sel] * len(bad), s=4, color="0.75", marker="|")
        top.scatter(good, [sel] * len(good), s=8, color="tab:green", marker="|")
    settle = [row for row in rows if row["step"] == "settle"]
    if settle:
        top.scatter([settle[-1]["detune"]], [settle[-1]["phase_sel"]], s=40, color="tab:red", marker="o",
                    label="chosen")
        top.legend(loc="upper right", fontsize=8)
    top.set_yticks(range(4))
    top.set_xlim(0, 127)
    top.set_xlabel("detune code")
    top.set_ylabel("phase_sel")
    top.set_title("Phase sweep: green settings had a full window, no slip and no error", fontsize=9)

    # CLOCK TRIM
    for slicer in range(4):
        codes = [row["clk_trim"] for row in trims if row["slicer"] == slicer]
        colours = ["tab:green" if row["result"] == "good" else "tab:red" for row in trims
                   if row["slicer"] == slicer]
        bottom.scatter(codes, [slicer] * len(codes), s=6, c=colours, marker="|")
    bottom.set_yticks(range(4))
    bottom.set_xlim(0, 255)
    bottom.set_xlabel("clk_trim code")
    bottom.set_ylabel("slicer")
    bottom.set_title("Clock trim: out from 128 by four codes to an error, back by one to a clean window", fontsize=9)

    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_training.py TRACE_CSV [PNG]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else OUTPUT)
