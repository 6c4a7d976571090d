ilo_dac: top coarse code at ss, 1.14 V, -40 C
=============================================

At ss, 1.14 V, -40 C the extracted ring is slower than the schematic ring
that set the coarse steps (``ilo_dac-coarse-range.rst``). Coarse code 3
reached 500 MHz only at fine code 124, so no detune was left above zero. With
a tenth more wiring on each ring node no coarse code reached 500 MHz at all,
and training would have ended in FAIL with the flag coarse_range (design
review D1). The extraction does not follow the cap corners, so that tenth
stands for the wiring's own spread.

Design
------

Coarse code 3 now scales the unit current by 8 units instead of 6, and coarse
codes 0 to 2 keep their 2, 3 and 5 units. A leg M56 of two units, as M8, is
switched by a series pair M57 and M58 on coarse0_n and coarse1_n, so it
conducts only when both coarse bits are set. Each switch of the pair has two
fingers a leg, so the pair drops as much as the single switch of every other
leg and the ratios hold.

The review proposed widening M48 and its switch M51 from 3 to 5 fingers. M48
is switched by c1 alone, so it is on at coarse code 2 as well, and that would
have moved coarse code 2 from 5 to 7 units. Typ and slow train on coarse code
2, so we kept M48 and added the leg that only coarse code 3 turns on.

Results
-------

Bench ring_span on the extracted ring at ss, 1.14 V, -40 C, at coarse code 3.
The wiring factor is that of ``--wiring`` (bench ring_span_wiring at 1.1).

===========================  ========  =========  ==========  =========
Figure                       6 units   8 units    8 units     8 units
                                                  and route   route, 1.1
===========================  ========  =========  ==========  =========
MHz at fine code 0           236.19    285.33     285.33      274.30
MHz at fine code 32          324.98    386.94     386.94      371.87
MHz at fine code 96          453.16    521.05     521.05      500.47
MHz at fine code 127         500.92    568.52     568.52      545.97
``zero_code``                124       84         84          96
===========================  ========  =========  ==========  =========

The row zero_detune_cold holds ``zero_code`` of ring_span_wiring at 110 or
less at this point, and it is met with 96. The three corners pick coarse code
1 or 2, so their zero detune is unchanged:

===========================  ============  ============  ============
Figure                       typ           slow          fast
===========================  ============  ============  ============
coarse code picked           2             2             1
``zero_code``                37            66            67
coarse 3 at fine 32, before  532.82        464.94        606.71
coarse 3 at fine 32, now     618.67        526.25        712.17
===========================  ============  ============  ============

The free-running frequencies of coarse codes 0 to 2 at fine codes 32 and 96
are within 0.02 MHz of the records before the change at every corner and at
ss, 1.14 V, -40 C. M56 and its switches stay off there and add only their
junctions to the unit line. At ff, 1.14 V, 105 C the same figures run 0.4 to
0.9 MHz faster, and zero detune stays at fine code 59 of coarse code 0. We
take this for leakage of the off leg when hot, since the route load alone can
only slow the ring, but did not run the two apart.

Runs
----

- Before: ``runs/crossed_ilo_span.txt`` and ``runs/ring_span_*.txt`` of
  26a9e64.
- 8 units: ``signoff sim signoff/becil.toml ring_span --corner slow --at
  temp=-40 -j 1`` and the same at typ, slow and fast, on ba00d7e before the
  route load (records not kept; the coarse code 3 decks at slow and fast
  already read the route).
- 8 units and route: ``make ring-span`` and ``make crossed-ring``
  (``runs/ring_span_*.txt``, ``runs/crossed_ilo_span.txt``).
- Wiring scaled by 1.1: ``make ring-span-wiring``
  (``runs/ring_span_wiring_cold.txt``), the row's own bench and point. Run at
  the crossings of ``bench/crossed.toml``, the bench took the row's -40 C at
  every crossing rather than the crossing's own temperature, so the target
  runs the row's point alone.
