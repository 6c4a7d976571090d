# Becil

Becil is one data bit of a forwarded-clock die-to-die link, 2 Gb/s NRZ
single-ended over a 12 mm organic-package line, in the SG13G2 1.2 V CMOS
process. The receiver injection-locks a two-stage ring to twice the forwarded
250 MHz clock, picks its phase by choosing the injected node and detuning the
ring, and samples the data with four StrongARM slicers on the ring's four
phases. Correlated jitter on clock and data is tracked up to the ring's
locking bandwidth. The design follows the clock-forwarded receiver of
Hossain and Carusone ("A 6.8mW 7.4Gb/s clock-forwarded receiver with up to
300MHz jitter tracking in 65nm CMOS", ISSCC 2010).

```
 TX                                              package                    RX
 d[7:0] ->[4x 2:1]->[4:1 mux]->[drv+R]->pad== data line ==pad-+->[cal mux]->[4 StrongARM + trim]->[SR]->[demux]-> q[7:0]
 250 MHz ---^          ^ 500 MHz quad        (2 neighbours)  rx_term to vtt       ^ 4 phases, each with an 8-bit delay trim
 clk250 ------------------------->[drv+R]->pad== clock line =pad-+->[clk_amp]->[pulse_inj]->[ilo 500 MHz]->[clk_buf x4]
                                                                     phase_sel ^     detune ^   [/2]-> rx_clk250
```

Leaf cells are xschem schematics in `cells/` (ports in `doc/cells.rst`); the
transmitter, receiver and lane levels are SPICE in `spice/`. Benches are in
`bench/`, the channel model is `bench/line3.sp`, and the notes are in `doc/`.

## Results

Figures are from the schematic (no block is drawn yet); none is from the
model, which is not built yet. "signoff run" is the whole run of
`signoff run signoff/becil.toml` on a clean clone (`.ci/run`), whose lane bench
(`bench/lane.tcl`) picks its codes from block simulations at each corner and
then runs the whole transistor lane; other rows name their bench, run with
`signoff sim` at the corners given.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, whole lane, typ / slow / fast | 0 / 0 / 0, in 160 / 160 / 152 bits compared after lock | 0 errors, 127 bits or more | signoff run |
| Vertical eye at the receiver pad, typ / slow / fast | 443.2 / 416.3 / 464.9 mV | 200 mV at slow | signoff run |
| Energy per bit, typ (slow / fast) | 4.74 (3.94 / 5.63) pJ/bit | 18 pJ/bit at typ | signoff run |
| CPU time of the lane, typ | 954 s for 182 ns (5.2 s a simulated ns with CI's other benches running), and 1077 s to pick the codes | | signoff run |
| Channel loss at 1 GHz | 2.99 dB | 2.85 to 3.15 dB | signoff run (the project's line model) |
| Pad and ESD capacitance at 1 GHz | 199.8 fF | 180 to 220 fF | signoff run |
| Termination, typ / slow / fast | 49.9 / 55.2 / 45.0 ohm | 40 to 60 ohm | signoff run |
| 20 mV overdrive resolved, slow | 0.586 ns | 0.7 ns | signoff run |
| Residual slicer offset after trim, worst of four | 4.14 mV, worst of 12 mismatch samples at each corner | 12 mV (stretch 6 mV) | signoff run |
| Slicer offset before trim, worst of four | 17.3 mV | trim range +-40 mV | signoff run |
| Clock trim span, typ / slow / fast | 872 / 987 / 795 ps | 640 ps | signoff run |
| Clock trim largest step, typ / slow / fast | 3.85 / 4.43 / 3.41 ps | 5 ps | signoff run |
| clk_amp duty-cycle error, typ / slow / fast | 0.17 / 0.25 / 0.06 % | 0.5 % | clk_front |
| Injection pulse width, typ / slow / fast | 183 / 155 / 153 ps | 100 to 125 ps (missed) | clk_front |
| One-sided lock range, typ / slow | 152.8 or more / 102.8 or more MHz | 110 to 125 MHz (missed) | ring, typ and slow |
| Phase skew of the four clocks before / after trim, typ, at 0 and +62 degrees | 75 / 0.7 and 168 / 3.4 ps | 5 ps after trim | ring, typ |
| CPU time of the ring bench | 0.64 s a simulated ns | | `make ring` (runs/ring_typ.txt) |
| Detune extremes at slow | code 0 free-running at 366 MHz, code 127 locked | above 300 MHz | `make ring-slow` |
| Free-running ring at a fixed code over 1.14 to 1.26 V / -40 to 105 C | -4.1 to +3.7 % / -12.6 to +12.9 % | | `make ring-drift` |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`. The plots are `doc/plots/channel_loss.png` (the line model,
from `scripts/plot_channel.py`) and `doc/plots/eye_typ.png` (the receiver pad
at typ in the signoff run, from `scripts/plot_eye.py`); `make plots` remakes
them after a lane run.

## Set-up and use

The project needs ngspice 45, xschem, Tcl 8.6 with tcllib, Python 3 with
numpy and pytest, the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the
sign-off command `signoff`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`.

Run the lane at the typical corner:

    make lane

Pass the tests:

    make test

`.ci/run` installs the packages, netlists every cell, runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints the pending list.
Longer sweeps are make targets whose results are kept under `runs/`.
