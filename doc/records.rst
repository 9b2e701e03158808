Records
=======

These runs are outside CI. Each section names the make target that made
it; every figure is from the extracted core in the package fixture unless
the section says otherwise.

Transient convergence
---------------------

``make convergence`` reruns the compression, function and supply benches
with gear and with half the step (the benches step at 64 points a period
with the trapezoidal rule), at tt and slow_cold, beside the sparam bench.
Every transient figure moves by at most 0.10 dB, and the function bench
lies within 0.15 dB of .ac.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - trap
     - gear
     - trap, half step
     - largest move (dB)
     - from .ac (dB)
     - converged
   * - tt
     - compression.lg_ip1db_dbm
     - -12.5409
     - -12.4831
     - -12.5473
     - 0.058
     -
     - yes
   * - tt
     - compression.hg_ip1db_dbm
     - -27.4688
     - -27.4289
     - -27.4721
     - 0.040
     -
     - yes
   * - tt
     - compression.lg_source_peak_ratio
     - 0.7328
     - 0.7301
     - 0.7373
     - 0.053
     -
     - yes
   * - tt
     - function.hg_gain_db
     - 20.0803
     - 20.0223
     - 20.0888
     - 0.058
     - 0.098
     - yes
   * - tt
     - function.hg_gain_db
     - 20.0803
     - 20.0223
     - 20.0888
     - 0.058
     - 0.098
     - yes
   * - tt
     - function.lg_step_db
     - 12.8675
     - 12.8627
     - 12.8676
     - 0.005
     - 0.033
     - yes
   * - tt
     - function.lg_step_db
     - 12.8675
     - 12.8627
     - 12.8676
     - 0.005
     - 0.033
     - yes
   * - tt
     - function.stack_ma
     - 7.2050
     - 7.2050
     - 7.2051
     - 0.000
     -
     - yes
   * - tt
     - supply.hg_power_mw
     - 13.9469
     - 13.9469
     - 13.9469
     - 0.000
     -
     - yes
   * - slow_cold
     - compression.lg_ip1db_dbm
     - -10.9619
     - -10.8933
     - -10.9695
     - 0.069
     -
     - yes
   * - slow_cold
     - compression.hg_ip1db_dbm
     - -25.8342
     - -25.7342
     - -25.8545
     - 0.100
     -
     - yes
   * - slow_cold
     - compression.lg_source_peak_ratio
     - 0.8002
     - 0.7971
     - 0.8061
     - 0.064
     -
     - yes
   * - slow_cold
     - function.hg_gain_db
     - 19.1395
     - 19.0417
     - 19.1594
     - 0.098
     - 0.142
     - yes
   * - slow_cold
     - function.hg_gain_db
     - 19.1395
     - 19.0418
     - 19.1594
     - 0.098
     - 0.142
     - yes
   * - slow_cold
     - function.lg_step_db
     - 12.9722
     - 12.9571
     - 12.9752
     - 0.015
     - 0.048
     - yes
   * - slow_cold
     - function.lg_step_db
     - 12.9722
     - 12.9571
     - 12.9753
     - 0.015
     - 0.048
     - yes
   * - slow_cold
     - function.stack_ma
     - 6.7236
     - 6.7236
     - 6.7238
     - 0.000
     -
     - yes
   * - slow_cold
     - supply.hg_power_mw
     - 11.6700
     - 11.6700
     - 11.6700
     - 0.000
     -
     - yes


Crossings
---------

``make crossings`` runs sparam, noise, supply and function at the
crossings of ``records/crossings.toml``: ss at 1.98 V and -40 C with res and
cap low, ff at 1.62 V and 85 C with res and cap high, tt with res high and
cap low and with res low and cap high, and ss at 1.98 V and -40 C with res
high and cap low (the worst case for stability of the design review).

.. list-table::
   :header-rows: 1

   * - figure
     - ss, passives low, cold
     - ff, passives high, hot
     - tt, res high, cap low
     - tt, res low, cap high
     - ss, res high, cap low, cold
   * - high-gain S21 (dB)
     - 21.41
     - 17.31
     - 20.19
     - 18.93
     - 21.25
   * - gain step (dB)
     - 13.10
     - 11.91
     - 12.73
     - 12.74
     - 13.19
   * - high-gain S11 (dB)
     - -13.6
     - -11.1
     - -12.4
     - -12.1
     - -13.8
   * - low-gain S11 (dB)
     - -13.0
     - -11.8
     - -12.4
     - -12.6
     - -13.3
   * - least K, high gain
     - 4.58
     - 5.95
     - 4.99
     - 5.78
     - 4.81
   * - least K, low gain
     - 4.71
     - 8.60
     - 6.82
     - 6.10
     - 5.95
   * - high-gain NF (dB)
     - 1.54
     - 2.99
     - 2.12
     - 2.38
     - 1.53
   * - supply power (mW)
     - 15.67
     - 12.16
     - 13.88
     - 14.04
     - 15.47
   * - function bench, high gain (dB)
     - 21.42
     - 17.26
     - 20.17
     - 18.88
     - 21.25
   * - function bench, gain step (dB)
     - 13.11
     - 11.88
     - 12.71
     - 12.72
     - 13.19

Every row of the specification that these benches carry holds at every
crossing. abs(delta) stays below 0.95.

Package and gate coil
---------------------

``make package-long`` lengthens every bond by 50%, the src bond included.
``make coil-srf-low`` puts the gate coil's self-resonance 20% below its
typical value.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - long bonds: high-gain S21 (dB)
     - 19.03
     - 17.79
     - 15.95
     - 20.49
   * - long bonds: least K, high / low gain
     - 3.13 / 2.44
     - 3.45 / 2.34
     - 3.45 / 2.60
     - 2.85 / 2.22
   * - long bonds: S11, high / low gain (dB)
     - -17.1 / -16.0
     - -17.2 / -17.7
     - -14.3 / -16.3
     - -15.7 / -13.4
   * - long bonds: high-gain NF (dB)
     - 2.42
     - 1.94
     - 3.35
     - 1.61
   * - low self-resonance: least K, high / low gain
     - 5.42 / 6.39
     - 5.57 / 6.40
     - 5.71 / 6.99
     - 4.93 / 5.44
   * - low self-resonance: S11, high / low gain (dB)
     - -12.7 / -13.4
     - -12.5 / -14.2
     - -10.0 / -11.5
     - -15.7 / -14.8

Wideband stability
------------------

``make wideband`` sweeps the sparam bench to 30 GHz at the four corners
and the five crossings. K stays above 1 to 30 GHz everywhere except in high
gain at ss, res high, cap low, 1.98 V, -40 C, where it is 0.93 at 18.6 GHz
and below 1 from 15.8 to 27.8 GHz (see the design failures notes). Up to
10 GHz it is at least 4.8 there.

Noise breakdown
---------------

``make noise-breakdown`` runs the noise bench on the schematic (no well
junctions) at slow_hot, where the noise figure is worst: 2.72 dB, with the
source resistor making 58.7% of the output noise, M1 28.0%, the main
cascode units with their drain stoppers 6.4%, the coils 3.7%, the bias feed
0.8%, the steering units 0.1% and the rest 2.4%.

Budgets on the schematic
------------------------

``make budgets`` reads device probes of the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - M1 Vds - Vdsat, high gain (mV)
     - 353
     - 218
     - 168
     - 541
   * - main units Vds - Vdsat, least (mV)
     - 660
     - 681
     - 558
     - 782
   * - M1 peak signal current at -16 dBm over bias
     - 0.68
     - 0.74
     - 0.63
     - 0.76
   * - w Cgs3 abs(Zg3) in low gain
     - 0.008
     - 0.022
     - 0.016
     - 0.032

The M1 swing misses the architecture's budget of 0.6, as the design
review's R6 row explains; the low-gain P1dB row is met.

Well junctions
--------------

``make layout-report`` gives the drawn wells and Magic's overlap
capacitance, and ``make junction`` the kit's junction at the high-gain
reverse bias at tt.

.. list-table::
   :header-rows: 1

   * - well
     - area (um2)
     - perimeter (um)
     - Magic overlap (fF)
     - kit junction at 0 V (fF)
     - reverse bias (V)
     - kit junction at bias (fF)
   * - M1, on src
     - 374.8
     - 81.5
     - 45.0
     - 172.6
     - 1.79
     - 110.7
   * - split, on x
     - 985.3
     - 237.0
     - 118.2
     - 462.1
     - 1.29
     - 320.4

``make junction-effect`` reruns sparam and noise at tt with the difference
added: high-gain S21 falls from 20.12 to 19.89 dB, the noise figure rises
from 2.24 to 2.31 dB, and the least K moves from 5.37 to 5.67 in high gain
and from 6.51 to 4.10 in low gain.

Mismatch
--------

Ten fixed-seed samples at tt (``signoff sim signoff/bairo.toml sparam
supply --corner tt --samples 10``) gave the same figures as the mismatch
rows of ``signoff run``: gain step 12.82 to 12.92 dB, high-gain S21 20.05
to 20.16 dB, supply power 13.39 to 14.54 mW.

Two-tone and blocker records on the model
-----------------------------------------

``make records`` runs the model bench of ``signoff/bairo.toml`` at every
corner (``signoff sim signoff/bairo.toml model --samples 0 -j 4 --out
build/records/model``), and ``python/bairo/records.py`` then works on each
corner's ``model_parameters.json``. The model is fitted to the extracted
core at each corner: the core's port Y-parameters in each mode, M1's
transfer and the cascode knee from DC sweeps, and the board and match as
the benches hold them. Its harmonic balance carries only M1's transfer and
the cascode's knee (the DC share and the drain's conductance and
capacitance at RF against drain bias), so it leaves out the reverse terms
of the core, the nonlinearity of every other capacitance and any movement
of the bias nodes, and it holds the transfer's end values beyond the DC
sweep (see the docstrings of ``python/bairo/model.py``).

The two-tone record drives two equal tones 1 MHz apart about 1575.42 MHz
and takes IIP3 as Pin + (P1 - P3)/2 from the lower product, 2 f1 - f2. The
IM3 output power is also found 5 dB lower, and the slope between the two
levels must lie within 3 +- 0.1. In high gain the level is -45 dBm a tone,
because at -40 dBm the IM3 slope there is already near 3.2.

The blocker record holds a -60 dBm wanted tone at 1575.42 MHz and raises a
CW blocker from -40 dBm in 1 dB steps, then in 0.1 dB steps across the last
one, until the wanted gain has fallen 1 dB. The table gives the blocker's
available power at that point, interpolated linearly in dB. A sweep that
reaches +10 dBm first says so, and a level at which the harmonic balance
does not settle ends the sweep and is written in the table.

.. include:: records_model.rst

.. figure:: figures/records_desense.png

   Desense of the wanted gain on the model at tt, from ``make records``
   (run folder ``build/records/model``).

Transistor check
~~~~~~~~~~~~~~~~

``make records-transistor`` checks one point of each record on the
transistors, at tt in low gain, with ``records/transistor_checks.toml``.
Both benches drive the extracted core with the schematic match in the
package fixture, with the source and load of the compression bench, and fit
sinusoids at the known frequencies by least squares (``fit_tones`` in
``python/bairo/spectrum.py``, checked on a cubic amplifier in
``tests/test_records.py``).

- ``benches/desense.sp`` holds a -40 dBm wanted tone at 1575.42 MHz and
  steps a 1.85 GHz blocker from -40 dBm, then from -14 to -7 dBm in 1 dB
  steps of 160 ns. The fit takes the last 100 ns of each step, ending 1 ns
  short of the next, and carries the blocker's harmonics and every product
  up to second order in the wanted tone.
- ``benches/two_tone.sp`` drives 1574.92 and 1575.92 MHz at -30 and then
  -25 dBm a tone. Each level is fitted over one whole 1 us period of the
  beat, with every product up to fifth order.

The target runs both benches four times: trapezoidal at 64 points a period
of the highest tone, gear, half the step, and reltol 1e-6 in place of
ngspice's default of 1e-3. The last variant is there because the figures
rest on lines 30 to 60 dB below the largest tone. At lower levels (-35 dBm
a tone, and a -50 dBm wanted tone) hand runs, not kept in the tree, moved
with reltol, so the levels were raised to those above. The model's
figures beside them are taken at the same levels, from the model bench run
by the same target at tt.

.. include:: records_transistor.rst

On the transistors the wanted gain falls 1 dB at a blocker of -10.65 dBm,
0.9 dB below the model's -9.74 dBm, and the IIP3 is -0.90 dBm at -30 dBm a
tone, 0.4 dB below the model's -0.53 dBm. The IM3 slope agrees (3.11 and
3.10), so the model's records read about 0.4 to 0.9 dB optimistic in low
gain at tt. The desense at -7 dBm, 3.6 dB into the blocker's compression,
moved by 0.17 dB with gear and does not count.

The transistor runs of this table were made from benches, netlists and
layout identical to this tree's. The model's column was made afterwards by
the target's own model bench and final step, after the model's last change
(the drain held at its pad voltage), without repeating the transistor runs.

Antennas
--------

``signoff`` does not check antennas, so ``make antenna`` runs Magic's own
check (``antennacheck``, with the rules of the kit's Magic technology file)
on the drawn cells, and CI runs it after the sign-off. It first runs the same
script on a made-up cell, ``tests/cases/antenna/antenna_case.py``: a
0.5 um x 0.15 um nfet whose gate contact carries 2.5 um x 200 um of local
interconnect and reaches no diffusion. The check must report it, or the
target fails without looking at the drawn cells.

- The made-up cell gives one violation on the local interconnect plane,
  an effective ratio of 2882 against a limit of 400.
- The same cell drawn without the poly contact gives none, because poly
  under local interconnect is not connected to it. A gate that only runs
  into the local interconnect, as in the first case tried here, is therefore
  no test of the check.
- Drawing the cell without its n implant still gives the violation.
- bairo_core and bairo_match: no violation.

Loss elements
-------------

``make loss-elements`` (``records/loss_elements.sh``) runs sparam and noise
at every corner once as drawn and once for each variant of the loss
elements that were added for stability. Each variant is an edit of a copy
of the netlists, and nothing in the tree is drawn without the element.
Every variant runs on the schematic core and match, with the nominal
package and with every bond 50% longer (``--at bond_scale=1.5``, as ``make
package-long``). The variants that can be drawn also run on the extracted
core and match. The match's layout follows its netlist, and a core variant
is drawn from a patch of ``layout/bairo_core.py`` in ``records/loss`` or an
edit of its sizes, applied to the copy. The variants are:

- C2's return resistor removed (C2 straight to rfgnd), and C2's return with
  3, 12 and 16 bars in place of 8 (34, 8.3 and 6.3 ohm in place of
  12.5 ohm). A bar is 0.51 um long and its heads make about 60% of its
  100 ohm, so a shorter bar saves little, and a smaller value takes more
  bars side by side.
- The 2.1 kohm rfout shunt removed.
- The rfin snubber removed, its resistor at 210 ohm in place of 100 ohm,
  and its capacitor at 0.04 pF in place of 0.08 pF.
- The src damper removed.
- The drain stoppers removed, with the main units' drains on the drain
  net.
- The snubber and the stoppers removed together.

The tables below were made on the tree as it now stands, after the retune
and the snubber's new resistor described in the next sections. The
decisions were first taken on a run of the same kind before the retune,
with 3 bars in C2's return, and they hold after it. The moves are against
the first row of the same corner in the same table. The least K lies at the
top of the sweep (10.01 GHz) wherever it is not the minimum between 1.5 and
1.9 GHz, and abs(delta) is largest at the bottom of the sweep (94.5 MHz) in
most rows.

.. include:: records_loss.rst

We hold the loss elements to this margin: K at least 1.2 and abs(delta)
below 0.97 at every corner in both modes, on the extracted core and match,
with the nominal package and with every bond 50% longer. The bond lengths
are our own estimates, since no package maker's table was found, and the
src resonance near 10 GHz moves down fast with the src bond, so the long
bonds are the case that the damping has to cover.

- C2's return keeps 8 bars, 12.5 ohm, cut from 3 bars. Without any
  resistor, C2 and the rfgnd bonds resonate at 5.3 to 6.1 GHz, where
  abs(delta) reaches 0.966 on the schematic, and K falls to 0.68 with long
  bonds. With long bonds on the extracted core the least high-gain K is
  1.37 with 8 bars, 1.06 with 12 and 0.90 with 16 (fast_cold). After the
  retune the return costs little: 3 bars in place of 8 lose 0.10 to
  0.29 dB of high-gain S21, and 16 bars would gain at most 0.09 dB.
- The rfout shunt is kept. It costs 0.06 to 0.15 dB of S21 on the
  schematic, and without it abs(delta) at 94.5 MHz rises from 0.94 to
  0.99.
- The rfin snubber is kept. Without it the least high-gain K with long
  bonds on the extracted core is -0.92 (slow_cold). Its resistor is now
  100 ohm, and its capacitor stays at 0.08 pF because 0.04 pF gives K
  -0.04 there (see the aims below).
- The src damper is kept. It costs 0.03 to 0.04 dB of S21 and of noise
  figure on the schematic, and there is no drawn variant without it, so
  its removal is not shown on the extracted core.
- The drain stoppers are kept. They cost up to 0.6 dB of high-gain S21
  (slow_hot) on the extracted core, but without them the least high-gain K
  with long bonds is 0.18 (slow_cold). Without both the snubber and the
  stoppers it is -1.23.

On the schematic, every removal but that of C2's resistor still holds K
above 2 with long bonds. Only the extraction shows the need for the
snubber and the stoppers, so a decision on these elements must be made on
the extracted core.

Match retune on the rfgnd return
--------------------------------

With C2's return cut to 8 bars, the load coil and the match were retuned
once on the extracted core and match, judged at every corner. The aim was
the high-gain S21 at 1575.42 MHz of the worst corner, which is slow_hot
throughout, while the band rows, S11 and the gain step held at every
corner. The search covered ld from 12.3 to 15.3 nH, C1 sides from 15 to
18 um and C2 sides from 16 to 29.8 um. The result is frozen at:

- ld 14.6 nH on the board (15.6 nH with the drain bond), from 15.3 nH;
- C1 15.5 um square (0.48 pF), from 16.5 um (0.54 pF);
- C2 18 um square (0.65 pF), from 29.8 um (1.78 pF).

The smaller C2 lowers the resistance that the drain sees, and the wider
tank loses less where the cap corners detune it. This raises the slow
corners by 2.2 to 2.4 dB and costs 0.6 dB at fast_cold. The output match
is traded for it: S22 at 1575.42 MHz is now -6 to -10 dB. The drawn match
is 2770 um2, against 3714 um2 with the larger C2 (``signoff run
signoff/bairo_match.toml --only drc,lvs``).

``make match-tune`` gave the figures after the retune (``signoff sim
signoff/bairo.toml sparam noise --samples 0 -j 2 --out build/final`` on the
extracted core and match, then ``python3 -m bairo.loss summary``). The
figures before come from the same run with ld 15.3 nH, C1 16.5 um and C2
29.8 um. Each cell gives the value before and after.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high-gain S21 (dB)
     - 20.08 / 20.72
     - 18.83 / 20.99
     - 16.83 / 19.23
     - 21.70 / 21.08
   * - least high-gain S21 over the band (dB)
     - 19.44 / 20.62
     - 17.88 / 20.77
     - 15.87 / 18.94
     - 21.54 / 20.80
   * - high-gain S22 (dB)
     - -24.8 / -9.0
     - -19.1 / -9.1
     - -17.2 / -9.9
     - -9.6 / -6.0
   * - largest S11 over the band, high gain (dB)
     - -12.2 / -11.6
     - -12.8 / -12.0
     - -10.4 / -9.7
     - -13.3 / -13.0
   * - largest S11 over the band, low gain (dB)
     - -12.4 / -12.5
     - -13.6 / -13.6
     - -11.3 / -11.3
     - -12.8 / -12.9
   * - gain step over the band (dB)
     - 12.53 to 12.70 / 12.26 to 12.34
     - 12.54 to 12.79 / 12.51 to 12.54
     - 11.67 to 11.89 / 11.77 to 11.79
     - 13.01 to 13.13 / 12.39 to 12.58
   * - high-gain NF (dB)
     - 2.24 / 2.24
     - 1.78 / 1.77
     - 3.13 / 3.11
     - 1.48 / 1.48
   * - largest high-gain NF over the band (dB)
     - 2.34 / 2.33
     - 1.87 / 1.85
     - 3.27 / 3.24
     - 1.54 / 1.54
   * - least K, high gain
     - 7.83 / 6.74
     - 6.32 / 6.83
     - 7.88 / 6.53
     - 6.50 / 6.69
   * - largest abs(delta)
     - 0.9406 / 0.9418
     - 0.9445 / 0.9462
     - 0.9476 / 0.9494
     - 0.9307 / 0.9315

Every row of sparam and noise is met at every corner after the retune.
With every bond 50% longer the least high-gain K is 1.52 (slow_cold, at
10 GHz), as the "snubber 210 ohm" rows of the loss-element tables show,
since the snubber then still had its 210 ohm.

Aims
----

``signoff/bairo.toml`` holds two aims of the project at every corner:
high-gain S21 of at least 18.5 dB and a high-gain noise figure of at most
2.8 dB, both at 1575.42 MHz on the extracted core and match. After the
retune the S21 aim is met with 0.8 dB to spare at slow_hot. The noise
figure at slow_hot was 3.11 dB, so three changes of the rfin snubber, the
loss element that costs the most noise figure in the band, were tried. Each is
a variant of ``make loss-elements``, and its figures are in the tables of
the loss-element section.

.. list-table::
   :header-rows: 1

   * - attempt
     - high-gain NF at slow_hot (dB)
     - least high-gain K, bonds 50% longer
     - outcome
   * - snubber resistor 100 ohm in place of 210 ohm
     - 3.04, from 3.11
     - 1.37 (fast_cold), from 1.52
     - kept
   * - snubber capacitor 0.04 pF in place of 0.08 pF, with 100 ohm
     - 2.89
     - -0.04 (slow_cold)
     - dropped
   * - snubber removed
     - 2.77
     - -0.92 (slow_cold)
     - dropped

The first attempt lowers the noise figure by 0.03 to 0.07 dB and raises
the high-gain S21 by 0.03 to 0.06 dB at every corner, and it holds every
row and the margin of the loss-element section. The second attempt shows
that most of the noise figure that the snubber costs comes from its
capacitance at the pad, and that capacitance is what holds K near 10 GHz
with long bonds. Only the third attempt meets the aim, and it loses that
margin.

With the first attempt in place, ``make match-tune`` gives these figures
on the extracted core and match, and ``make package-long`` gives the least
high-gain K with long bonds as 1.37 (fast_cold) and the least high-gain
S21 as 18.27 dB (slow_hot).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high-gain S21 (dB)
     - 20.77
     - 21.05
     - 19.30
     - 21.11
   * - least high-gain S21 over the band (dB)
     - 20.66
     - 20.83
     - 19.01
     - 20.83
   * - high-gain S22 (dB)
     - -9.0
     - -9.1
     - -10.0
     - -6.0
   * - largest S11 over the band, high / low gain (dB)
     - -11.4 / -12.2
     - -11.8 / -13.2
     - -9.5 / -11.0
     - -12.9 / -12.7
   * - gain step (dB)
     - 12.29
     - 12.52
     - 11.78
     - 12.45
   * - gain step over the band (dB)
     - 12.25 to 12.33
     - 12.50 to 12.54
     - 11.76 to 11.78
     - 12.39 to 12.58
   * - high-gain NF (dB)
     - 2.19
     - 1.72
     - 3.04
     - 1.45
   * - largest high-gain NF over the band (dB)
     - 2.28
     - 1.80
     - 3.17
     - 1.51
   * - least K, high / low gain
     - 6.68 / 45.92
     - 6.76 / 39.56
     - 6.44 / 45.21
     - 6.65 / 47.56
   * - largest abs(delta)
     - 0.9418
     - 0.9462
     - 0.9494
     - 0.9315

The noise-figure aim stays unmet at 3.04 dB (slow_hot). At slow_hot the
noise figure is least at 1235 MHz (2.50 dB), so the input network is tuned
below the band there. The gate coil, Cex and M1 set that tuning, and they
were not changed here.
