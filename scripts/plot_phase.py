#!/usr/bin/env python3
# Writes doc/plots/phase_detune.png from a recorded ilo_phase run; the PNG is committed with this script.
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "runs" / "ilo_phase_typ.txt"
OUTPUT = ROOT / "doc" / "plots" / "phase_detune.png"
PERIOD_PS = 2000.0


def figure_value(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        sys.exit(f"plot_phase: no {name} in the run")
    return float(match.group(1))


def read_curves(text):
    curves = {}
    for match in re.finditer(r"^\* phase_sel (\d) code:ps (.+)$", text, re.MULTILINE):
        points = []
        for pair in match.group(2).split():
            code, phase = pair.split(":")
            points.append((int(code), float(phase)))
        curves[int(match.group(1))] = points
    if sorted(curves) != [0, 1, 2, 3]:
        sys.exit(f"plot_phase: the run holds curves for phase_sel {sorted(curves)}, not 0 to 3")
    return curves


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    text = run.read_text()
    zero = figure_value(text, "zero_code")
    curves = read_curves(text)

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    for sel, points in sorted(curves.items()):
        detune = [code - zero for code, _ in points]
        phase = [value for _, value in points]
        # break the line where it wraps around the period
        start = 0
        for index in range(1, len(phase) + 1):
            if index == len(phase) or abs(phase[index] - phase[index - 1]) > PERIOD_PS / 2:
                axes.plot(detune[start:index], phase[start:index], color=f"C{sel}", linewidth=1.0,
                          label=f"phase_sel {sel}" if start == 0 else None)
                start = index
    axes.set_xlabel("detune code, from the zero-detune code")
    axes.set_ylabel("slicer 0 clock after pad edge (ps)")
    axes.set_ylim(0, PERIOD_PS)
    axes.set_title("Locked phase against detune, typ, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_phase: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
