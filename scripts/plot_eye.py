#!/usr/bin/env python3
# Writes doc/plots/eye_typ.png from the pad waveform of a lane run; the PNG is committed with this script.
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "becil.sim.lane" / "spec" / "lane" / "typ"
OUTPUT = ROOT / "doc" / "plots" / "eye_typ.png"
UI = 500e-12
# the lane bench folds eye_mv from its settle time over the rest of the run
SETTLE = 40e-9


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        sys.exit(f"plot_eye: {path} is not a table of {len(names)} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    table = read_table(run / "lane.txt")
    time = table["time"]
    pad = table["v(rx_pad_d)"]
    keep = time >= SETTLE

    # two UI wide from the folding origin of eye_mv
    phase = np.mod(time[keep] - SETTLE, 2 * UI)
    order = np.argsort(time[keep])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    start = 0
    segment_phase = phase[order]
    segment_pad = pad[keep][order]
    breaks = np.where(np.diff(segment_phase) < 0)[0] + 1
    for stop in list(breaks) + [len(segment_phase)]:
        axes.plot(segment_phase[start:stop] * 1e12, segment_pad[start:stop], color="tab:blue", linewidth=0.4, alpha=0.5)
        start = stop
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("receiver pad (V)")
    axes.set_title("Pad eye, typ, transistor lane (schematic)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_eye: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
