#!/usr/bin/env python3
# Writes doc/plots/channel_loss.png, which is committed together with this script.
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
LINE3 = ROOT / "bench" / "line3.sp"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"

DECK = f"""line3 victim and neighbour sweeps
.include {LINE3}
vvictim victim_src 0 dc 0 ac 1
rvictim_src victim_src va2 50
rvictim_load vb2 0 50
rv1_near va1 0 50
rv1_far vb1 0 50
rv3_near va3 0 50
rv3_far vb3 0 50
xline_victim va1 va2 va3 vb1 vb2 vb3 0 line3
vaggressor aggressor_src 0 dc 0 ac 1
raggressor_src aggressor_src xa1 50
raggressor_load xb1 0 50
rx2_near xa2 0 50
rx2_far xb2 0 50
rx3_near xa3 0 50
rx3_far xb3 0 50
xline_aggressor xa1 xa2 xa3 xb1 xb2 xb3 0 line3
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10e6 10e9
wrdata sweep.txt v(vb2) v(xa2) v(xb2)
.endc
.end
"""


def sweep():
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "deck.sp").write_text(DECK)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        table = folder / "sweep.txt"
        if result.returncode != 0 or not table.is_file():
            sys.exit(f"plot_channel: ngspice failed\n{result.stdout[-800:]}{result.stderr[-800:]}")
        data = np.loadtxt(table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 7:
        sys.exit("plot_channel: unexpected sweep table")
    freq = data[:, 0]
    columns = [2 * (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k]) for k in range(3)]
    return freq, [20 * np.log10(np.abs(c)) for c in columns]


def main():
    freq, (s21, near, far) = sweep()
    at_1g = np.argmin(np.abs(freq - 1e9))

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=90)
    axis.semilogx(freq, s21, label="victim S21")
    axis.semilogx(freq, near, label="NEXT, neighbour 1 to victim")
    axis.semilogx(freq, far, label="FEXT, neighbour 1 to victim")
    axis.axvline(1e9, color="grey", linestyle=":")
    axis.annotate(f"{s21[at_1g]:.2f} dB at 1 GHz", (1e9, s21[at_1g]), xytext=(8, 8),
                  textcoords="offset points", fontsize=8)
    axis.set_xlim(10e6, 10e9)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB, 50 ohm ports")
    axis.set_title("line3, 12 mm coupled microstrip", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_channel: {OUTPUT.relative_to(ROOT)}, {OUTPUT.stat().st_size} bytes")


if __name__ == "__main__":
    main()
