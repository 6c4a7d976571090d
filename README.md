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

Figures are from the schematic (no block is drawn yet) unless the row says
model. "lane, typ" is `signoff sim signoff/becil.toml lane --corner typ`
(bench `bench/lane.tcl`), which picks its codes from block simulations and then
runs the whole transistor lane; other rows name their bench.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors, whole lane, typ | 0 in 160 bits compared after lock | 0 errors, 127 bits or more | lane, typ |
| Vertical eye at the receiver pad, typ | 443.2 mV | 200 mV at slow | lane, typ |
| Energy per bit, typ | 4.74 pJ/bit | 18 pJ/bit | lane, typ |
| CPU time of the lane | 4.8 s a simulated ns (875 s for 182 ns), 736 s more to pick the codes | | lane, typ |
| PRBS7 errors, whole lane, fast | 0 in 152 bits, pad eye 464.7 mV | 0 errors | `signoff run` in CI, fast |
| Channel loss at 1 GHz | 2.99 dB | 2.85 to 3.15 dB | channel, typ (line model) |
| Pad and ESD capacitance at 1 GHz | 199.8 fF | 180 to 220 fF | channel, typ |
| Termination, typ / slow / fast | 49.9 / 55.2 / 45.0 ohm | 50 ohm | channel |
| 20 mV overdrive resolved, slow | 0.586 ns | 0.7 ns | slicer_speed, slow |
| Residual slicer offset, worst of four | 4.14 mV (3 samples a corner) | 12 mV (12 samples) | slicer_offset |
| Clock trim span, typ / slow / fast | 872 / 987 / 795 ps | 640 ps | clk_trim |
| Clock trim largest step, typ / slow / fast | 3.85 / 4.43 / 3.41 ps | 5 ps | clk_trim |
| clk_amp duty-cycle error, typ / slow / fast | 0.17 / 0.25 / 0.06 % | 0.5 % | clk_front |
| Injection pulse width, typ / slow / fast | 183 / 155 / 153 ps | 100 to 125 ps (missed) | clk_front |
| One-sided lock range, typ / slow | 152.8 or more / 102.8 or more MHz | 110 to 125 MHz (missed) | ring, typ and slow |
| Phase skew of the four clocks before / after trim, typ, at 0 and +62 degrees | 75 / 0.7 and 168 / 3.4 ps | 5 ps after trim | ring, typ |
| CPU time of the ring bench | 0.64 s a simulated ns | | `make ring` (runs/ring_typ.txt) |
| Detune extremes at slow | code 0 free-running at 366 MHz, code 127 locked | above 300 MHz | `make ring-slow` |

Rows that are not met or not built yet are listed with their reasons in
`signoff/pending`.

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
