ilo: phases not evenly spaced at the centre code
================================================

At zero detune the four phases should sit 500 ps apart. With bench pulses of
110 ps and the first schematic, the ring bench at typical found the buffered
phases at the centre code up to 25 ps off a 500 ps grid. With clk_amp and
pulse_inj in place (``signoff sim signoff/becil.toml ring --corner typ``, pulses
of 181 ps from the injector as netlisted then) the figure at the centre code 60
is 75 ps.

We have not separated the cause. The injection nMOS holds ring180 low for the
whole pulse, so a longer pulse should move the injected stage further against
the free-running one, and the 110 ps figure was three times smaller. At 181 ps
the pulse is also wider than the 100 to 125 ps that the injector is meant to
give (pulse_inj has its own note on the width).

Not fixed in ilo. The clk_buf trims take it out: after trim the same run left
1.4 ps. The figure should be taken again once pulse_inj gives its intended
width.
