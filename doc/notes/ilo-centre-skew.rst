ilo: phases not evenly spaced at the centre code
================================================

At zero detune the four phases should sit 500 ps apart. With clk_amp and
pulse_inj in place (``signoff sim signoff/becil.toml ring --corner typ``, pulses
of 181 ps from the injector as netlisted then) the figure at the centre code 60
is 75 ps, and a repeat of that run through ring::run without the trim probes on
ph0 gave 75.3 ps. The raw ring phases of that run follow ph0 by 458, 1081 and
1535 ps, so the quarter from ph90 to ph180 is the long one. At the slow corner
the centre code gave 1.7 ps.

We have not separated the cause. The injection nMOS holds ring180 low for the
whole pulse, so a longer pulse should move the injected stage further against
the free-running one. At 181 ps the pulse is also wider than the 100 to 125 ps
that the injector is meant to give (pulse_inj has its own note on the width).

The ring bench used to measure the delay per trim code with two extra clk_buf
on ph0 in the same run as the centre skew. That load alone moved ph0 by about
25 ps at slow, so the bench now takes the trim slope from a run of its own.

Not fixed in ilo. The clk_buf trims take it out: after trim the same run left
1.4 ps. The figure should be taken again once pulse_inj gives its intended
width.
