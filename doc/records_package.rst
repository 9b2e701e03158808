Records of the package and pads
===============================

These runs are outside CI and were made on the final design: every pair of
bonds on a side of the package coupled, the kit's minimal-ESD pad diodes on
rfin and rfout, bond pads on the other pins, src on lead 16, a 6.8 nH gate
coil, 0.45 nH of board source coil, Cex at 0.06 pF and two damper bars.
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
