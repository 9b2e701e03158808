Design failures
===============

Each entry gives the symptom, the cause and the fix, in the order met. The
figures come from ``signoff sim signoff/bairo.toml BENCH --corner C`` runs on
the schematic, from ``make convergence`` and from ``signoff run
signoff/bairo.toml``. The K, S22, step
and current-split figures of the first three entries, and the time-step and
capacitor-swap figures of the transient entry, come from tuning decks of the
same netlists that are not part of the project.

Cascode gate too low at the slow corners
----------------------------------------

- Symptom: with the divider at 0.7 vdd, node x sat at 0.27 V at slow_hot
  (1.62 V, 85 C), so M1 had almost no margin over its Vdsat.
- Cause: Vgs of the main cascode at 7 mA is about 0.85 V at ss, and
  0.7 x 1.62 V leaves too little below it.
- Fix: the divider taps 0.8 vdd (2 + 8 units). Node x is now 0.41 V at
  slow_hot and 0.56 V at tt. The main cascode still has over 0.9 V of Vds.

Negative drain resistance in high gain
--------------------------------------

- Symptom: high-gain K fell to 0.21 at slow_hot and 0.50 at slow_cold near
  10 GHz. abs(S22) was 1.0002 from 4 to 10 GHz, so the stack showed a small
  negative output resistance.
- Cause: the cascode with only its two main units on, above a
  source-degenerated M1. Adding capacitance on x damped it, and a longer
  cascode made it worse (K of -1.5 at 4.6 GHz with L = 0.25 um).
- Fix: each main unit drains through two res_high_po bars, about 45 ohm in
  all. K is now at least 2.0 in both modes at every corner, for about
  0.3 dB of S21.

Gain step too large
-------------------

- Symptom: with 0.15 um cascode units and a 12.6 nH load coil the gain step
  was 13.8 dB at tt and 15.2 dB at fast_cold.
- Cause: in low gain each unit carries one eighth of the current, and the
  drain swing through the output conductance of the two main units takes
  signal current back from them (M2 units carried 4.3 mA/V against 5.3 mA/V
  in each steering unit).
- Fix: the cascode units use L = 0.25 um (28 fingers of 5 um). The step is
  now 12.0 to 13.0 dB over the corners.

Slow transients
---------------

- Symptom: the supply bench took over five minutes for 1.2 us, at about
  20 Newton iterations a time point.
- Cause: the combined models' pw2dn diode has a series resistance of a few
  picoohms at these areas, so with its own capacitance it makes an internal
  node with a sub-picosecond time constant. Under the default charge
  tolerance the trapezoidal rule rings on it.
- First fix, withdrawn: ``chgtol=1e-12`` in ``[spice] options``. It only
  hid the ringing, and the transient figures still depended on the method
  and the step (next entry).
- Fix: the junctions use the kit's ``diode_pw2dn_noresistor`` model (next
  entry), and the charge tolerance is back at its default. The function
  bench runs in about 20 s at 64 points a period.

Transient gain off the small-signal gain
----------------------------------------

- Symptom: the transient benches did not agree with ``.ac`` on the same
  deck. At tt the function bench read 18.99 to 20.04 dB of high gain as
  the well estimates changed, where ``.ac`` gave 18.6 to 18.8 dB. The
  figure moved with the time step (17.3 to 21.7 dB between 5 and 10 ps)
  and with the integration method, and the function bench's gain step read
  16.8 dB at slow_cold and 10.4 dB at slow_hot against 13.2 and 12.3 dB
  from sparam.
- Cause: the few-picoohm series resistance of the combined pw2dn diode
  (previous entry). With both diodes replaced by linear capacitors of their
  operating-point value the transient agreed with ``.ac``.
- Fix: both junctions are the kit's ``diode_pw2dn_noresistor`` model, which
  has no series resistance. Its corner factors normally come from the kit's
  ngspice corner files, which the combined header does not load, so
  ``spice/bairo_junction.spice`` derives them from the combined corner's
  own pw2dn parameters. The area capacitance is then the combined model's
  at every process corner. The kit model's zero ``ikr`` makes ngspice print
  "IKR too small - model effect disabled", which is harmless.
- Second symptom: with the diodes mended, gear at 32 points a period read
  the high gain 0.2 dB below trap (18.46 against 18.66 dB at tt), because
  the second-order gear rule damps a tone sampled that coarsely.
- Fix: the compression and function benches step at 64 points a period
  (9.918 ps). ``make convergence`` reruns every transient figure with gear
  and with half the step at tt and slow_cold, and compares the function
  bench with ``.ac``; the table is in the design review.
- Third symptom: the half-step rerun failed in the measurement code with
  128.000131 samples a period.
- Cause: ``set tstep = 4.958995p`` stores a number, which ngspice prints
  back with six digits when the variable is expanded.
- Fix: the step is set as a quoted string.

High-gain noise figure at slow_hot
----------------------------------

The row asks for at most 4.0 dB at every corner, and we aim for 0.3 dB of
margin on the schematic. In the first circuit at slow_hot the source
resistor made 41% of the output noise, M1 34% and the two main cascode
units 21%, so the cascode and node x took far more than their share of the
noise factor.

1. First cut: 4.47 dB at slow_hot, 3.23 dB at tt.
2. Well junctions sized from a floorplan at a 0.6 um finger pitch (M1 well
   351 um2, split well 1376 um2 in one row of ten units) in place of the
   first rough areas: 4.32 dB at slow_hot, 3.14 dB at tt. Adopted then.
3. Cascode units of 100 um in place of 140 um, with the smaller well this
   allows: 4.13 dB at slow_hot, but high-gain K fell to 1.4 and node x to
   0.36 V at slow_hot. Not adopted then.

``make noise-breakdown`` now prints each contributor's share of the output
noise at slow_hot. The split was then sized anew, on the fixture of the
first circuit, in these recorded attempts:

4. Units of 70 um (14 fingers), L 0.25 um, split well 704 um2: 4.00 dB at
   slow_hot and 2.84 dB at tt. S21 at tt fell 1.4 dB because the main
   units' drain capacitance is part of the output tank, the gain step fell
   to 10.98 dB at slow_hot and K to 1.16 at slow_cold. A 40 fF trim on
   drain recentred tt but left 15.3 dB of S21 at slow_hot. Not adopted.
5. Units of 70 um with M1 at 48 fingers (8 mA) and Cex 0.56 pF: 3.87 dB at
   slow_hot. The gain step fell to 10.28 dB and S11 to -10.2 dB at
   slow_hot, and the larger M1 well strains the src budget. Not adopted.
6. M1 back at 42 fingers with Cex 0.45 pF, units swept: 140 um gave
   3.63 dB, 100 um 3.39 dB, and 70 um at L 0.18 um 3.06 dB but a gain step
   of 13.45 dB at slow_cold (13.75 dB for 100 um at L 0.18 um, 13.64 dB at
   fast_cold for L 0.20 um, the output-conductance effect of the gain-step
   entry above).
7. Units of 100 um (20 fingers), L 0.25 um, split well 992 um2, Cex
   0.40 pF: 3.22 dB at slow_hot and 2.34 dB at tt, breakdown at slow_hot
   53% source, 27% M1, 14% main units with their drain stoppers. Adopted.
   The smaller steering gates also bring the g3 ground figure from 0.123
   to 0.089 at fast_cold (the first split missed the 0.1 budget there).

With the package fixture, in which the source coil is 1.05 nH in place of
1.84 nH and the gate coil 5.1 nH in place of 8.87 nH, the same split gives
2.67 dB at slow_hot and 1.93 dB at tt, so the row is met with over 1.3 dB
of margin on the schematic. Removing the drain stoppers was tried again
with the new split and gave high-gain K of 0.198 at slow_hot, so they stay.

Package alone unstable
----------------------

- Symptom: with the first package model (three vss down-bonds, no supply
  decoupling) high-gain K fell to -269 at 4.1 GHz and low-gain K to -1.04.
  abs(S22) reached 1.06 to 1.18.
- Cause: the match shunt C2 and the cascode-gate bypass share the vss
  down-bonds, so output current moves the cascode gate. The vdd bonds make
  low-gain K negative near 8 GHz.
- Fix: eight down-bonds, a damped supply decoupling capacitor on the die,
  and about 34 ohm in series with C2. Without that resistor high-gain K is
  -0.37 at 3.9 GHz at tt and -2.95 at 4.7 GHz at slow_cold. It costs about
  1.5 dB of S21.

Supply decoupling resonance
---------------------------

- Symptom: with a plain 20 pF capacitor from vdd to vss, low-gain K fell to
  -1.67 at 1.48 GHz (about -0.7 near 1.04 GHz with 40 pF) and abs(S11)
  reached 2.8.
- Cause: the vdd bonds, the capacitor and the vss down-bonds make a series
  resonant loop.
- Fix: about 25 ohm in series (four 5 pF sections of 100 ohm). Low-gain K
  rose with the resistance from 2 to 25 ohm, and went negative again near
  8 GHz at 100 ohm.

Input resistance negative near 10 GHz
-------------------------------------

- Symptom: with the package and the 1.84 nH source coil, abs(S11) reached
  1.02 between 8.7 and 10 GHz and K fell to 0.8 to 0.96 at 10 GHz.
- Cause: the src capacitance resonates with the source coil below 10 GHz,
  the source is then capacitively degenerated (the R4 case), and the gate
  coil is a capacitor above its self-resonance.
- Fix: the source coil absorbs the src bond, 1.05 nH in all, and the gate
  coil was retuned to 5.1 nH.
- Second symptom: with every bond 50% longer (``make package-long``), the
  same resonance moved to about 8 GHz and high-gain K fell to -0.88 at tt
  and -2.29 at slow_cold at 10 GHz, with abs(S11) of 1.006.
- Fix: about 300 ohm of res_high_po from src to vss damps the resonance
  (190 ohm since the second review, below).
  With it the long-bond run keeps high-gain K at 5.8 or more, and the
  noise figure moves by 0.02 dB.

abs(delta) near 1 at the sweep ends
-----------------------------------

- Symptom: abs(delta) reached 0.985 at 100 MHz with the package, and the
  new split alone gave 0.995 to 0.996 at 10 GHz on the old fixture (R16
  asks for 0.98).
- Cause: the DC-blocked output is lossless at low frequency, and at 10 GHz
  both abs(S11) and abs(S22) approach 1.
- Fix: 2.1 kohm from rfout to vss (0.08 dB of S21) and the loss in C2's
  return. abs(delta) is now at most 0.945 at every corner.

M1 signal current over its budget
---------------------------------

- Symptom: the architecture budgets the peak signal current of M1 at
  -16 dBm at 0.6 of its bias. The compression bench's source-return figure
  (an upper bound on M1's own) reads 0.72 to 0.89 over the corners, and the
  small-signal estimate of ``make budgets`` 0.64 to 0.77.
- Cause: at a matched input the drain signal current goes as 1/(w Ls), and
  the source coil fell from 1.84 to 1.05 nH for stability with the package.
  Raising Cex from 0.40 to 0.52 pF lowered the estimate by only 0.03 to
  0.05.
- Fix: none. The budget stood in for the low-gain P1dB row, which the
  compression bench measures directly: -11.9 dBm or better at every corner
  against the specification's -16 dBm. More stack current would meet the
  budget at the cost of supply power.

Negative input resistance with a real vss return
------------------------------------------------

- Symptom: the independent review coupled the eight vss down-bonds as they
  stand (about 140 pH in all, not 62 pH) and found high-gain K of -0.58 at
  10 GHz at ss, res high, cap low, 1.98 V and -40 C. With the src damper
  and the coupled bonds the nominal package held (K at least 1.8), but
  bonds 25% longer gave K of -0.19 and 50% longer -0.30 there.
- Cause: the same source resonance as above, with the vss return now part
  of the damper's path.
- Fix: a snubber of 0.08 pF and about 210 ohm from rfin to vss on the die.
  A lower-valued src damper (110 ohm) only reached K of 0.25 with the long
  bonds, and 0.13 pF in the snubber cost 0.48 dB of noise figure. A series
  gate resistor of res_high_po could not be made small: the shortest bar is
  about 78 ohm because of its end resistance. With the snubber the long-bond
  run keeps K at 1.6 or more on the schematic.

Layout: shorts that DRC cannot see
----------------------------------

- Symptom: LVS reported rfin shorted to gate, gain to vss, vcas, g3 and vdd
  together, gate to vss, and later drain to vdd, each with DRC clean.
- Cause: metal that merged with a plate or bus of another net: the gate
  strip abutting Cdc's bottom plate, the mode driver's input jog crossing a
  source bus, metal 3 jogs over the mode driver's own metal 3, a substrate
  via stack over the gate strip, and a stopper row wider than the two main
  units whose outer stacks landed on the steering drains.
- Fix: each route moved (Cdc 3 um away, the jog above the tallest device,
  the crossings in metal 4 and 5, the stack moved, the stoppers 1.24 um
  apart with a 1.7 um gap between split units).

Layout: generated devices and Magic's rules
-------------------------------------------

- Symptom: DRC errors at the split's dummies, and Magic's P+poly.1a on the
  0.5 um decoupling resistors while KLayout's deck was clean.
- Cause: devices generated in one Magic session landed in one cell, and
  Magic reads the 0.5 um resistor back with 0.34 um of body, under its
  0.35 um rule.
- Fix: one Magic process a device, and the decoupling resistors are
  0.51 um long (0.6% more resistance). The return bars of the drawn output
  match met the same rule and are 0.51 um long too.

Drain-source coupling of the cascode units
------------------------------------------

- Symptom: on the first drawing, with the fixture of the first circuit,
  high-gain K was 0.36 to 0.94 on the extraction.
- Cause: about 27 fF from x to the drain of each main unit, most of it the
  generator's metal 1 on every source and drain stripe, side by side over
  the whole finger. Removing those two couplings by hand gave K of 2.69.
- Fix: the source stripes of M1 and of every split unit keep metal 1 only
  at the source-bus end of the finger, and the drain stripes only at the
  drain-bus end, with local interconnect over the rest. The coupling fell
  to 9.8 fF a unit and the src total from 179 to 142 fF. It costs 0.2 to
  0.3 dB of S21, and the local interconnect adds a few ohms to each
  terminal (a hand estimate), which the C-only extraction leaves out.

Magic counts a MIM's edge twice
-------------------------------

- Symptom: a lone 17.8 um MIM extracts with 28.6 fF more between its
  plates than the kit model gives.
- Cause: the kit model has its own perimeter term, and Magic adds fringe
  capacitance between the plates as well.
- Fix: none. It adds about 4.5% to Cex in the extraction. In the drawn
  output match it adds 24.7 fF across C1 and 78.0 fF across C2, which
  cost 0.45 dB of high-gain S21 at tt.

Low-gain compression not converged on the extracted core
--------------------------------------------------------

- Symptom: on the extracted core at tt, the low-gain P1dB read -13.40 dBm
  with trap, -12.91 dBm with gear and -14.94 dBm at half the step, while the
  high-gain sweep and the function bench agreed within 0.06 dB. The gain of
  the first dwells drifted by 0.2 dB over 250 ns and sat 0.1 to 0.6 dB above
  the .ac figure.
- Cause: the low-gain sweep followed the high-gain one after ``alter``, and
  its operating point, solved from the high-gain state, stopped about 1 mV
  off at the gate (0.8514 V against 0.8503 V from a fresh start, with the
  stack current 1% high). The gate then settled through its feed resistor
  over hundreds of ns, so the -40 dBm reference gain depended on the
  method and the step. A run with no tone showed the same offset and drift.
- Fix: ``reset`` before the low-gain sweep, and the integration method set
  again after it.

Stability above the specification's band
----------------------------------------

- Symptom: ``make wideband`` sweeps K to 30 GHz. With the 190 ohm damper,
  high-gain K falls to 0.93 at 18.6 GHz (below 1 from 15.8 to 27.8 GHz)
  at ss, res high, cap low, 1.98 V, -40 C, with abs(S11), abs(S22) and
  abs(delta) below 1. In low gain there, and in both modes at every other
  corner and crossing, K stays above 1 to 30 GHz (least 1.003).
- Cause: not traced. The input is nearly lossless there (abs(S11) about
  0.995), and the lumped bond, coil and device models are not trusted so
  far above their fitted range.
- Fix: none. The specification's rows end at 10 GHz, where K is at least
  4.8 in that case.

Damper margin with layout and a longer via
------------------------------------------

- Symptom: the second independent review ran the extracted core at ss, res
  high, cap low, 1.98 V, -40 C with every bond 50% longer, a 0.3 nH board
  via and 20 fF more on src, rfin and the snubber node, and found
  high-gain K of 0.973 at 10 GHz. With a 0.6 nH via it was 0.80.
- Cause: the 300 ohm src damper left too little loss on src for that
  combination. The review also found that the schematic, which no longer
  carries the well junctions, shows none of this (K of 4.4 in the same
  case), so the damper and snubber can only be judged on the extraction.
- Fix: the damper is shortened to about 190 ohm (l = 2 um). The review
  measured K of 1.42 in high gain and 1.33 in low gain in its failing case,
  for 0.013 dB of noise figure at the worst corner.

Model gain low in its own harmonic balance
------------------------------------------

- Symptom: the model's low-gain gain at -40 dBm from its harmonic balance
  was 5.7 dB, against 7.2 dB from its own small-signal equations and from
  the transistors at tt.
- Cause: the cascode knee was taken as the DC drain current against drain
  voltage, whose slope at vdd is the output conductance. The small-signal
  output network already holds that conductance, so it was counted twice.
- Fix: the slope at vdd is taken out of the knee. Both figures now agree
  to within 0.01 dB at -40 dBm.

Model high-gain compression 4 dB late
-------------------------------------

- Symptom: with the knee from the DC sweep alone, the model's high-gain
  input P1dB at tt was -23.4 dBm against -27.5 dBm from the compression
  bench. The transistors lose 0.4 dB already at -30 dBm.
- Cause: near the knee the cascode's drain conductance at 1575.42 MHz is
  up to ten times its DC slope (0.44 mS against 0.11 mS at 1.2 V, 2.9 mS
  against 0.34 mS at 1.0 V), and the drain capacitance doubles, because
  node x is then held by its capacitance and not by M1.
  The model also held the drain at vdd, although the load coil's
  resistance drops about 0.11 V in high gain, which moved its P1dB by
  1.4 dB.
- Fix: the model bench also sweeps the drain admittance at f0 against
  drain bias, and the model adds its rise over the value at the bias as a
  voltage-dependent current and charge. The drain is held at the pad
  voltage that the amplifier deck finds in each mode. The model's P1dB is
  now -26.8 dBm at tt. The last 0.7 dB is not traced.

Model iteration stalling where the knee clips
---------------------------------------------

- Symptom: the model's harmonic balance did not settle in 400 rounds at
  -10.5 dBm in low gain, although it did at the powers either side.
- Cause: plain damped substitution. Where the knee share is clipped at
  zero, one slow mode decayed by a fraction of a percent a round.
- Fix: Anderson mixing over the last six rounds, and Newton's method on
  the spectra where that stalls, each limited by count.
  The model settles past both P1dB figures that it prints, and every
  point of ``make records``. Deeper in compression a run can still fail to
  settle, and it is then refused with a "did not settle" error, never
  passed.

Two-tone lines moving with the solver's tolerance
-------------------------------------------------

- Symptom: on the transistors, the low-gain IIP3 at -35 dBm a tone moved by
  up to 0.5 dB between ngspice's default reltol and 1e-6, although trap,
  gear and half the step agreed.
- Cause: the third-order products sit 60 dB or more below the tones, where
  the default relative tolerance of 1e-3 limits the accuracy of each step.
- Fix: the transistor check runs at -30 and -25 dBm a tone, with a -40 dBm
  wanted tone for desense, and reruns every bench at reltol 1e-6 beside
  trap, gear and half the step. Every counted figure moves by at most
  0.09 dB across the four.

Bottom plate of C1 on the drain
-------------------------------

- Symptom: the output match as first drawn, with C1's bottom plate on the
  drain and C2's on the return side, gave 18.88 dB of high-gain S21 at tt
  and 15.65 dB at slow_hot with the extracted core, against 19.51 and
  16.44 dB with the schematic match.
- Cause: a bottom plate has about five times the top plate's capacitance
  to the substrate (7.4 against 1.7 fF on C1). On the drain it adds to the
  tank of the frozen load coil, which the slow corners already pull low.
- Fix: C1's bottom plate is on rfout. High-gain S21 rose by 0.15 to
  0.19 dB at tt, slow_cold and slow_hot and fell by 0.02 dB at fast_cold.
  C2's bottom plate stays on the return side, since on rfout it cost
  0.01 dB more at tt. The two orientations were compared with the
  extracted capacitances put into the schematic match, in tuning
  configurations that are not part of the project.

Stability above 10 GHz with the smaller Cex
-------------------------------------------

- Symptom: with Cex cut from 0.40 to 0.16 pF, ``make wideband`` gave
  high-gain K of -0.27 near 14.2 GHz at ss, res high, cap low, -40 C on the
  extracted core, with abs(S11) of 1.006. With Cex at 0.40 pF the same run
  already gave 0.37 near 14.5 GHz, from 0.93 before the match moved to its
  own return. The specification's sweep ends at 10 GHz, where K stayed
  above 4, so no row caught it.
- Cause: above the resonance of src with the source coil, src is
  capacitively degenerated and the gate shows a negative resistance (R4).
  A smaller Cex raises M1's effective fT and deepens it. The schematic
  core, without the layout's capacitance on src, gave K of 1.88 there.
- Fix: M1's p-well drawn tight round its diffusion took K to 0.72, and the
  src damper cut from 190 to about 100 ohm took it to 1.13. The damper
  costs 0.03 dB of noise figure at slow_hot.

Divider switch leaking at ff, 85 C
----------------------------------

- Symptom: with the divider switch drawn as 80 um of pfet at L 0.15 um,
  the IP's supply current with en low was 3.44 to 3.49 uA at ff, 1.98 V,
  85 C on the schematic, over the 1 uA of pd_off_fast_hot and pd_ref_on.
- Cause: the switch alone holds off the supply across the divider, and
  the kit's pfet at its least length leaks about 44 nA/um there.
- Fix: 120 um at L 0.25 um in 12 fingers. The same case now reads 97 to
  148 nA, and ``make budgets`` still finds vcas within 0.2% of 0.8 vdd and
  M1 at least 167.0 mV over its Vdsat.
- Runs: ``signoff sim signoff/bairo.toml powerdown --schematic --corner
  fast_cold --at temp=85 --samples 0``, in a copy of the tree with the
  shorter switch and in this tree.

Loss elements that only the extraction needs
--------------------------------------------

- Symptom: on the schematic core and match, removing the rfin snubber, the
  drain stoppers or both still held the least high-gain K above 2 at every
  corner with every bond 50% longer. The same removals on the extracted
  core and match took it to -0.92, 0.18 and -1.23 at slow_cold, all at the
  top of the sweep (``make loss-elements``).
- Cause: not isolated. The extraction adds the wiring and well capacitance
  on src and x that the schematic lacks, and the design review's R4 row
  ties that capacitance to the src resonance near 10 GHz.
- Fix: the snubber and the stoppers stay, and every decision on a loss
  element is taken on the extracted core with long bonds.

Shorter src damper shorting src to vss
--------------------------------------

- Symptom: with the damper cut to 0.51 um, the extraction refused the core
  because the ports src and vss were shorted.
- Cause: the damper was placed 1 um inside the src lane's left edge. At
  0.51 um its vss end moved under the src lane, and the vss end's stack
  to metal 5 merged with the lane's metal 4.
- Fix: the damper's src end sits flush with the src lane's right edge, so
  the vss end's metal 4 clears the lane by 0.46 um. DRC and LVS are clean
  (``signoff run signoff/bairo_core.toml``).

Model bench on the schematic match
----------------------------------

- Symptom: after the retune the model bench's transistor S21 differed from
  the sparam bench's by up to 0.58 dB (21.26 against 21.84 dB at fast_cold),
  although both simulate the same amplifier.
- Cause: the bench was given only the extracted core, and its decks
  included the schematic match, so the model and its transistor reference
  both missed the drawn match's wiring capacitance.
- Fix: the bench takes the extracted match beside the core, and its decks
  no longer include the schematic match. Its transistor S21 now equals the
  sparam bench's at every corner, and model_s21 is 0.009 to 0.114 dB.

Planted Cex fault no longer caught
----------------------------------

- Symptom: the fault check of ``signoff run signoff/bairo.toml`` failed on
  ``tests/faults/cex_to_x.patch``: with it applied, model_s21 reads 0.27 to
  0.41 dB, under its 0.5 dB limit, and every sparam row stays met.
- Cause: Cex went from 0.40 to 0.16 pF, so the reverse path the slip makes
  is weaker, and the model gained the match's return, so its own error
  without the slip fell from up to 0.41 dB to at most 0.11 dB.
- Fix: none yet. The fault stays in the configuration and in the pending
  list. No row was eased and the design was not changed to catch it.

Input match and stability with the package's coupling
-----------------------------------------------------

- Symptom: on copies of the sign-off run's extracted sparam decks of the
  design with src on lead 3, with the rfin bond written out as its own
  inductor and one K line of -0.157 to the source coil (0.165 nH, the source
  coil written pad to lead), S11 at tt was -7.68 dB in low gain and
  -8.43 dB in high gain (-9.78 and -10.90 dB with k = 0), and the least
  high-gain K from 10 to 30 GHz was 0.644 at slow_cold and 0.372 at
  fast_cold (1.231 and 1.181 with k = 0).
- Cause: the gate current enters the die on lead 2 and the source current
  leaves it on lead 3, so the mutual inductance subtracts from the
  degeneration in the input resistance, and from the damping of the source
  resonance near 13 GHz.
- Fix: every pair of bonds on a side of the package coupled in the
  fixture, and src moved away from rfin: first to lead 4 with lead 3
  grounded between (0.093 nH), then to lead 16, on the side next to rfin's,
  where the two bonds cross at right angles and do not couple (next two
  entries). These figures come from decks of the earlier netlists edited
  by hand, which are not part of the project.

Pads divide the input resistance
--------------------------------

- Symptom: with the kit's pad diodes on rfin and rfout, bond pads on the
  other pins and src on lead 4, the worst S11 in the band was -7.56 dB
  (low gain, slow_hot), and the input resistance seen from the source was
  only 22 to 27 ohm at every corner.
- Cause: behind the pad the core shows about 35 - j90 ohm at tt. The pad's
  280 fF (200 fF of metal and 80 fF of diodes at 3.3 V) across that
  reactance divides the resistance by about 1.6, and the coupling takes
  about 9% of the degeneration. Cex and the gate coil alone reached
  -8.07 dB at best, because a smaller Cex lowers Ct only a little against
  Cgs and the Miller capacitance.
- Fix: a 6.8 nH gate coil (Coilcraft 0402CS-6N8), Cex at 0.06 pF and more
  source coil. With src on lead 4, 0.6 nH of board coil beside the src bond
  brought the worst band S11 to -9.57 dB (low gain, fast_cold), and three
  sweeps of the gate, source and load coils met both -10 dB aims only with
  a noise figure of 2.84 dB or more at slow_hot. With src on lead 16 and no
  coupling left, 0.45 nH of board coil gives -10.38 dB in high gain and
  -10.61 dB in low gain at the worst corner, with 2.69 dB of noise figure.

Stability near 12.5 GHz with the coupled package
------------------------------------------------

- Symptom: with the pads and the coupled bonds, high-gain K fell to 0.886 at
  12.5 GHz at fast_cold and 0.986 at slow_cold, where abs(S12) rose to
  0.21, as large as abs(S21).
- Cause: the rfin-src mutual inductance (without its K line, K stayed
  above 1.05 to 30 GHz) and the src pad's 32 fF, which together undo the
  damping of the source resonance.
- Fix: a second damper bar (about 50 ohm from src to vss), for 0.05 dB of
  noise figure at slow_hot, and src moved to lead 16, which takes the
  coupling away. K is now at least 1.07 from 10 to 30 GHz at every corner.
  A larger snubber also held K, for 0.2 dB of noise figure. A 0.5 pF MIM
  in series with the damper, meant to keep it off the band, made a new
  resonance with the source coil and took K to -0.88 near 10.7 GHz, and a
  0.03 pF snubber took it to 0.31. Both were dropped. These figures come
  from tuning decks of the extracted netlists that are not part of the
  project.

Transients stopped by the pad diodes
------------------------------------

- Symptom: with the kit's pad diodes in the fixture, the compression bench
  stopped at every corner with a time step too small, first at -28 dBm in
  high gain (at pad_drain), and once that was mended between -7 and -1 dBm
  in one mode or the other (at vddio's source). At tt a high-gain sweep ran
  15 minutes before stopping. The turn-on bench then stopped at fast_cold
  0.36 ns after en rose in low gain, also at vddio's source.
- Cause: ngspice's level-3 diode starts the sidewall charge above fcs times
  php of forward bias from the bottom junction's F1, not the sidewall's
  own, so the pw2nd diode's charge jumps by about 2 fC as soon as rfout
  swings 0.15 V below vssio. Without the sidewall capacitance, or with fcs
  at 0.9, the sweep ran on. Above about -7 dBm the rfout diode clamps the
  output near -0.6 V, and the runs stopped there too. The turn-on case ran
  with the pd2nw diode split the same way or removed, and stopped with the
  kit's device.
- Fix: both pad diodes are the kit's models in two devices each, one with
  every current and the bottom charge, one with only the sidewall charge
  and its own F1. The pad_diode bench holds each pair within 0.03% of the
  kit's current and 1e-14 of its capacitance at every corner. The
  compression sweep stops at -10 dBm, 1.5 dB or more past the low-gain
  1 dB point, and a sweep that never compresses by 1 dB still fails. In a
  plain 1 V swing through 50 ohm the pd2nw pair still stops as it turns
  forward, as the kit's device does. Only a zero series resistance let it
  run, and that moved its forward current at 0.9 V by a factor of about
  400, so it is not used. No bench drives that diode forward.

Every bond 50% longer
---------------------

- Symptom: ``make package-long`` gives high-gain K of 0.75 near 10 GHz at
  fast_cold, where the design before the pads held 1.89.
- Cause: no single element. Without the output bonds' coupling K rose to
  0.88, and without rfout's pad diodes to 0.96. With src still on lead 4,
  a third damper bar took it to 0.02. A 0.098 pF snubber held it at 1.03, but left the noise figure
  at 2.78 dB and the high-gain band S11 at -9.98 dB on the nominal package.
- Fix: none in the design. The nominal package meets every row and aim,
  and the bond lengths that hold K above 1 are stated with the package
  (``make package-long`` and the bond-length record in the records).

Power-down current ringing with trap
------------------------------------

- Symptom: with the pads in place, the powerdown bench read 127 to 257 nA
  at the corners with the reference off, against about 1 nA before. The
  current in the window carried a ripple of about 190 nA at 0.25 GHz, half
  the rate of the bench's 2 ns step, around a mean of about 1 nA.
- Cause: trap's point-to-point ringing on a stiff node of the pads'
  network after en falls. Half the step rang as well, while gear read a
  flat 0.3 to 0.7 nA at tt and slow_cold. Which node rings has not been
  traced.
- Fix: the powerdown bench, which reads a DC leakage with no tone,
  integrates with gear. Its rows read at most 1.9 nA at the corners and
  147 nA at ff, 1.98 V, 85 C, the levels of the design before the pads.

Probed inner nets missing from the extracted netlist
----------------------------------------------------

- Symptom: the compression bench, once it saved the terminals of every
  MOS, stopped on the extracted core with "vector
  xlna.xcore.xcascode.da is not available".
- Cause: the extraction is flat. It names an inner net of a block by the
  schematic's path with an underscore (xmode_gainb), which the schematic
  run does not know, and the two main units' drains, being symmetric, kept
  Magic's own names.
- Fix: the probed nets (da, db, nsw, gainb, gainbuf, tap_high, tap_low)
  are ports of their blocks, so they are nets of ``bairo_core`` in both
  netlists, and each carries a text label in the drawn core.

Logic at the full supply under a blocker
----------------------------------------

- Symptom: at fast_cold the compression bench read a peak of 1.981 V at
  -40 dBm, over the 1.98 V row, on the steering units' gate-drain voltage
  and on the g3 driver, and 2.006 V at -16 dBm in low gain on the gain
  buffer's second pfet.
- Cause: with rail-to-rail logic the off device of every inverter, the
  divider switch and the steering units (gate at vss, drain at vdd) sit at
  the full supply. The coupled bonds move the core's vdd and vss by up to
  4 mV at -25 dBm, which adds to it.
- Fix: the gain buffer and the g3 driver run between two taps of the
  cascode-gate divider (about 0.92 and 0.10 of vdd), and the enable
  inverter pulls enb down to the lower tap, so no device of the core sits
  at more than the supply less 0.16 V. In high gain g3 rests on the lower
  tap, which keeps the steering units off because x is at least 0.40 V.

Main units over their rating at fast_cold
-----------------------------------------

- Symptom: on the extracted core at fast_cold the main units'
  drain-source voltage peaked at 1.998 V at -25 dBm in high gain, over the
  1.98 V row. At tt it was 1.74 V and at -16 dBm 2.45 V.
- Cause: the load tank swings the drain about 1 V above vdd at the high-gain
  1 dB point, where the gain and the supply are highest, and node x sat at
  0.67 V.
- Fix: the cascode gates at 0.83 vdd instead of 0.80, which raises x by
  0.05 V. The schematic peak fell to 1.950 V, at the cost of 0.3 dB more
  compression at -25 dBm in high gain at slow_hot (the high-gain 1 dB point
  has no row).

Stack current through three vias
--------------------------------

- Symptom: the current-density check put M1's source bus at 5.7 times the
  kit's via 2 and via 3 limit (2.73 mA a cut), the end of its metal 2 at
  1.78 times the metal limit, and each divider terminal's single via 1 at
  1.36 times.
- Cause: the source bus left M1 through three via 2 and three via 3 at its
  end, and the divider units had one via 1 a terminal.
- Fix: metal 3 and 4 over the whole source bus with 165 via 2 and 165
  via 3, and two via 1 at each divider terminal. The worst ratio is now
  0.68 (``make em``), for 3 fF more on src and 0.007 dB of noise figure.

vcas slow to settle with the logic on the taps
----------------------------------------------

- Symptom: with the mode logic on the divider's taps, vcas was still
  5.32 mV from its final value 500 ns after a falling gain edge at
  slow_cold on the extracted core, over the 5 mV row. It had been 1.06 mV.
- Cause: the g3 driver's pfet charges g3 from vcas, and its gate now only
  falls to the lower tap, 0.16 V at the slow corners, which cut its drive.
  The charge it takes from vcas then flowed for longer.
- Fix: the pfet is 12 um instead of 8 um. vcas settles within 1.80 mV at
  slow_cold.

Cex slip shorting x to src
--------------------------

- Symptom: after the source bus's via rows, the planted Cex-to-x slip's
  run stopped with "gain never falls 1 dB below -161 dB" in the model bench
  at every corner, so the fault was not judged.
- Cause: the slip's layout strap ran up over M1 in metal 4, which now
  covers the whole source bus, so the faulted layout joined x to src.
- Fix: the strap climbs to metal 5 below the bus and comes down to the x
  plate above it. The slip is the same node name in the schematic, and
  LVS matches on the faulted layout again.

Bond-length margin lost with g3 on the lower tap
------------------------------------------------

- Symptom: ``make bond-length`` on the signed-off design gives high-gain K
  from 10 to 30 GHz of 0.91 near 11.6 GHz at fast_cold with every bond 30%
  longer, where the design before the logic moved onto the divider's taps
  held 1.06. At nominal bonds K is unchanged (1.075).
- Cause: in high gain g3 now rests on the lower tap, about 0.2 V, rather
  than on vss. On the schematic at fast_cold with 30% longer bonds, the
  least K goes from 1.04 with g3 at vss to 0.93, 0.83, 0.74 and 0.65 with
  g3 held at 0.05, 0.10, 0.15 and 0.2 V by an ideal source. A capacitor
  from the lower tap to vss changes nothing, and the cascode gates at
  0.83 vdd alone raise K (1.02 against 0.86 at 0.80 vdd). The 600 um of
  steering units are off at either level, and their gate capacitance to x,
  which moves with the gate level, is the suspected path; it has not been
  traced further.
- Fix: none in this design. g3 at vss would leave the steering units'
  gate-drain voltage at the supply plus the bounce, over the 1.98 V row at
  fast_cold. The bonds are now stated to hold within 20% of their nominal
  lengths, where K stays at 1.07 or more, with en and gain driven through
  1 kohm and iref from a current source, and no board capacitance on those
  pins. With 2 pF at iref, or en and gain tied to vdd, K falls below 1 at
  fast_cold with bonds 20% longer, so the datasheet states that condition.
  A small capacitor on x, in place of the accumulation charge, is the
  candidate for the next change.
