Records of the package and pads
===============================

These runs are outside CI and were made on the design of the package
retune: every pair of bonds on a side of the package coupled, the kit's
minimal-ESD pad diodes on rfin and rfout, bond pads on the other pins, src
on lead 16, a 6.8 nH gate coil, 0.45 nH of board source coil, Cex at
0.06 pF and two damper bars. They predate the cascode gates at 0.83 vdd,
the mode logic on the divider's taps and the source bus's via rows; the
crossings, wideband and convergence records were rerun after those, in
``doc/records_signoff.rst``, and the others were not.
Each section names the make target that made it. Every figure is from the
extracted core and match in the package fixture.

Wideband stability
------------------

``make wideband`` sweeps the sparam bench from 0.1 to 30 GHz at the four
corners and the five crossings. Every row holds everywhere. The least K is
1.071 in high gain and 1.073 in low gain (ss, res and cap low, 1.98 V,
-40 C), in both cases at 30 GHz, the top of the sweep, so what K does
above 30 GHz is not known. abs(delta) is at most 0.976 (fast_cold).

Crossings
---------

``make crossings`` runs the sparam, noise, supply and function benches at
the five crossings of ``records/crossings.toml``, with vddio following vdd
as at the corners (3.0 V with 1.62 V, 3.3 V with 1.8 V, 3.6 V with 1.98 V).
Every row and every aim holds at every crossing. The worst figures:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - crossing
   * - high-gain S21 (dB)
     - 19.84
     - ff, res and cap high, 1.62 V, 85 C
   * - high-gain noise figure (dB)
     - 2.54
     - ff, res and cap high, 1.62 V, 85 C
   * - gain step (dB)
     - 11.46 to 12.35
     - ff, res and cap high, 1.62 V, 85 C (least)
   * - largest S11 over the band, high / low gain (dB)
     - -11.23 / -10.62
     - ss, res and cap low, 1.98 V, -40 C
   * - least K from 0.1 to 10 GHz, high / low gain
     - 4.75 / 17.9
     - ss, res and cap low, 1.98 V, -40 C / tt, res low, cap high
   * - function bench, high gain (dB)
     - 19.81
     - ff, res and cap high, 1.62 V, 85 C
   * - supply power (mW)
     - 11.96 to 15.35
     - range over the crossings

Longer bonds
------------

``make package-long`` lengthens every bond by 50%, the src bond included.
High-gain K falls to 0.763 near 10 GHz at fast_cold (1.08 at tt, 1.73 at
slow_hot), and from 10 to 30 GHz to 0.789, so the stability rows fail
there. Low gain holds (K at least 1.06). S21 and S11 hold: high-gain S21 at
least 18.92 dB and band S11 at most -11.27 dB (high gain) and -10.62 dB
(low gain). The high-gain noise figure at slow_hot rises to 2.90 dB, over
the 2.8 dB aim.

``make bond-length`` finds the limit, with every bond 10 to 40% longer:

.. list-table::
   :header-rows: 1

   * - bonds
     - least K, 0.1 to 10 GHz, high / low gain
     - least K, 10 to 30 GHz, high / low gain
     - S11 at 1575.42 MHz, high / low gain (dB)
   * - 10% longer
     - 3.00 / 9.08
     - 1.07 / 1.07
     - -10.93 / -10.93
   * - 20% longer
     - 1.94 / 5.71
     - 1.07 / 1.07
     - -11.18 / -11.14
   * - 30% longer
     - 1.27 / 3.91
     - 1.06 / 1.06
     - -11.39 / -11.11
   * - 40% longer
     - 0.93 / 2.88
     - 0.91 / 1.06
     - -11.55 / -11.04

The worst corner is fast_cold in every line. Bonds up to 1.3 mm (30% over
the nominal 1.0 mm, down-bonds up to 0.65 mm) keep every stability row, and
the datasheet states that limit. The design failures notes list what was
tried for the 50% case.

Noise minimum
-------------

``make noise-minimum`` reruns sparam and noise at tt and slow_hot as drawn,
with the neighbouring stock gate coils (6.2 and 7.5 nH, the same part
series) and with Cex at 0.16 and 0.04 pF. The noise minimum lies at 1275 to
1295 MHz as drawn, 0.34 to 0.51 dB below the carrier's figure.

.. list-table::
   :header-rows: 1

   * - variant
     - noise figure at slow_hot, carrier / worst in band (dB)
     - noise minimum at slow_hot (dB, MHz)
     - worst band S11 at slow_hot, high / low gain (dB)
   * - as drawn
     - 2.69 / 2.82
     - 2.18 at 1275
     - -10.38 / -10.61
   * - gate coil 6.2 nH
     - 2.61 / 2.72
     - 2.25 at 1295
     - -10.57 / -9.80
   * - gate coil 7.5 nH
     - 2.83 / 2.99
     - 2.12 at 1235
     - -9.28 / -10.18
   * - Cex 0.16 pF
     - 3.00 / 3.16
     - 2.25 at 1215
     - -9.45 / -10.31
   * - Cex 0.04 pF
     - 2.63 / 2.75
     - 2.17 at 1275
     - -10.57 / -10.50

The 6.2 nH coil buys 0.08 dB of noise figure at slow_hot but takes the
low-gain band S11 to -9.80 dB at both corners, and a Cex of 0.04 pF buys
0.06 dB. Neither moves the minimum into the band, so the design keeps the
6.8 nH coil, which meets both S11 aims, and 0.06 pF.

Board vias
----------

``make board-via`` puts 0.2 nH of via under the paddle, under the rfgnd
lead, and under both. Every row of the specification and of the project
holds in all three at every corner. The via under the paddle moves the
high-gain band S11 to -9.63 dB at slow_hot, past the -10 dB aim, and the
low-gain band S11 to -10.37 dB.

.. list-table::
   :header-rows: 1

   * - vias
     - least high-gain S21 (dB)
     - least K, 0.1 to 10 GHz, high / low gain
     - least K, 10 to 30 GHz, high / low gain
     - worst band S11, high / low gain (dB)
   * - 0.2 nH under the paddle
     - 20.00
     - 3.40 / 4.14
     - 1.056 / 1.054
     - -9.63 / -10.37
   * - 0.2 nH under rfgnd
     - 19.73
     - 3.18 / 11.6
     - 1.071 / 1.072
     - -10.38 / -10.61
   * - both
     - 20.00
     - 2.95 / 3.25
     - 1.054 / 1.052
     - -9.63 / -10.37

Transient convergence
---------------------

``make convergence`` reruns the compression, function and supply benches
with gear and with half the step, at tt and slow_cold, beside the sparam
bench. It ran with the pw2nd pad diode in two parts and the kit's own
pd2nw diode, before that diode was split too. The split changes neither its
current nor its capacitance (the pad_diode bench), only how ngspice
integrates its sidewall charge above its knee, which no bench reaches.

Every figure in dB moves by at most 0.044 dB between trap, gear and half
the step (the high-gain function gain at slow_cold), and the function
bench's gain and step lie within 0.071 dB of .ac. The compression sweep to
-10 dBm gives a low-gain P1dB of -12.48 to -12.43 dBm at tt and -11.85 to
-11.83 dBm at slow_cold. The table's one line marked not converged is
vcas_settle in high gain at tt: 2.6 uV with trap and 2.5 uV with gear, a
move of 0.1 uV against the row's 5 mV, which the table's dB measure reads
as 0.34 dB.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - trap
     - gear
     - half step
     - from .ac (dB)
   * - tt
     - low-gain input P1dB (dBm)
     - -12.460
     - -12.434
     - -12.482
     -
   * - tt
     - high-gain input P1dB (dBm)
     - -25.811
     - -25.826
     - -25.810
     -
   * - tt
     - function, high gain (dB)
     - 21.324
     - 21.305
     - 21.321
     - 0.036
   * - tt
     - function, gain step (dB)
     - 12.090
     - 12.088
     - 12.079
     - 0.025
   * - tt
     - supply power (mW)
     - 13.686
     - 13.686
     - 13.686
     -
   * - slow_cold
     - low-gain input P1dB (dBm)
     - -11.834
     - -11.836
     - -11.849
     -
   * - slow_cold
     - high-gain input P1dB (dBm)
     - -25.440
     - -25.433
     - -25.459
     -
   * - slow_cold
     - function, high gain (dB)
     - 21.434
     - 21.390
     - 21.446
     - 0.071
   * - slow_cold
     - function, gain step (dB)
     - 12.311
     - 12.301
     - 12.313
     - 0.033
   * - slow_cold
     - supply power (mW)
     - 11.431
     - 11.431
     - 11.431
     -

Turn-on and power-down convergence
----------------------------------

``make turnon-convergence`` reruns the turnon and powerdown benches with
trap and gear, and at the bench's step and half of it, at tt and
slow_cold. It ran before the pd2nw pad diode was split into two parts, and
before the powerdown bench was set to integrate with gear.

The turn-on figure converges. The gain 2 us after en rises lies within
0.011 dB of its settled value in every run (the worst is low gain at
slow_cold: 0.0111, 0.0109 and 0.0112 dB with trap, gear and half the step),
and the settled gain is reached 250 to 430 ns after en in each. The settled
gains themselves read 0.2 to 0.3 dB lower with gear, which damps a tone at
32 points a period, and agree within 0.05 dB between trap and half the
step.

The power-down currents did not converge with trap. After en falls, trap
rings at half the step rate on the pads' network, so the largest current
in the window read 57 to 360 nA with trap and with half the step, and the
mean up to 13 nA, where gear reads a flat 0.3 to 0.7 nA. The powerdown
bench therefore integrates with gear, and its rows in the sign-off run are
gear's. Which node rings has not been traced.

``make turnon-convergence`` was rerun on the final tree, with both pad
diodes in two parts and the powerdown bench on gear. The gain 2 us after
en rises stays within 0.0113 dB of its settled value with trap, gear and
half the step at tt and slow_cold. The powerdown bench now ignores
tran_gear, so its trap and gear runs are both gear; its currents agree
within 0.003 nA between the step and half of it.
