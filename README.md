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

The ilo is drawn in Magic (`doc/layout.rst`, `doc/plots/ilo_layout.png`), and
every bench that holds it simulates its capacitance-only extraction; the other
blocks are simulated from their schematics. The Source column says which:
"extracted ilo" means transistors with the drawn ring, "schematic" a bench
without the ring, or a record made before the ring was drawn. The lane trains itself: at each corner the bench
simulates the blocks, the Python model (`model/`) turns them into tables, the
SystemVerilog sequencer (`rtl/`) trains on those tables in Icarus, and the
whole transistor lane then runs PRBS7 on the codes that the logic found.
"signoff run" is the whole run of `signoff run` on a clean clone (`.ci/run`)
of commit 36a291f, with an empty HOME on 8 cores. That run ended SIGNOFF OPEN
on becil, where every failure is on the pending list and the three planted
faults of becil were caught, and SIGNOFF PASS on ilo (DRC, LVS, extraction,
the ring alone and its planted fault). Other figures
name the file under `runs/` that recorded them, with its command.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors, whole lane on the logic's codes, typ / slow / fast | 0 / 0 / 0, in 200 / 176 / 208 bits after the measured start-up; 0 in 208 bits at ss 1.14 V -40 C and 0 in 168 at ff 1.14 V 105 C, each on the codes that it trained there | 0 errors, 127 bits or more | extracted ilo | signoff run, runs/lane_slow_cold.txt, runs/lane_fast_hot.txt |
| Start-up from power-on to the latest lock of rx_clk250 and the four slicer clocks, typ / slow / fast / ss 1.14 V -40 C / ff 1.14 V 105 C | 45.59 / 54.79 / 41.00 / 38.79 / 61.80 ns (rx_clk250 alone 32.36 / 54.65 / 25.70 / 38.65 / 61.80 ns); the bench runs 36 words | 127 bits after lock | extracted ilo | signoff run, runs/lane_slow_cold.txt, runs/lane_fast_hot.txt |
| Vertical eye at the receiver pad, typ / slow / fast / ss 1.14 V -40 C / ff 1.14 V 105 C | 441.0 / 392.7 / 456.3 / 393.3 / 407.3 mV | 200 mV at slow | extracted ilo | signoff run, runs/lane_slow_cold.txt, runs/lane_fast_hot.txt |
| Energy per bit, typ / slow / fast | 5.33 / 4.48 / 6.40 pJ/bit; at typ TX 2.33, RX 1.56, vtt 1.24, forwarded clock and its termination 0.20 | 18 pJ/bit at typ | extracted ilo | signoff run |
| Model pad eye against the transistor pad eye, typ / slow / fast | 2.62 / 9.99 / 0.49 % | 20 % | model against extracted ilo | signoff run |
| Horizontal opening at an estimated 1e-12 with 5 UI of clock-to-data mismatch, typ / slow / fast | 0.382 / 0.269 / 0.283 UI | 0.25 UI | model on extracted-ilo tables | signoff run |
| The same at the lane's own clock-to-data delay, typ / slow / fast | 0.367 / 0.252 / 0.281 UI at a group delay of 6.38 / 10.59 / 5.18 UI | project row 0.25 UI | model on extracted-ilo tables | signoff run |
| Tracking bandwidth from the per-pulse correction k, typ / slow / fast | the ring follows each pulse at typ and fast (k above 0.99, printed as the 366.5 MHz floor); k = 0.906 and 188.1 MHz at slow | stretch 75 to 125 MHz (missed) | model on extracted-ilo tables | signoff run |
| Trained codes, typ / slow / fast (phase_sel, detune, coarse; clock trims) | 1, 57, 2; 95 117 130 87 / 3, 76, 2; 148 145 144 150 / 1, 80, 1; 114 127 142 122; at ss 1.14 V -40 C 3, 94, 3 and at ff 1.14 V 105 C 2, 56, 0 | | logic on the model | signoff run, runs/lane_slow_cold.txt, runs/lane_fast_hot.txt |
| Logic bench | 35 cases, 0 failures, 0 unknown outputs after reset; the phase pick of every trained case at least 40 % of its good run from either end of the run in the tables (typ 41.5 codes from the nearer end against 32.7); every trained slicer within 1.2 to 4.3 ps of its eye centre (limit 25 ps beyond the trim's reach); 214.8 CPU s in the signoff run | 0 and 0; plan: 5 CPU-min | RTL | runs/logic_typ.txt, signoff run |
| Logic size | 15,121 cells mapped to the kit's typical Liberty (4,447 flip-flops, 273 latches); 14,868 before the zero-word check, HALF_EYE and the one-edge trim placement | plan: 14,000 (missed by 1,121) | Yosys | runs/logic_cells.txt |
| Residual slicer offset after trim through the pad, worst of four | 4.89 mV, worst of 12 mismatch samples at each corner (at fast) | 12 mV (stretch 6 mV) | schematic | signoff run |
| Slicer offset before trim, worst of four | 3.5 to 20.1 mV over the 36 samples | trim range +-40 mV | schematic | signoff run |
| 20 mV overdrive resolved, slow / ss 1.14 V -40 C | 0.534 / 0.636 ns | 0.7 ns | schematic | signoff run |
| Slicer trim reach at ss 1.14 V -40 C; largest step, worst point | -29.9 to +33.0 mV; 3.25 mV | plan: +-40 mV; 3 mV (both missed) | schematic, no mismatch | runs/slicer_trim.txt |
| tx_drv pad edge, fast / ss 1.14 V -40 C | 42.5 / 76.5 ps | plan: 40 to 80 ps | schematic | runs/tx_corners.txt, runs/crossed_tx.txt |
| Injection pulse width, typ / slow / fast / ff 1.14 V 105 C / ss 1.14 V -40 C | 127 / 156 / 106 ps before p0 to p3 carried their 3 fF route (127.7 ps at typ with it, by hand) / 109.5 / 171.3 ps | 100 to 200 ps | schematic | runs/clk_front_*.txt, signoff run |
| Injection off (pulse_inj en low), highest excursion of any p line, typ / slow / fast | 18.6 / 15.7 / 21.1 mV, as on an unselected output; the pulse widths with en high within 0.03 ps of the cell without the enable | | schematic | runs/clk_front_*.txt |
| clk_amp duty-cycle error 20 ns after start, typ / slow / fast | 0.10 / 0.12 / 0.05 % | 0.5 % | schematic | runs/clk_front_*.txt |
| One-sided lock range of the ring alone, typ / slow / fast, a lock swinging less than 5 ps from pulse to pulse | 184.6 / 136.59 / 137.83 MHz with the route load on ph0 to ph270 (184.59 / 136.59 / 136.32 MHz before it) | 110 MHz | extracted layout | runs/ilo_alone_*.txt |
| Drawn ilo | 58.22 x 36.40 um, 2091.8 um2; 194.4 fF of wiring over all nets, 19.6 to 22.6 fF on each ring node; DRC clean in the kit's KLayout deck, LVS match in netgen | | extracted layout | signoff run, doc/layout.rst |
| Lock range through pad, clk_amp and pulse_inj, typ / slow / fast, same 5 ps rule | 0 / 22.4 / 110.9 MHz (167.4 / 110.6 / 110.9 MHz without the rule); at typ the front leaves the ring 6.0 ps of edge alternation even at 500 MHz; not run again on the drawn ring | | schematic | runs/lane_lock_*.txt |
| Largest locked-phase step of slicer 0's clock, typ / slow / fast | 133.9 / 196.1 / 233.4 ps with the 2 fF route load on ph0 to ph270 (134.0 / 197.2 / 233.8 ps before it, 100.2 / 200.4 / 194.3 ps on the schematic ring); at fast the bench exits after printing it, because phase_sel 2 lies 49.4 ps off 1000 ps after phase_sel 0 | 40 ps (missed, listed) | extracted ilo | signoff run, runs/ilo_phase_*.txt |
| Coarse code and detune DAC at it, typ / slow / fast: coarse code, fine code 0 / 127, zero-detune fine code, MHz a code | 2, 361 / 716 MHz, 37, 2.68 / 2, 326 / 588 MHz, 66, 1.92 / 1, 304 / 643 MHz, 67, 2.58 (schematic: 1, 324 / 611 MHz, 67 / 2, 380 / 606 MHz, 44 / 1, 359 / 693 MHz, 43) | fine code 0 above 300 MHz at slow | extracted ilo | runs/ring_span_*.txt |
| One-sided lock range of the ring alone at ss 1.14 V -40 C / ff 1.14 V 105 C / ss bcs / ff wcs, same 5 ps rule | 125.76 / 189.82 / 136.59 / 137.83 MHz (122.12 / 115.49 / 129.60 / 116.96 MHz on the schematic); the extraction's capacitors do not follow the kit's cap corners, so ss bcs and ff wcs read as slow and fast | 110 MHz | extracted layout | runs/crossed_ilo_alone.txt |
| Coarse code and zero-detune fine code at ss 1.14 V -40 C / ff 1.14 V 105 C / ss bcs / ff wcs | 3, 84 / 0, 59 / 2, 46 / 2, 43 with coarse 3 at 8 units (3, 124 before; schematic 3, 74 / 0, 49 / 1, 81 / 1, 77) | plan: zero detune within reach (met) | extracted ilo | runs/crossed_ilo_span.txt |
| Zero-detune fine code at ss 1.14 V -40 C with the ring-node wiring scaled by 1.1 | 96 (coarse 3, 2.01 MHz a code) | project row zero_detune_cold: 110 | extracted ilo | runs/ring_span_wiring_cold.txt |
| Free-running ring at fine codes 69 and 86 of coarse code 1 over 1.14 to 1.26 V / -40 to 105 C | -4.6 to +4.1 % / -12.2 to +12.2 % | | schematic | runs/ring_drift.txt |
| Slicer 0's clock phase drift, phase_sel 0 at 45 degrees of lock, clock trims 128, typ / slow / fast | -1.29 / -0.12 / -1.33 ps/C and -4.37 / -10.48 / -3.34 ps/mV, every point locked and within 1.14 to 1.26 V and -40 to 105 C; of the supply slope at typ clk_buf -1.87 and the injection path -1.10 ps/mV, and the model's formula gives 1.05 / 0.53 / 1.01 of it | | schematic | runs/drift_typ.txt, runs/drift_slow.txt, runs/drift_fast.txt |
| Drift that moves slicer 0's clock by half the 0.25 UI row (62.5 ps), phase_sel 0 at 45 degrees of lock, clock trims 128, typ / slow / fast | 52.5 C or 13.7 mV / 3402 C or 11.3 mV / 56.7 C or 18.6 mV, the fast run after the bench stopped reading a runt on ph0 as the ring's edge (doc/notes/drift-ring-runt-edge.rst). These are slicer 0's clock alone on the schematic ring. The other slicer clocks of a trained lane move further, because the spacing of the four clocks changes with temperature and supply, so the drift that a trained lane tolerates, and so its recentre interval, is not established (listed as trained_drift). A lane trained at typ and held on its codes gives bit errors after cooling to -40 C and after a supply rise to 1.26 V (whole lane on the extracted ilo, not recorded under runs/) | | model | runs/drift_typ.txt, runs/drift_slow.txt, runs/drift_fast.txt |
| Planted faults, each a patch on a copy | fault_layout (well-tap via1 at the substrate tap's height) fails ilo LVS; fault_circuit (rx_term strip w and l swapped) reads 38.3 ohm at fast against 40; fault_circuit_model (tx_drv series rppd w and l swapped) drops the model pad eye from 449.4 to 32 mV at typ against 200; fault_logic (quarter-point pick) fails 19 logic cases | each caught (four of four) | schematic, model, RTL, extracted layout | signoff run (tests/faults/) |
| Channel loss at 1 GHz | 2.99 dB | 2.85 to 3.15 dB | the project's line model | signoff run |
| Pad and ESD capacitance at 1 GHz | 199.8 fF | 180 to 220 fF | schematic | signoff run |
| Termination, typ / slow / fast | 49.9 / 55.2 / 45.0 ohm | 40 to 60 ohm | schematic | signoff run |
| Clock trim span and largest step, typ / slow / fast, each code applied from power-up and read within a few ns | 872 / 987 / 795 ps; 3.85 / 4.43 / 3.41 ps, a higher code adding delay. After a code change at run time the step fails the plan's 5 ps and a lower code can give more delay, because the plates of the off capacitors float and keep a memory of earlier codes for microseconds (listed as clk_trim_memory) | 640 ps; 5 ps | schematic | signoff run |
| CPU of benches in the signoff run | lane 1560 / 1474 / 1686 s at typ / slow / fast; model 1456 / 1380 / 1455 s; ilo_phase 3650 / 3831 / 3865 s; logic 215 s; slicer_offset 1121 s for 36 samples; clk_trim 206 to 211 s; ring_span_wiring 93 s; model_pad 22 s; ilo_alone 476 s for three corners | plan: lane 25, model 18, ilo_phase 28 after the push-pull injection, logic 5 CPU-min (ilo_phase missed) | extracted ilo | signoff run |
| CPU of the clean-clone run | 67.7 minutes on 8 cores; signoff run 64.2 minutes and 381.0 CPU-min on becil (the four faults 3.3 minutes of it), 3.0 minutes and 8.3 CPU-min on ilo; the bench runs that print cpu_s 381.9 CPU-min, of which ilo_phase 189.1. A second clean-clone run of the same sources (8d6ba1b, documents only) gave every figure the same but took 77.4 minutes, 427.3 CPU-min on becil and 8.7 on ilo, its decks 8 to 17 % slower | 80 minutes with the four faults (met, 2.6 minutes to spare in the slower run); CI aims at 45 (missed, listed as ci_budget) | | signoff run, second run of 8d6ba1b |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`. The plots are `doc/plots/channel_loss.png` (the line
model), `doc/plots/eye_typ.png` (the pad eye of the signoff run's lane at typ,
folded from the lane's settle time as `eye_mv` is),
`doc/plots/training_trace.png` (the logic's training at typ on the model's
tables in `tests/cases/model_typ`, redrawn by `make train` on this round's logic),
`doc/plots/phase_detune.png` (locked phase of slicer 0's clock against detune
for the four injection points at typ, from `runs/ilo_phase_typ.txt`, the
signoff run's bench ilo_phase) and
`doc/plots/model_margin.png` (the model's eye at the slicer for each
corner) and `doc/plots/ilo_layout.png` (the drawn ilo); `make plots`,
`make phase-plot` and `make layout-plot` remake them.

## Set-up and use

The project needs ngspice 45, xschem, Magic, Icarus Verilog, Tcl 8.6 with
tcllib, Python 3 with numpy, scipy, pytest and matplotlib, the SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, and the sign-off command `signoff`, which runs the
kit's KLayout DRC deck and netgen on the drawn ilo. Yosys is used only by
`make logic-cells`, and KLayout's Python module (`$PYTHON_EXE`) only by
`make layout-plot`. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure is on the pending list
`signoff/pending`.

Run the lane at the typical corner:

    make lane

Pass the tests:

    make test

`.ci/run` installs the packages, netlists every cell, draws the ilo
(`make layout`, which writes `build/layout/ilo.gds`), runs the tests, runs
`signoff run` on each configuration in `signoff/` and prints the pending list.
Longer sweeps are make targets whose results are kept under `runs/`:
`make ilo-alone`, `make lane-lock`, `make ilo-phase`, `make ring-span`, `make ring-drift`, `make drift`,
`make crossed` (each block's shortest bench at the crossed corners),
`make lane-record-CORNER` (bench lane at one corner with its command and CPU, and at the crossings as `lane-record-slow_cold` and `lane-record-fast_hot`),
`make ring-span-wiring` (the cold-crossing DAC row alone), `make logic-mutants` (the logic bench on each planted logic bug),
`make slicer-trim` (the trim at every corner and crossing), `make corners-BENCH`, `make demux-corners`, `make logic`, `make logic-cells` and
`make model-tables`. `make lane-isolate STAND_IN="clk_amp"` runs the lane with
behavioural stand-ins to isolate a failing block; no configuration runs it.
