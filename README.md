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

RESULTS_TABLE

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
