#!/usr/bin/env python3
# Writes doc/plots/model_margin.png from the model tables under tests/cases; the PNG is committed with this script.
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import tables  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "model_margin.png"
CORNERS = ("typ", "slow", "fast")


def main():
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=80)
    for index, corner in enumerate(CORNERS):
        folder = ROOT / "tests" / "cases" / f"model_{corner}"
        if not folder.is_dir():
            sys.exit(f"plot_model: no tables in {folder}")
        contract = tables.read(folder)
        eye = contract["eye"]
        centre = int(np.argmax(eye))
        # centred on the eye, one UI wide
        shift = np.roll(eye, 250 - centre)
        axes.plot(np.arange(500) - 250, shift, label=f"{corner} (peak at {centre} ps)")
        level = 2 * (float(contract["params"]["sensitivity_uv"]) * 1e-3)
        axes.axhline(level, color="gray", linewidth=0.5, linestyle=":",
                     label="decision level at zero offset" if index == 0 else None)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("sampling instant from the eye centre (ps)")
    axes.set_ylabel("inner eye at the slicer (mV)")
    axes.set_title("Peak-distortion eye, model from schematic blocks")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
