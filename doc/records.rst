Records
=======

These runs are outside CI. Each section names the make target that made
it; every figure is from the extracted core in the package fixture unless
the section says otherwise. The sections below were made on the design
before the package's bonds were coupled and the kit's pads were added (src
on lead 3, a 5.1 nH gate coil, Cex at 0.16 pF and one damper bar). The
records rerun on the final design, with the pads, the coupled bonds and
src on lead 16, are in ``doc/records_package.rst``, and those of the
signed-off design, with the cascode gates at 0.83 vdd, the mode logic on
the divider's taps and the via rows of the source bus, in
``doc/records_signoff.rst``.

Transient convergence
---------------------

``make convergence`` reruns the compression, function and supply benches
with gear and with half the step (the benches step at 64 points a period
with the trapezoidal rule), at tt and slow_cold, beside the sparam bench.
Every transient figure moves by at most 0.05 dB, and the function bench
lies within 0.05 dB of .ac.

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
     - -12.3300
     - -12.3211
     - -12.3258
     - 0.009
     -
     - yes
   * - tt
     - compression.hg_ip1db_dbm
     - -25.4266
     - -25.4722
     - -25.4098
     - 0.046
     -
     - yes
   * - tt
     - compression.lg_source_peak_ratio
     - 0.8081
     - 0.8068
     - 0.8099
     - 0.019
     -
     - yes
   * - tt
     - function.hg_gain_db
     - 21.6320
     - 21.6342
     - 21.6263
     - 0.006
     - 0.011
     - yes
   * - tt
     - function.lg_step_db
     - 12.2527
     - 12.2558
     - 12.2514
     - 0.003
     - 0.012
     - yes
   * - tt
     - function.stack_ma
     - 7.1732
     - 7.1732
     - 7.1732
     - 0.000
     -
     - yes
   * - tt
     - function.vcas_settle_mv
     - 0.0926
     - 0.0929
     - 0.0925
     - 0.028
     -
     - yes
   * - tt
     - function.vcas_settle_mv
     - 0.0024
     - 0.0024
     - 0.0024
     - 0.000
     -
     - yes
   * - tt
     - supply.hg_power_mw
     - 13.9520
     - 13.9520
     - 13.9520
     - 0.000
     -
     - yes
   * - slow_cold
     - compression.lg_ip1db_dbm
     - -11.9087
     - -11.8808
     - -11.9091
     - 0.028
     -
     - yes
   * - slow_cold
     - compression.hg_ip1db_dbm
     - -25.5359
     - -25.5203
     - -25.5349
     - 0.016
     -
     - yes
   * - slow_cold
     - compression.lg_source_peak_ratio
     - 0.8926
     - 0.8910
     - 0.8973
     - 0.046
     -
     - yes
   * - slow_cold
     - function.hg_gain_db
     - 22.0009
     - 21.9697
     - 22.0037
     - 0.031
     - 0.049
     - yes
   * - slow_cold
     - function.hg_gain_db
     - 22.0008
     - 21.9697
     - 22.0037
     - 0.031
     - 0.049
     - yes
   * - slow_cold
     - function.lg_step_db
     - 12.4768
     - 12.4767
     - 12.4763
     - 0.001
     - 0.024
     - yes
   * - slow_cold
     - function.stack_ma
     - 6.6933
     - 6.6933
     - 6.6933
     - 0.000
     -
     - yes
   * - slow_cold
     - function.vcas_settle_mv
     - 1.0612
     - 1.0616
     - 1.0611
     - 0.003
     -
     - yes
   * - slow_cold
     - function.vcas_settle_mv
     - 0.0015
     - 0.0015
     - 0.0015
     - 0.000
     -
     - yes
   * - slow_cold
     - supply.hg_power_mw
     - 11.6678
     - 11.6678
     - 11.6678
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
     - 21.85
     - 20.43
     - 20.91
     - 21.61
     - 21.81
   * - gain step (dB)
     - 12.33
     - 11.70
     - 12.12
     - 12.26
     - 12.42
   * - high-gain S11 (dB)
     - -10.3
     - -11.1
     - -10.3
     - -11.4
     - -10.7
   * - low-gain S11 (dB)
     - -9.3
     - -10.0
     - -9.4
     - -10.1
     - -9.6
   * - least K, high gain
     - 5.18
     - 5.72
     - 5.17
     - 6.06
     - 5.24
   * - least K, low gain
     - 43.9
     - 65.7
     - 66.8
     - 46.5
     - 55.9
   * - high-gain NF (dB)
     - 1.30
     - 2.37
     - 1.78
     - 1.89
     - 1.28
   * - supply power (mW)
     - 15.67
     - 12.17
     - 13.89
     - 14.04
     - 15.48
   * - function bench, high gain (dB)
     - 21.87
     - 20.40
     - 20.92
     - 21.59
     - 21.83
   * - function bench, gain step (dB)
     - 12.33
     - 11.68
     - 12.12
     - 12.25
     - 12.42

Every row of the specification that these benches carry holds at every
crossing, the two aims of the project among them. abs(delta) stays below
0.95.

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
     - 20.70
     - 20.76
     - 19.25
     - 21.12
   * - long bonds: least K, high / low gain
     - 2.82 / 13.0
     - 2.23 / 12.4
     - 3.87 / 11.5
     - 1.89 / 19.3
   * - long bonds: S11, high / low gain (dB)
     - -13.2 / -10.4
     - -13.9 / -11.0
     - -13.5 / -11.4
     - -11.6 / -9.2
   * - long bonds: high-gain NF (dB)
     - 1.96
     - 1.49
     - 2.63
     - 1.36
   * - low self-resonance: least K, high / low gain
     - 5.64 / 53.8
     - 5.72 / 46.5
     - 5.44 / 55.1
     - 5.75 / 47.8
   * - low self-resonance: S11, high / low gain (dB)
     - -11.7 / -10.8
     - -12.4 / -11.7
     - -10.6 / -10.5
     - -12.0 / -10.6

Every row of the specification holds in both runs at every corner.

Wideband stability
------------------

``make wideband`` sweeps the sparam bench to 30 GHz at the four corners
and the five crossings. K stays above 1 to 30 GHz everywhere: at least
1.17 in high gain (ss, res and cap low, 1.98 V, -40 C) and at least 1.19
in low gain (the same crossing). The least K lies at the top of the sweep
(30 GHz) in every case, so what K does above 30 GHz is not known.

An earlier core, before the match had its own return, fell to 0.93 at
18.6 GHz in high gain at ss, res high, cap low, 1.98 V, -40 C. With the
rfgnd return and Cex at 0.16 pF that case fell to -0.27 near 14 GHz, which
the tight M1 well and the 100 ohm src damper mended (see the design
failures notes).

Noise breakdown
---------------

``make noise-breakdown`` runs the noise bench on the schematic (no well
junctions) at slow_hot, where the noise figure is worst: 2.24 dB, with the
source resistor making 64.7% of the output noise, M1 22.7%, the main
cascode units with their drain stoppers 6.0%, the coils 4.0%, the bias feed
0.9%, the steering units 0.1% and the rest 1.7%.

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
     - 217
     - 167
     - 541
   * - main units Vds - Vdsat, least (mV)
     - 665
     - 687
     - 563
     - 787
   * - M1 peak signal current at -16 dBm over bias
     - 0.74
     - 0.81
     - 0.70
     - 0.81
   * - w Cgs3 abs(Zg3) in low gain (at most 0.1)
     - 0.052
     - 0.044
     - 0.045
     - 0.061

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
     - 264.1
     - 70.8
     - 31.7
     - 126.6
     - 1.79
     - 81.6
   * - split, on x
     - 985.3
     - 237.0
     - 118.2
     - 462.1
     - 1.29
     - 320.4

``make junction-effect`` reruns sparam and noise at tt with the difference
added: high-gain S21 falls from 21.64 to 21.48 dB, the noise figure rises
from 1.83 to 1.89 dB, and the least K moves from 5.57 to 5.97 in high gain
and from 55.4 to 45.0 in low gain. The junction bench also gives M1's drain
junction, from x to src, as 137 fF at tt. It lies in the device model, so
every bench already simulates it.

Capacitance on src
------------------

The design review's R4 row budgets the capacitance on src at 0.15 pF. We
count it as the src capacitance of the extraction less Magic's overlap for
M1's well, from ``make layout-report``, plus the kit's junction of that well
at its high-gain reverse bias, from ``signoff sim records/junction.toml
junction`` at each corner (``make junction`` at tt). The extraction is
nominal at every corner. The layout before is that of commit 8e4c8c5, with
a tie ring around M1 and metal 4 over the whole of Cex's top plate. Its
junction figures come from the same bench with ``--at m1_area=374.8 --at
m1_perimeter=81.5``.

.. list-table::
   :header-rows: 1

   * - corner
     - layout
     - extraction less overlap (fF)
     - kit junction (fF)
     - total (fF)
   * - tt
     - before
     - 97.2
     - 110.7
     - 207.9
   * - tt
     - after
     - 62.0
     - 81.6
     - 143.6
   * - slow_cold
     - before
     - 97.2
     - 131.1
     - 228.3
   * - slow_cold
     - after
     - 62.0
     - 96.6
     - 158.6
   * - slow_hot
     - before
     - 97.2
     - 139.6
     - 236.8
   * - slow_hot
     - after
     - 62.0
     - 102.8
     - 164.8
   * - fast_cold
     - before
     - 97.2
     - 81.6
     - 178.8
   * - fast_cold
     - after
     - 62.0
     - 60.2
     - 122.2

Both layouts in these tables carry Cex at 0.40 pF and the 190 ohm src
damper. The present core has Cex at 0.16 pF and the damper at about
100 ohm, and ``make layout-report`` finds 91.3 fF on src, or 59.6 fF less
the overlap, so the totals are 141.2, 156.2, 162.4 and 119.8 fF at tt,
slow_cold, slow_hot and fast_cold.

The budget is met at tt and fast_cold and missed at the slow corners,
where the well has only 1.61 V of reverse bias and the kit's junction is
larger. Most of the extracted part now lies between M1's own stripes and
fingers (x 31.9 fF and most of the gate's 26.6 fF), which grows with M1's
width rather than with the wiring.

The stability and match rows on each layout come from ``signoff sim
signoff/bairo.toml sparam --samples 0 -j 2`` (0.1 to 10 GHz), and the
least K to 30 GHz from the same bench at the four corners of ``make
wideband``.

.. list-table::
   :header-rows: 1

   * - corner
     - layout
     - high-gain S21 (dB)
     - high-gain S11 (dB)
     - low-gain S11 (dB)
     - least K, high, low
     - largest abs(delta), high, low
     - least K to 30 GHz, high, low
   * - tt
     - before
     - 19.02
     - -12.66
     - -12.70
     - 8.63, 47.2
     - 0.938138, 0.938065
     - 1.239, 1.263
   * - tt
     - after
     - 19.11
     - -12.65
     - -12.44
     - 8.50, 49.9
     - 0.938146, 0.938080
     - 1.248, 1.273
   * - slow_cold
     - before
     - 17.75
     - -13.03
     - -13.81
     - 9.15, 39.6
     - 0.941041, 0.940921
     - 1.005, 1.285
   * - slow_cold
     - after
     - 17.83
     - -13.04
     - -13.55
     - 9.04, 42.3
     - 0.941057, 0.940945
     - 1.226, 1.295
   * - slow_hot
     - before
     - 15.82
     - -10.56
     - -11.41
     - 8.62, 45.6
     - 0.944118, 0.943977
     - 1.311, 1.325
   * - slow_hot
     - after
     - 15.91
     - -10.61
     - -11.28
     - 8.51, 48.8
     - 0.944127, 0.943995
     - 1.318, 1.334
   * - fast_cold
     - before
     - 21.11
     - -14.03
     - -13.28
     - 8.27, 46.5
     - 0.929042, 0.928970
     - 1.107, 1.208
   * - fast_cold
     - after
     - 21.19
     - -13.87
     - -12.88
     - 8.15, 48.2
     - 0.929047, 0.928983
     - 1.192, 1.220

The present core's figures are those of the sign-off run, and its least
K to 30 GHz is in the wideband record. Below 10 GHz the two layouts differ
by less than 0.1 dB in S21 and
0.4 dB in S11. The wideband margin grows most where it was thinnest, at
slow_cold and fast_cold in high gain. The noise bench (``signoff sim
signoff/bairo.toml noise --samples 0 -j 2``) gives 0.02 to 0.05 dB less
high-gain noise figure at 1575.42 MHz on the new layout, 3.10 dB against
3.15 dB at slow_hot.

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

Cost of the power-down devices
------------------------------

``make switch-cost`` runs ``records/switch_cost.sh``, which copies the tree
twice and runs the sparam and noise benches at tt on the schematic core in
each copy. One copy is the tree as it stands. In the other the divider
switch is shorted, the two top divider units are back at l = 4.0 um, and
the mirror pull-down, the g3 hold and the enable inverter are taken out.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - with
     - without
     - cost (dB)
   * - high-gain S21 (dB)
     - 20.9851
     - 20.9849
     - -0.0002
   * - high-gain noise figure (dB)
     - 1.6819
     - 1.6819
     - 0.0000

The budget is 0.05 dB of each, and both are met. The gain step is
12.134 dB with the devices and 12.134 dB without. The schematic carries no
wiring, so the capacitance of the enb route over M1 in the drawn core is
not part of this record.

Divider switch and the cascode headroom
---------------------------------------

The divider switch's on-resistance is in series with the top leg of the
cascode-gate divider, and the two top units are 0.19 um shorter to give it
back at tt. ``make budgets`` now also prints vcas/vdd, and runs at the
corners and at the crossings of ``records/crossings.toml`` on the
schematic. ``make powerdown-crossings`` prints the same ratio and M1's Vds
(node x less src) on the extracted core with en high, from the operating
point of the powerdown bench.

.. list-table::
   :header-rows: 1

   * - corner
     - vcas/vdd, schematic
     - M1 Vds - Vdsat, schematic (mV)
     - vcas/vdd, extracted
     - M1 Vds, extracted (mV)
   * - tt
     - 0.8000
     - 352.8
     - 0.8000
     - 501
   * - slow_cold
     - 0.7991
     - 216.7
     - 0.7991
     - 333
   * - slow_hot
     - 0.7995
     - 167.0
     - 0.7995
     - 347
   * - fast_cold
     - 0.8003
     - 541.4
     - 0.8003
     - 654
   * - ss, passives low, cold
     - 0.7997
     - 496.2
     - 0.7997
     - 614
   * - ff, passives high, hot
     - 0.8004
     - 215.4
     - 0.8004
     - 389
   * - tt, res high, cap low
     - 0.8007
     - 352.9
     - 0.8007
     - 502
   * - tt, res low, cap high
     - 0.7990
     - 352.2
     - 0.7990
     - 501
   * - ss, res high, cap low, cold
     - 0.8012
     - 497.3
     - 0.8012
     - 615

M1 keeps at least 167.0 mV over its Vdsat, at slow_hot, against the
architecture's budget of 100 mV. The budgets bench of ``make budgets``,
run at tt and slow_hot in the copy that ``make switch-cost`` makes without
the power-down devices, gave 352.7 mV and 167.6 mV, so the switch costs M1
0.7 mV of headroom at slow_hot. With the switch in, vcas stays within 0.2% of 0.8 vdd
everywhere.

Power-down and turn-on
----------------------

Every power-down row on the extracted core and match, from the powerdown
and turnon benches of the sign-off run (``make signoff``). The powerdown bench
lets en fall at 100 ns and reads the current into the IP's own vdd pin,
through the vdd bonds and the load coil. The reference and its 1 Mohm
hang from the bench supply outside that pin. Currents are the larger of
the two gain states, and the last column is ff, 1.98 V, -40 C run at 85 C.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_cold at 85 C
   * - pd_off, reference off (nA)
     - 1.36
     - 1.21
     - 1.96
     - 0.56
     - 147.7
   * - pd_ref_on, reference left on (nA)
     - 1.17
     - 0.63
     - 1.93
     - 0.46
     - 147.7
   * - v(iref), reference left on (mV)
     - 15.4
     - 15.1
     - 21.7
     - 8.4
     - 17.2
   * - pd_turnoff, 2 us after en falls (nA)
     - 0.93
     - 0.49
     - 1.90
     - 0.39
     - 147.7
   * - g3 with en low, largest (mV)
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * - S21 with en low, high / low gain (dB)
     - -39.1 / -39.1
     - -39.3 / -39.3
     - -37.3 / -37.3
     - -40.1 / -40.1
     - -38.6 / -38.6
   * - S11 with en low (dB)
     - -1.13
     - -1.22
     - -1.21
     - -1.09
     - -1.07
   * - pd_on_error, high / low gain (dB)
     - 0.0000 / 0.0004
     - 0.0000 / 0.0109
     - 0.0000 / 0.0029
     - 0.0000 / 0.0000
     -

The limits are 1000 nA for the standing currents, 10000 nA for turn-off
and 0.5 dB for the gain 2 us after en rises, and every row is met. At the
five crossings (``make powerdown-crossings``) the reference-off current is
at most 72.3 nA, at ff, 1.62 V, 85 C with res and cap high. Run at 85 C,
the other four crossings stay at or below 13.1 nA.

Turn-on convergence
-------------------

The turnon bench steps at 32 points a period with the trapezoidal rule.
Its row, pd_on_error, is the difference between two gains taken at the
same step, the gain 2 us after en rises and the gain of the same bench
held on. ``make turnon-convergence`` runs the turnon and powerdown benches
at tt and slow_cold on the extracted core and match with trap, with gear
(``--at tran_gear=1``) and with half the step (``--at tran_half=1``).

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - trap
     - gear
     - trap, half step
   * - pd_on_error, high gain (dB)
     - tt
     - 0.00004
     - 0.00003
     - 0.00004
   * - pd_on_error, low gain (dB)
     - tt
     - 0.00042
     - 0.00039
     - 0.00036
   * - pd_on_error, high gain (dB)
     - slow_cold
     - 0.00003
     - 0.00003
     - 0.00003
   * - pd_on_error, low gain (dB)
     - slow_cold
     - 0.01087
     - 0.01096
     - 0.01084
   * - time to within 0.5 dB, high / low gain (ns)
     - tt
     - 300 / 260
     - 300 / 260
     - 300 / 260
   * - time to within 0.5 dB, high / low gain (ns)
     - slow_cold
     - 360 / 430
     - 360 / 430
     - 360 / 430
   * - settled high gain (dB)
     - tt
     - 21.654
     - 21.563
     - 21.632
   * - settled high gain (dB)
     - slow_cold
     - 21.988
     - 21.774
     - 22.001

pd_on_error moves by less than 0.0002 dB and the turn-on times not at
all, so both count. The absolute gains do not: gear at 32 points a period
damps the tone by up to 0.21 dB, and half the step moves them by up to
0.02 dB. The function bench, at 64 points a period, gave 21.632 dB of high
gain at tt in the sign-off run, the value of the half step here. For this
reason the datasheet's turn-on plot shows only the gain's distance from
its settled value.

The powerdown bench's currents are a few nA at these corners and 10 to
13 nA at 85 C. Between the three runs they move by up to 0.7 nA, the
solver's own resolution at that level, against the limits of 1000 and
10000 nA. The fast corner at 85 C, where they are largest, was not rerun
this way.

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

The tables below were made on the tree as it now stands: after the retune
and the snubber's new resistor described in the next sections, and after
Cex went to 0.16 pF and the src damper to about 100 ohm. The decisions
were first taken on runs of the same kind with Cex at 0.40 pF, before the
retune with 3 bars in C2's return, and they hold on these tables. The moves
are against the first row of the same corner in the same table. The least
K lies at the top of the sweep (10.01 GHz) wherever it is not the minimum
between 1.5 and 1.9 GHz, and abs(delta) is largest at the bottom of the
sweep (94.5 MHz) in most rows.

.. include:: records_loss.rst

We hold the loss elements to this margin: K at least 1.2 and abs(delta)
below 0.97 at every corner in both modes, on the extracted core and match,
with the nominal package and with every bond 50% longer. The bond lengths
are our own estimates, since no package maker's table was found, and the
src resonance near 10 GHz moves down fast with the src bond, so the long
bonds are the case that the damping has to cover.

- C2's return keeps 8 bars, 12.5 ohm, cut from 3 bars. Without any
  resistor, C2 and the rfgnd bonds resonate at 5.4 to 6.4 GHz, where
  abs(delta) reaches 0.967 on the schematic, and K falls to 0.39 with long
  bonds. With long bonds on the extracted core the least high-gain K is
  1.89 with 8 bars, 1.39 with 12 and 1.14 with 16 (fast_cold). 3 bars in
  place of 8 lose 0.10 to 0.29 dB of high-gain S21. 12 bars would also
  hold the margin for 0.02 to 0.07 dB more, but the match was retuned with
  8 and then frozen.
- The rfout shunt is kept. It costs 0.06 to 0.15 dB of S21 on the
  schematic, and without it abs(delta) at 94.5 MHz rises from 0.95 to
  0.99.
- The rfin snubber is kept. Without it the least high-gain K with long
  bonds on the extracted core is -0.28 (slow_cold). Its resistor is now
  100 ohm, and its capacitor stays at 0.08 pF because 0.04 pF gives K
  0.58 there (see the aims below). It costs 0.07 to 0.21 dB of noise
  figure.
- The src damper is kept. It costs 0.05 to 0.07 dB of noise figure on the
  schematic. It has no drawn variant, so its removal is not shown on the
  extracted core, but it is what holds K above 1 from 10 to 30 GHz
  (``make wideband``, and the design failures notes).
- The drain stoppers are kept. They cost up to 0.62 dB of high-gain S21
  (slow_hot) on the extracted core, but without them the least high-gain K
  with long bonds is 0.55 (slow_cold). Without both the snubber and the
  stoppers it is -0.82.

On the schematic, every removal but that of C2's resistor still holds K
above 1.8 with long bonds. Only the extraction shows the need for the
snubber and the stoppers, so a decision on these elements must be made on
the extracted core.

Match retune on the rfgnd return
--------------------------------

With C2's return cut to 8 bars, the load coil and the match were retuned
once on the extracted core and match, judged at every corner. The core
then still had Cex at 0.40 pF, the 190 ohm src damper and M1's wider
p-well, so the figures of this section and of the aims' first attempts
are those of that core. The aim was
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

With the match retuned, the noise-figure aim was still unmet at 3.04 dB
(slow_hot), where the noise figure was least at 1235 MHz (2.50 dB). A
fourth attempt took the input network itself: Cex from 0.40 to 0.16 pF,
with M1's p-well drawn tight round its diffusion and the src damper at
about 100 ohm to hold the stability that the smaller Cex cost above
10 GHz (see the noise-minimum section below and the design failures
notes). The load coil and the match stayed frozen. In the sign-off run
both aims are met at every corner: high-gain S21 at least 20.32 dB and
noise figure at most 2.48 dB, both at slow_hot. With every bond 50%
longer (``make package-long``) they are 19.25 dB and 2.63 dB.

Noise minimum
-------------

The noise bench prints the frequency of the least high-gain noise figure
from 995 to 2195 MHz. On the extracted core it lies at 1355 to 1415 MHz,
below the band, and the figure at 1575.42 MHz sits 0.06 to 0.18 dB above
it. ``make noise-minimum`` (``records/noise_minimum.sh``) reruns sparam and
noise at tt and slow_hot on the extracted core and match with the gate
coil 0.5 nH shorter or longer, and with Cex at its former 0.40 pF and at
0.04 pF, each drawn. Each cell gives the figure and its move from the
circuit as drawn.

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - hg_nf_db
     - band_hg_nf_db
     - hg_nf_min_db
     - hg_nf_min_mhz
     - hg_s11_db
     - band_hg_s11_db
     - band_lg_s11_db
     - hg_s21_db
   * - as drawn
     - tt
     - 1.83 (+0.00)
     - 1.87 (+0.00)
     - 1.73 (+0.00)
     - 1395.42 (+0.00)
     - -10.90 (+0.00)
     - -10.52 (+0.00)
     - -9.47 (+0.00)
     - 21.64 (+0.00)
   * - as drawn
     - slow_hot
     - 2.48 (+0.00)
     - 2.55 (+0.00)
     - 2.31 (+0.00)
     - 1355.42 (+0.00)
     - -10.17 (+0.00)
     - -9.90 (+0.00)
     - -9.39 (+0.00)
     - 20.32 (+0.00)
   * - lg 4n6
     - tt
     - 1.84 (+0.02)
     - 1.88 (+0.01)
     - 1.78 (+0.06)
     - 1415.42 (+20.00)
     - -9.78 (+1.12)
     - -9.41 (+1.11)
     - -8.32 (+1.14)
     - 21.55 (-0.09)
   * - lg 4n6
     - slow_hot
     - 2.50 (+0.02)
     - 2.55 (-0.00)
     - 2.38 (+0.08)
     - 1395.42 (+40.00)
     - -9.39 (+0.78)
     - -9.09 (+0.81)
     - -8.35 (+1.04)
     - 20.26 (-0.06)
   * - lg 5n6
     - tt
     - 1.83 (+0.00)
     - 1.89 (+0.02)
     - 1.68 (-0.05)
     - 1355.42 (-40.00)
     - -11.85 (-0.95)
     - -11.53 (-1.01)
     - -10.73 (-1.26)
     - 21.68 (+0.05)
   * - lg 5n6
     - slow_hot
     - 2.50 (+0.01)
     - 2.58 (+0.03)
     - 2.24 (-0.07)
     - 1335.42 (-20.00)
     - -10.63 (-0.47)
     - -10.46 (-0.56)
     - -10.44 (-1.05)
     - 20.33 (+0.01)
   * - cex 0p40
     - tt
     - 2.18 (+0.35)
     - 2.27 (+0.39)
     - 1.87 (+0.15)
     - 1275.42 (-120.00)
     - -11.11 (-0.21)
     - -10.96 (-0.44)
     - -11.36 (-1.89)
     - 20.83 (-0.81)
   * - cex 0p40
     - slow_hot
     - 3.02 (+0.54)
     - 3.14 (+0.59)
     - 2.51 (+0.20)
     - 1235.42 (-120.00)
     - -9.44 (+0.73)
     - -9.40 (+0.50)
     - -10.49 (-1.10)
     - 19.35 (-0.97)
   * - cex 0p04
     - tt
     - 2.01 (+0.19)
     - 2.04 (+0.17)
     - 1.93 (+0.21)
     - 1675.42 (+280.00)
     - 3.99 (+14.89)
     - 3.99 (+14.51)
     - 3.79 (+13.25)
     - 25.58 (+3.94)
   * - cex 0p04
     - slow_hot
     - 2.53 (+0.05)
     - 2.55 (-0.00)
     - 2.52 (+0.21)
     - 1635.42 (+280.00)
     - 2.60 (+12.77)
     - 2.77 (+12.67)
     - 0.95 (+10.34)
     - 24.33 (+4.02)

- The gate coil moves the minimum by 20 to 40 MHz and the figure at the
  carrier by 0.02 dB at most, while S11 moves by about 1 dB either way.
- Cex sets where the minimum lies, because it sets the effective fT of M1.
  Going from 0.40 to 0.16 pF moved the minimum up by 120 MHz and took
  0.54 dB off the noise figure at slow_hot. A tenth of that, 0.04 pF, puts
  the minimum above the band, but the input resistance then turns
  negative at the carrier and abs(S11) exceeds 1.
- The minimum therefore stays below the band. Between the two, the noise
  figure at the carrier has less than 0.2 dB left to gain, and S11 and the
  stability margin would pay for it.
