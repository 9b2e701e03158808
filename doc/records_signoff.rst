Records of the signed-off design
================================

These runs are outside CI and were made on the design that the sign-off
passes: the package and pads of ``doc/records_package.rst``, the cascode
gates at 0.83 vdd, the gain buffer and the g3 driver on the divider's taps,
the pin pulls, and the via rows along M1's source bus. Each section names
the make target that made it. Every figure is from the extracted core and
match in the package fixture unless the section says otherwise.

Crossings and wideband stability
--------------------------------

``make crossings`` runs the sparam, noise, supply and function benches at
the five crossings of ``records/crossings.toml``, and ``make wideband`` the
sparam bench at the four corners and the crossings. Every row and every aim
holds at every crossing:

- high-gain S21 at least 19.88 dB and noise figure at most 2.51 dB
  (ff with slow passives, hot), band S21 at least 19.44 dB and band noise
  figure at most 2.63 dB there;
- band S11 at most -11.20 dB in high gain and -10.67 dB in low gain (ss
  with fast passives, cold);
- gain step 11.49 to 12.41 dB, and 11.39 to 12.58 dB over the band;
- vcas within 1.18 mV of its final value 500 ns after a gain edge, supply
  power at most 15.53 mW.

K stays at 1.0726 or more from 0.1 to 30 GHz in high gain and 1.0734 or
more in low gain at every corner and crossing, the least at ss with fast
passives, cold, near 30 GHz; abs(delta) stays at 0.9761 or less.

Transient convergence
---------------------

``make convergence`` reruns the compression, function and supply benches
with gear and with half the step at tt and slow_cold, beside the sparam
bench. Every figure in dB, every peak device voltage and the supply power
moves by at most 0.07 dB between trap, gear and half the step (the largest,
the low-gain P1dB at slow_cold: -12.13, -12.06 and -12.13 dBm), and the
function bench lies within 0.09 dB of .ac. The peak device voltages move by
at most 5.2 mV from the trapezoidal run (high gain at -25 dBm at slow_cold:
1.626, 1.621 and 1.628 V).

The table of ``make convergence`` marks three figures as not converged,
none of them a row's:

- The high-gain input limit moves by 0.10 dB at slow_cold (-20.16, -20.06
  and -20.20 dBm), and by as much at tt, which the table counts as a miss
  at slow_cold by rounding. It is the crossing of the peak with 1.95 V,
  which moves a few mV near a slope of about 60 mV/dB, so the datasheet
  quotes the input limits to 0.1 dB.
- vcas_settle after the rising gain edge reads 2 to 3 uV, and moves by
  0.1 uV, which the table reads as 0.27 and 0.36 dB. After the falling
  edge, the value the row judges (0.81 and 1.80 mV), it moves by at most
  0.4 uV.

Turn-on and power-down convergence
----------------------------------

``make turnon-convergence`` reruns the turnon and powerdown benches with
gear and with half the step at tt and slow_cold (the powerdown bench at
both temperatures of its rows).

- pd_on_error moves by at most 0.0005 dB (slow_cold, low gain: 0.0210,
  0.0212 and 0.0209 dB), and the turn-on times by at most 10 ns (280 to
  360 ns in high gain, 270 to 530 ns in low gain).
- The settled gains that the turnon bench compares against read 0.19 to
  0.31 dB lower with gear, which damps the tone at 64 points a period, and
  move by at most 0.04 dB between trap and half the step. The row is the
  difference of two readings of the same run, so the damping cancels.
- Every power-down current moves by at most 0.003 nA, the open-pin
  currents by at most 0.0002 nA, and the pull currents not at all
  (27.21 uA and 0.303 uA at slow_cold).

Longer bonds and board vias
---------------------------

``make bond-length``, ``make package-long`` and ``make board-via`` rerun
the sparam bench (and the noise bench for the long package) with every bond
longer and with board vias under the paddle and rfgnd.

.. list-table::
   :header-rows: 1

   * - case
     - least K, 0.1 to 10 GHz, high / low gain
     - least K, 10 to 30 GHz, high / low gain
     - S11 at 1575.42 MHz, high / low gain (dB)
   * - bonds 10% longer
     - 2.92 / 9.19
     - 1.07 / 1.07
     - -11.26 / -11.04
   * - bonds 20% longer
     - 1.76 / 5.77
     - 1.07 / 1.07
     - -11.52 / -11.20
   * - bonds 30% longer
     - 1.11 / 3.95
     - 0.91 / 1.06
     - -11.74 / -11.14
   * - bonds 40% longer
     - 0.76 / 2.90
     - 0.75 / 1.06
     - -11.90 / -11.07

The worst corner is fast_cold in every line. Bonds within 20% of nominal
keep every stability row with the benches' pin terminations, 10 points less
than before the mode logic moved onto the divider's taps (see the design
failures notes). The datasheet's package paragraph gives the terminations
that take this margin away. With every bond 50% longer
(``make package-long``) high-gain K falls to 0.60 at fast_cold, and the
noise figure at slow_hot reaches 2.85 dB, over the 2.8 dB aim; S21 is
19.03 dB there.

With 0.2 nH of board via under the paddle, under rfgnd or under both
(``make board-via``), every row of the specification holds at every corner,
and K from 10 to 30 GHz stays at 1.05 or more. The via under the paddle
moves the high-gain band S11 to -9.92 dB at slow_hot, past the project's
-10 dB aim (-9.63 dB before these changes); every other project row and aim
holds.

The cascode gates at 0.83 vdd
-----------------------------

The cascode-gate divider now taps 0.83 vdd (top units 2.86 um long) and
carries the mode logic's rails on two of its taps. The higher tap raises
node x by about 0.05 V and takes as much off the main units' drain-source
peak under a blocker (the input limits in the datasheet). ``make budgets``
on the schematic at the corners and crossings after the change:

.. list-table::
   :header-rows: 1

   * - corner
     - vcas/vdd
     - M1 Vds - Vdsat (mV)
     - main units' Vds - Vdsat (mV)
   * - tt
     - 0.8289
     - 403.6
     - 617.0
   * - slow cold
     - 0.8263
     - 259.5
     - 646.1
   * - slow hot
     - 0.8283
     - 211.6
     - 518.1
   * - fast cold
     - 0.8292
     - 597.5
     - 734.0
   * - ss, passives low, cold
     - 0.8282
     - 551.9
     - 762.6
   * - ff, passives high, hot
     - 0.8296
     - 260.9
     - 487.7
   * - tt, res high, cap low
     - 0.8300
     - 404.2
     - 572.7
   * - tt, res low, cap high
     - 0.8275
     - 402.2
     - 664.2
   * - ss, res high, cap low, cold
     - 0.8305
     - 554.3
     - 671.5

M1 gains 43 to 56 mV of headroom at the four corners (211.6 mV at slow_hot),
and the main units keep at least 487.7 mV at their operating point. The
table of the divider switch in ``doc/records.rst`` was taken at 0.80 vdd
and is kept as the record of that design.

Current density
---------------

``make em`` compares the DC current of every path that carries the stack
or supply current with the kit's DC limits, and CI runs it after the
antenna check. The limits are those of SkyWater's sky130_fd_sc_hd
technology LEF (DCCURRENTDENSITY AVERAGE, Iavg_max at Tj 90 C): 0.36 mA a
mcon, 0.29 mA a via 1, 0.48 mA a via 2 or via 3, 2.49 mA a via 4, 2.8 mA/um
on metal 1 and 2, 6.8 mA/um on metal 3 and 4 and 10.17 mA/um on metal 5.
The LEF gives no limit for local interconnect or licon, so those are not
checked.

- The currents come from ``benches/em.sp``, an operating point of the
  schematic core in both gain modes at tt, slow_cold, slow_hot and
  fast_cold, and each path takes its largest. The ports are ideal, so the
  stack carries 8.19 mA (fast_cold, low gain) rather than the 7.2 to 7.3 mA
  that the fixture's lossy coils leave.
- The layout script writes a list of sections beside the GDS: a box in
  which the cuts of a layer are counted, or a thin box across a wire whose
  metal width is measured. Nets are traced from metal 1 to metal 5 and
  named by the top cell's labels, so a labelled section counts only its own
  net. The counts and widths are read from the GDS.
- A via row shares its current evenly. Stacked metals share it by their
  width over their sheet resistance.
- A section that finds no cut or no crossing metal fails the check, as does
  a missing corner or figure.
- The check first runs on ``tests/cases/em/em_case.py``, 1 mA through a
  metal 2 wire 0.3 um wide and one via 2, and fails unless both are
  reported (3.3 mA/um against 2.8 and 1 mA against 0.48).

The worst ratio of each path on the drawn core, with the cascode gates at
0.83 vdd and the mode logic on the divider's taps:

.. list-table::
   :header-rows: 1

   * - path
     - worst section
     - current (mA)
     - ratio
   * - src
     - metal 1 of one inner source stripe, 0.23 um wide
     - 0.40
     - 0.61
   * - x
     - split's metal 2 bus beside the plate, 3 of 8 units in low gain
     - 3.11
     - 0.68
   * - drain
     - via 1 of a main unit's drain stripes
     - 4.03
     - 0.35
   * - steering
     - via 1 of a unit's drain stripes
     - 1.04
     - 0.09
   * - vdd
     - metal 5 strap at the pin
     - 6.66
     - 0.11
   * - divider
     - via 1 at a resistor terminal, two cuts
     - 0.41
     - 0.71
   * - bias
     - via 1 of the mirror's drain
     - 0.20
     - 0.17
   * - vss
     - metal 5 strap at the pin
     - 0.65
     - 0.02

The divider carries 0.41 mA rather than 0.39 mA since its top units were
shortened. The en pull-down (32 uA from an en driven high at 1.8 V) and
the gain pull-up (about 1 uA) are far under one via 1's limit and have no
section.

Before the change, the same sections on the old drawing gave 2.73 mA a cut
through the three via 2 and three via 3 at the end of M1's source bus
(ratio 5.7), 4.99 mA/um at the end of its metal 2 bus (1.78) and 0.39 mA
through the single via 1 at each divider terminal (1.36). Via 2 and via 3
rows now run along the whole source bus under metal 3 and 4 (165 of each),
and every divider terminal has two via 1.

The output match carries no DC, because C1 blocks the drain and its
resistors only join rfout, C2 and rfgnd, which all sit at ground. The
supply decoupling carries no DC either, apart from leakage, and the mode
driver only the two pin pulls, so neither has a section.

The via rows added 3.0 fF to src (90.5 to 93.5 fF in ``make layout-report``,
2.9 fF of it to the gate) and 0.6 fF to x (364.9 to 365.5 fF). At slow_hot
the high-gain noise figure went from 2.691 to 2.697 dB and S21 from 19.734
to 19.724 dB, before the cascode gates moved to 0.83 vdd. The later mode
logic on the divider's taps left src and x exactly as they were. LVS
matches after both changes (``signoff run signoff/bairo_core.toml``).
