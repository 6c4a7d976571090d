line3: internal inductance of the skin fit
==========================================

The first conductor model added a DC term and a skin term as
sqrt(Rdc^2 + Rhf^2) and a ground term Rs/w that rose as the square root of
frequency down to DC. Only the resistance was fitted, and the reference
solution used for the line figures had no internal inductance at all.

Two things went wrong:

- The ground term had no DC floor, so its internal inductance grows without
  bound towards DC. The fitted ladder held 2.1 nH/mm at low frequency, eight
  times the external inductance.
- The reference solution predicted 69 ps of delay at 1 GHz, while the ngspice
  ladder gave 110 ps. The ladder was right: a causal fit of the resistance
  brings the internal reactance with it, and for this trace it is close to the
  resistance.

We replaced the target by the causal form Rdc sqrt(1 + j f/fa), whose internal
inductance is bounded (0.96 nH/mm at DC in the fitted ladder), fitted the
resistance and the internal reactance together, and put the internal reactance
into the reference solution. The two now agree (3.01 dB and 107.5 ps closed
form, 2.99 dB and 107.9 ps for the ladder in ``signoff sim signoff/becil.toml
channel --corner typ``). The first runs were plain ngspice AC decks outside the
repository.
