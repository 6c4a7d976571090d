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
transmitter, receiver and lane levels are SPICE in `spice/`. The training
logic is SystemVerilog in `rtl/` with its Icarus bench in `tb/`
(`doc/logic.rst`), and the peak-distortion model is Python in `model/`
(`doc/model.rst`). Benches are in `bench/`, the channel model is
`bench/line3.sp`, and the notes are in `doc/`.

## Results

Every figure is from the schematic (no block is drawn yet) or from the model,
as the Source column says. The lane trains itself: at each corner the bench
simulates the blocks, the Python model (`model/`) turns them into tables, the
SystemVerilog sequencer (`rtl/`) trains on those tables in Icarus, and the
whole transistor lane then runs PRBS7 on the codes that the logic found.
"signoff run" is the whole run of `signoff run` on a clean clone (`.ci/run`);
other figures name the file under `runs/` that recorded them, with its
command.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors, whole lane on the logic's codes, typ / slow / fast | 0 / 0 / 0, in 152 / 152 / 160 bits compared after lock | 0 errors, 127 bits or more | schematic | runs/lane_*.txt |
| Vertical eye at the receiver pad, typ / slow / fast | 442.2 / 394.8 / 454.6 mV | 200 mV at slow | schematic | runs/lane_*.txt |
| Energy per bit, typ / slow / fast | 5.32 / 4.49 / 6.41 pJ/bit; at typ TX 2.41, RX 1.54, vtt 1.18, forwarded clock and its termination 0.20 | 18 pJ/bit at typ | schematic | runs/lane_*.txt |
| Model pad eye against the transistor pad eye, typ / slow / fast | 2.62 / 9.53 / 0.35 % | 20 % | model against schematic | runs/lane_*.txt |
| Horizontal opening at an estimated 1e-12, typ / slow / fast | 0.344 / 0.277 / 0.273 UI (0.57 / 0.60 / 0.54 UI without the half phase step) | 0.25 UI | model | runs/lane_*.txt |
| Tracking bandwidth, typ / slow / fast | above 250 (the most a 2 ns sample shows) / 142.8 / 120.7 MHz | stretch 75 to 125 MHz (fast met, typ and slow missed) | model | runs/lane_*.txt |
| Trained codes, typ / slow / fast (phase_sel, detune, coarse; clock trims) | 3, 86, 1; 133 104 112 123 / 0, 47, 2; 158 162 157 158 / 2, 47, 1; 136 128 133 136 | | logic on the model | runs/lane_*.txt |
| Logic bench | 29 cases, 0 failures, 0 unknown outputs after reset, 242 CPU s; the corner cases train on the model's tables with the coarse range (tests/cases/model_*) | 0 and 0 | RTL | runs/logic_typ.txt |
| Logic size | 14,868 cells mapped to the kit's typical Liberty (4,439 flip-flops, 273 latches); 13,886 before the coarse count | plan: 14,000 (missed by 868) | Yosys | runs/logic_cells.txt |
| Residual slicer offset after trim through the pad, worst of four | 4.89 mV, worst of 12 mismatch samples at each corner (at fast) | 12 mV (stretch 6 mV) | schematic | runs/slicer_offset.txt |
| Slicer offset before trim, worst of four | 3.5 to 20.1 mV over the 36 samples | trim range +-40 mV | schematic | runs/slicer_offset.txt |
| 20 mV overdrive resolved, slow / ss 1.14 V -40 C | 0.534 / 0.636 ns | 0.7 ns | schematic | runs/slicer_speed_corners.txt, runs/crossed_slicer_speed.txt |
| Slicer trim reach at ss 1.14 V -40 C; largest step, worst point | -29.9 to +33.0 mV; 3.25 mV | plan: +-40 mV; 3 mV (both missed) | schematic, no mismatch | runs/slicer_trim.txt |
| tx_drv pad edge, fast / ss 1.14 V -40 C | 42.5 / 76.5 ps | plan: 40 to 80 ps | schematic | runs/tx_corners.txt, runs/crossed_tx.txt |
| Injection pulse width, typ / slow / fast / crossings | 127 / 156 / 106 / 111 to 173 ps | 100 to 200 ps | schematic | runs/clk_front_*.txt, runs/crossed_clk_front.txt |
| Injection off (pulse_inj en low), highest excursion of any p line, typ / slow / fast | 18.6 / 15.7 / 21.1 mV, as on an unselected output; the pulse widths with en high within 0.03 ps of the cell without the enable | | schematic | runs/clk_front_*.txt |
| clk_amp duty-cycle error 20 ns after start, typ / slow / fast | 0.10 / 0.12 / 0.05 % | 0.5 % | schematic | runs/clk_front_*.txt |
| One-sided lock range of the ring alone, typ / slow / fast | 200.1 / 140.4 / 115.2 MHz | 110 MHz | schematic | runs/ilo_alone_*.txt |
| Largest locked-phase step of slicer 0's clock, slow / fast | 185.6 ps at coarse code 2, every point locking fine codes 15 to 116 / 232.2 ps at coarse code 1, where the bench stops because phase_sel 2 lies 30.0 ps off 1000 ps after phase_sel 0; the 143.6 ps at typ of the single-range ring was the blind zone of the sweep's old windows | 40 ps (missed) | schematic | runs/ilo_phase_slow.txt, runs/ilo_phase_fast.txt |
| Coarse code and detune DAC at it, typ / slow / fast: coarse code, fine code 0 / 127, zero-detune fine code, MHz a code | 1, 324 / 611 MHz, 67, 2.17 / 2, 380 / 606 MHz, 44, 1.63 / 1, 359 / 693 MHz, 43, 2.54 | fine code 0 above 300 MHz at slow | schematic | runs/ring_span_*.txt |
| One-sided lock range of the ring alone at ss 1.14 V -40 C / ff 1.14 V 105 C / ss bcs / ff wcs | 137.3 / 115.2 / 144.0 / 118.0 MHz | 110 MHz | schematic | runs/crossed_ilo_alone.txt |
| Coarse code and zero-detune fine code at ss 1.14 V -40 C / ff 1.14 V 105 C / ss bcs / ff wcs | 3, 74 / 0, 49 / 1, 81 / 1, 77 | plan: zero detune within reach (met) | schematic | runs/crossed_ilo_span.txt |
| Free-running ring at fine codes 69 and 86 of coarse code 1 over 1.14 to 1.26 V / -40 to 105 C | -4.6 to +4.1 % / -12.2 to +12.2 % | | schematic | runs/ring_drift.txt |
| Trained clock phase drift, phase_sel 0 at 45 degrees of lock, typ / slow / fast | -1.28 / -0.28 / -1.29 ps/C and -4.4 / -6.1 / -3.3 ps/mV, all points locked; of the supply slope clk_buf -1.87 / -2.56 / -1.38 and the injection path -1.09 / -1.52 / -0.78 ps/mV, and the model's formula gives 1.05 / 1.00 / 1.03 of it; typ on the coarse range (detune 110, the band clipped at code 127), slow and fast on the single fine range | | schematic | runs/drift_*.txt |
| Drift a trained lane tolerates, and its own clock-to-data mismatch, typ / slow / fast | 73 C or 30 mV, 9.5 UI / 1543 C or 23 mV, 11.2 UI / 211 C or 52 mV, 2.5 UI | | model | runs/model_cpu_*.txt |
| Channel loss at 1 GHz | 2.99 dB | 2.85 to 3.15 dB | the project's line model | signoff run |
| Pad and ESD capacitance at 1 GHz | 199.8 fF | 180 to 220 fF | schematic | signoff run |
| Termination, typ / slow / fast | 49.9 / 55.2 / 45.0 ohm | 40 to 60 ohm | schematic | signoff run |
| Clock trim span and largest step, typ / slow / fast | 872 / 987 / 795 ps; 3.85 / 4.43 / 3.41 ps | 640 ps; 5 ps | schematic | signoff run |
| CPU of benches model and lane, typ / slow / fast | model 1707 / 1606 / 1929 s (three corners side by side); lane 2325 / 2159 / 2512 s, of which the 122 ns transistor lane 715 / 574 / 778; in the block runs the phase sweep takes 573 to 702 s, the eight free-running decks of the coarse pick 336 to 425 and the drift decks 180 to 280 | plan: 8 and 17 CPU-min (missed) | schematic | runs/model_cpu_*.txt, runs/lane_*.txt |
| CPU of the clean-clone run | 80 minutes on 8 cores; the bench runs that print cpu_s took 359 CPU-min: ilo_phase 125 at typ (slow and fast stop at their start code), lane 30 to 37 a corner, model 19 to 23, slicer_offset 36 samples of 35 to 51 s | plan: about 250 CPU-min and 35 minutes (missed) | | signoff run |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`. The plots are `doc/plots/channel_loss.png` (the line
model), `doc/plots/eye_typ.png` (the pad eye of the signoff run's lane at typ,
folded from the lane's settle time as `eye_mv` is),
`doc/plots/training_trace.png` (the logic's training at typ on the model's
tables of the signoff run, `tests/cases/model_typ`),
`doc/plots/phase_detune.png` (locked phase of slicer 0's clock against detune
for the four injection points, from `runs/ilo_phase_typ.txt`, made by
`make ilo-phase CORNER=typ` with every code settled, on the single fine range and with the sweep windows that hid a clock locked about 1 ns after the pad edge, so it is to be redrawn from a run on the coarse range) and
`doc/plots/model_margin.png` (the model's eye at the slicer for each
corner); `make plots` and `make phase-plot` remake them.

## Set-up and use

The project needs ngspice 45, xschem, Icarus Verilog, Tcl 8.6 with tcllib,
Python 3 with numpy, scipy, pytest and matplotlib, the SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`. Yosys is used
only by `make logic-cells`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`.

Run the lane at the typical corner:

    make lane

Pass the tests:

    make test

`.ci/run` installs the packages, netlists every cell, runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints the pending list.
Longer sweeps are make targets whose results are kept under `runs/`:
`make ilo-alone`, `make ilo-phase`, `make ring-span`, `make ring-drift`, `make drift`,
`make crossed` (each block's shortest bench at the crossed corners),
`make lane-record-CORNER` (bench lane at one corner with its command and CPU),
`make slicer-trim` (the trim at every corner and crossing), `make corners-BENCH`, `make demux-corners`, `make logic`, `make logic-cells` and
`make model-tables`. `make lane-isolate STAND_IN="clk_amp"` runs the lane with
behavioural stand-ins to isolate a failing block; no configuration runs it.
