Channel, pads and termination
=============================

The data and clock lines are 12 mm microstrips on a fine-line layer of the
organic package, each with a neighbour on either side. We model the three lines
as a coupled RLGC ladder in ``bench/line3.sp``, a bench file that is not part of
the IP. At each end of a line sits ``pad_esd`` (the kit's 2 kV diodes and the pad
metal), and the receiver end is terminated by ``rx_term`` (50 ohm of kit rppd to
``vtt``).

Geometry
--------

The line is sized so that the lossless impedance is 50 ohm and the loss of the
victim is 3 dB at 1 GHz. The loss sets the conductor cross-section. At 50 ohm,
3 dB over 12 mm needs about 3 ohm/mm at 1 GHz, which only a narrow, thin trace
gives, so the layer is a 2 um redistribution-class copper layer rather than a
standard build-up layer.

=======================  ============  ==========================
Parameter                Value         Note
=======================  ============  ==========================
trace width w            5.4 um
spacing s                5.4 um        equal to the width
dielectric height h      3.0 um        trace to the ground plane
copper thickness t       2.0 um
relative permittivity    3.5           build-up film
loss tangent             0.015
copper roughness (rms)   0.3 um
copper resistivity       17.2 nohm.m
length                   12 mm
=======================  ============  ==========================

Per-unit-length parameters
--------------------------

We use the quasi-static closed forms, all for a single frequency-independent
geometry:

- Impedance and effective permittivity of one line from Hammerstad and Jensen,
  with their correction of the width for the copper thickness. The isolated line
  is 50.6 ohm with an effective permittivity of 2.505.
- Even and odd mode capacitances of a pair from Garg and Bahl: plate term
  eps0 er W/h, the single-line fringe Cf, the even-mode inner fringe
  Cf / (1 + A (h/s) tanh(8 s/h)) (er/eeff)^(1/4) with A = exp(-0.1 exp(2.33 - 2.53 W/h)),
  and the odd-mode gap terms through air (eps0 K(k')/K(k)) and through the
  dielectric. The same capacitances with er = 1 give the inductances,
  L = 1/(c^2 C_air).
- Self and mutual terms from the modes: Cg = Ce, Cm = (Co - Ce)/2,
  L = (Le + Lo)/2, Lm = (Le - Lo)/2. The victim sees Cg + 2 Cm.
- Coupling between the two outer lines is inductive only. We scale Lm by the
  image-method ratio ln(1 + (2h'/2p)^2) / ln(1 + (2h'/p)^2), with p the pitch
  and h' the height of the trace centre. Their capacitive coupling is shielded
  by the victim and left out.
- Conductor impedance Z(f) = Rdc sqrt(1 + j f/fa) with Rdc = rho/(w t) and
  fa = rho / (8 pi mu0 t^2) = 136 MHz. This is causal, flat at DC and tends to
  2 Rs/w at high frequency, the strip plus ground loss of a microstrip
  (Pozar). The real part is multiplied by the Hammerstad roughness factor
  1 + (2/pi) atan(1.4 (Rq/delta)^2), which is 1.02 at 1 GHz.
- Dielectric conductance G = omega C tan(delta) q, with the filling factor
  q = er (eeff - 1) / (eeff (er - 1)) of Pozar, so the effective loss tangent is 0.0126.

====================  ===============  =============================================
Quantity              Value            Note
====================  ===============  =============================================
L                     0.269 nH/mm      external, high-frequency limit
Lm / L                0.096            adjacent lines
L13 / L               0.028            outer lines
Cg                    99.0 fF/mm       each line to ground
Cm                    7.14 fF/mm       between adjacent lines
C (victim)            113.3 fF/mm      Cg + 2 Cm
Cm / C                0.063            against the victim's total
sqrt(L / C)           48.7 ohm         victim with quiet neighbours
sqrt(L C)             5.52 ps/mm       time of flight
Rdc                   1.59 ohm/mm
R at 1 GHz            3.33 ohm/mm      internal reactance 2.85 ohm/mm
G at 1 GHz            9.0 uS/mm
====================  ===============  =============================================

Note that the resistance at 1 GHz is twice the external reactance
(omega L = 1.69 ohm/mm), and in the skin regime the internal reactance almost
equals the resistance. The phase delay at 1 GHz is therefore 108 ps (9 ps/mm),
well above the 66 ps time of flight, and the line is RC-like below a few hundred
MHz. This is physical for a trace this small and not an artefact of the ladder.
Clock and data use the same model, so the delay cancels in the lane.

Ladder
------

``line3 a1 a2 a3 b1 b2 b3 ref`` has 24 pi sections of 0.5 mm, with half a shunt
arm at each end. Line 2 is the victim, ``a`` the near end and ``b`` the far end.

- Each series arm is the external inductance of the three lines, coupled by K
  statements, behind a skin network per line: a resistor for Rdc and five
  parallel R-L branches in series, with corners at 119 MHz, 475 MHz, 1.89 GHz,
  7.5 GHz and 30 GHz.
- Each shunt arm holds, per line, the capacitance to ground with six series R-C
  branches (corners from 3.2 MHz to 32 GHz) for the dielectric loss, and
  lossless coupling capacitors between adjacent lines.

``bench/line3.sp`` is generated by ``scripts/fit_line3.py`` from the geometry
and closed forms above, and must not be edited by hand.

The branch values were fitted by non-negative least squares on a fixed set of
poles from 10 MHz to 10 GHz, so every element is positive and the model is
passive and causal. The conductor fit is within 2.7 % in resistance and 6.7 %
in internal reactance (worst at 10 GHz). The dielectric fit is within 2.1 %. The
fit of the conductor loss is what matters, since dielectric loss is under 1 % of
the total at 1 GHz. LTRA, TXL and CPL were not used because LTRA stalls in long
transients and TXL and CPL give no valid AC result.

Results
-------

From ``signoff sim signoff/becil.toml channel --corner typ`` (schematic of
``pad_esd`` and ``rx_term``, the line model at typ). Loss and crosstalk are
between 50 ohm ports with every other line end terminated in 50 ohm, and
crosstalk is driven from neighbour 1.

==========  ===========  =============  ==========================================
Figure      Value        Target         Note
==========  ===========  =============  ==========================================
loss_db     2.99 dB      2.85 to 3.15   closed form 3.01 dB
delay_ps    107.9 ps     none           from the phase of S21 at 1 GHz
next_db     33.2 dB      none           near end, victim from neighbour 1
fext_db     45.6 dB      none           far end, victim from neighbour 1
pad_ff      199.8 fF     180 to 220     at ``vtt``, 1 GHz
term_ohm    49.9 ohm     50 ohm         small-signal at ``vtt``
==========  ===========  =============  ==========================================

The closed-form column is the exact solution of the three-line telegrapher's
equations with the same per-unit-length parameters, computed outside the
repository while the line was fitted. It gave 107.5 ps, 33.2 dB and 45.8 dB for
the other three figures.

``doc/plots/channel_loss.png`` shows the victim S21, NEXT and FEXT from 10 MHz
to 10 GHz, written by ``scripts/plot_channel.py`` (it needs matplotlib). The
loss is 1.5 dB at DC and 9.7 dB at 10 GHz.

``tests/test_channel.py`` runs the line alone in plain ngspice. It sweeps S21
from 0 to 25 GHz in 25 MHz steps, builds the response to a 1 V, 500 ps pulse
with 40 ps edges by inverse FFT of S21 times the pulse spectrum, and compares it
with a transient of the same pulse. The two agree within 0.2 % in peak
(0.40 V at 658 ps) and 1.1 mV anywhere in the first 3 ns. The FFT helper is
checked on its own against the closed-form pulse response of a first-order RC.

Pad and termination
-------------------

``pad_esd`` contains one ``diodevdd_2kv`` and one ``diodevss_2kv`` and the pad
metal as a 148 fF ``cparasitic``. At mid-rail each diode is reverse biased by
0.6 V, so its junction falls from about 30 fF at zero bias to 25 fF (to
``VDD``) and 27 fF (to ``VSS``). The metal makes up the rest of the 200 fF.

``rx_term`` is six rppd strips in parallel, each 4 um wide and 4.35 um long
(about 300 ohm), so the worst DC current of 6 mA is spread over 24 um of width.
rppd moves about 10 % over the corners, where rsil would move -31 % to +43 %.

=========  ===============  ==================================================
Cell       Ports            Function
=========  ===============  ==================================================
pad_esd    pad VDD VSS      ESD diodes and pad metal, at both ends of a line
rx_term    pad vtt VSS      50 ohm from the receiver pad to the mid-rail vtt
=========  ===============  ==================================================

Run once at each corner with the same bench (schematic):

======  ==========  ==========
Corner  pad_ff      term_ohm
======  ==========  ==========
typ     199.8 fF    49.9 ohm
slow    217.1 fF    55.2 ohm
fast    182.3 fF    45.0 ohm
======  ==========  ==========

The pad row is held at typ only. At slow it still meets 220 fF with 3 fF to
spare, mostly because the kit's wire capacitance rises by 10 %.

The termination row holds every corner, so it catches a strip drawn 4.35 um
wide and 4 um long (the planted fault fault_circuit,
``tests/faults/fault_circuit.patch``). That reads 42.4 / 46.9 / 38.3 ohm at
typ / slow / fast and misses the 40 ohm floor at fast only. The three channel
runs of the fault take about 2 CPU s.

Limits of the model
-------------------

- The closed forms are quasi-static. Dispersion of the effective permittivity
  and the change of the modal impedances with frequency are not modelled.
- The pair formulas of Garg and Bahl are applied to three lines. The victim's
  ground capacitance is taken from the even mode of a pair, which overstates it
  slightly for a line with neighbours on both sides.
- The single conductor form gives a low-frequency internal inductance of
  2 mu0 t/w (0.96 nH/mm in the fitted ladder), above the mu0 t/3w of the strip
  alone, because the ground's share of the skin loss is given the strip's DC
  behaviour. Splitting strip and ground (the ground as a pure skin term) moves
  the closed-form figures by 0.16 dB of loss and 2 ps of delay at 1 GHz.
- The coupling capacitors carry no dielectric loss.
- The line has no process corner, so the channel figures are the same at every
  corner.

References
----------

- D. M. Pozar, *Microwave Engineering*, chapter on transmission lines and
  waveguides, section on microstrip lines (conductor and dielectric loss).
- E. Hammerstad and O. Jensen, "Accurate models for microstrip computer-aided
  design", IEEE MTT-S International Microwave Symposium Digest, 1980.
- R. Garg and I. J. Bahl, "Characteristics of coupled microstriplines",
  IEEE Transactions on Microwave Theory and Techniques, 1979.
