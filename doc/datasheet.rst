Datasheet
=========

Bairo is a 1575.42 MHz GPS L1 low-noise amplifier for SKY130. It is a
cascode common-source stage with inductive source degeneration and a
current-steering gain step. The gain pin selects high gain for weak
satellites or low gain, about 12 dB lower, for a strong nearby blocker.
The input device, its bias and its match do not change with the mode, so
the input stays matched across the step.

The drawn core (``bairo_core``) holds the input device, the bias mirror,
the cascode divider, the cascode split, the mode driver and the supply
decoupling. The tapped-capacitor output match ``bairo_match`` is drawn
apart from the core, and the three coils are board parts.

Block diagram
-------------

::

                        +------------------------------- bairo_core ---------------------------------+
   50 ohm   gate coil   |                                                                            |
   source ----LLLL---- rfin --+-- DC block --+-- gate  M1 -- x --+-- M2, 2 units ----------------- drain --+-- load coil -- vdd
            6.8 nH      |     |              |          |        |                                   |    |   14.6 nH
                        |  snubber       bairo_bias     |        +-- M3, 6 units -- vdd              |    |
                        |                 (mirror)      |                |                           |    +-- bairo_match -- rfout (50 ohm)
                        |                    |          +-- Cex to gate  g3 <-- bairo_mode <---------|--- gain        |
                        |                   iref        +-- damper           enable buffer <---------|--- en          +-- rfgnd, 2 bonds to board ground
                        |                               |   vcas <-- bairo_vcas, open with en low    |
                        |   bairo_decap, vdd to vss     |                                            |
                        +------------------------------ src -----------------------------------------+
                                                        |
                                  src bond and 0.45 nH board coil, 1.45 nH, to board ground

In high gain g3 sits at the divider's lower tap, about 0.1 vdd, M3 is off
and the whole signal current of M1 reaches the load. In low gain g3 is
driven to vcas, the eight identical cascode units share the current by
count and three quarters of the signal current is dumped into vdd. A 12 pF
capacitor holds g3 at RF ground in low gain.

The cascode gates sit at 0.83 vdd. The gain buffer and the g3 driver run
between two taps of that divider, about 0.92 and 0.10 of vdd, and the
enable inverter pulls enb down to the lower tap, so that no device of the
core sits at the full supply (see Input limits).

The 0.101 mm2 core (442 x 229 um) is drawn by ``layout/bairo_core.py``:

.. image:: ../layout/bairo_core.png
   :alt: layout of the drawn core

Pins and package
----------------

The die sits on the exposed paddle of a 16-terminal QFN, 3 x 3 x 0.85 mm
with 0.5 mm pitch (JEDEC MO-220). The paddle is soldered to board ground.
Every row below is measured through the package and the pads, with each
bond wire, the coupling of every pair of bonds on a side of the package,
and each pad modelled in the board fixture.

.. list-table::
   :header-rows: 1

   * - pin
     - lead
     - bonds
     - direction
     - function
     - pad and protection
   * - rfin
     - 2
     - 1
     - input
     - RF input after the off-chip gate coil, DC-blocked on chip
     - analog pad with minimal ESD, 200 fF of pad metal
   * - src
     - 16
     - 1
     - inout
     - source of the input device, to the source coil
     - bond pad, none
   * - iref
     - 5
     - 1
     - input
     - 200 uA reference current into the pin
     - bond pad, none
   * - gain
     - 6
     - 1
     - input
     - 1 selects high gain, 0 low gain (vdd-level CMOS); open reads high
       gain while en is high, once the pull-up has charged the pin
       (microseconds after en rises)
     - bond pad, none; weak pull-up to the divider's upper tap while en is
       high
   * - en
     - 7
     - 1
     - input
     - 1 turns the amplifier on, 0 powers it down (vdd-level CMOS); open
       powers it down
     - bond pad, none; 56 kohm pull-down
   * - rfgnd
     - 9
     - 2, side by side
     - ground
     - return of the output match, to a board via (0.1 nH)
     - bond pad, none
   * - rfout
     - 10
     - 1
     - output
     - 50 ohm output of the tapped-capacitor match, DC-blocked
     - analog pad with minimal ESD
   * - drain
     - 12
     - 1
     - inout
     - cascode drain, to the load coil from vdd
     - bond pad, none
   * - vdd
     - 13, 14
     - 2, one to each lead
     - supply
     - 1.62 to 1.98 V
     - bond pad, none
   * - vss
     - paddle
     - 8 down-bonds
     - ground
     - returns of the cascode-gate bypass, mode capacitor, bias and decoupling
     -

Leads 1, 3, 4, 8, 11 and 15 are not connected and go to board ground. src
sits on lead 16, on the side next to rfin's, so their bonds cross at right
angles and share no mutual inductance.

Only rfin and rfout are protected, by the two diodes of the kit's analog
pad with minimal ESD (``sky130_ef_io__analog_minesd_pad``): a pw2nd_11v0
diode from vssio and a pd2nw_11v0 diode to vddio, 50 um2 each, about 80 fF
together at 3.3 V. src, drain and rfgnd have no protection of their own,
nor have iref, gain, en and vdd. src and rfgnd are ground returns, and the
drain swings about 1 V above vdd, so a diode from it to vddio would conduct
whenever vddio is below vdd. The chip that places Bairo must protect these
pins itself. Every pad but rfin is a 60 x 60 um metal-5 bond pad of about
32 fF to the substrate.

The bonds are 1.0 mm of 25 um gold to the leads and 0.5 mm down to the
paddle. With en and gain driven through 1 kohm and iref fed from a current
source, and no board capacitance at those three leads, the bonds may be up
to 20% longer than these lengths. With every bond 30% longer, high-gain K
falls below 1 near 11.6 GHz at fast_cold.

Other terminations take the margin away. With 2 pF at the iref lead, or
with en and gain tied to vdd, high-gain K above 10 GHz falls below 1 near
11 GHz at fast_cold with every bond 20% longer, and with a 200 ohm driver
and 2 pF at each of the three pins it falls below 1 with every bond 10%
longer. The amplifier is then potentially unstable there against a source
or load far from 50 ohm. With nominal bonds these terminations keep K above
1 to 30 GHz at the four corners. These cases were run with the sparam
bench's pin terminations edited by hand, and no make target keeps them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - reference current into iref
     - 200 uA, from an ideal current source with 1 Mohm across it and no
       board capacitance in every bench in the package fixture
   * - gain pin
     - vdd-level CMOS, 1 for high gain, driven through 1 kohm from an ideal
       source with no board capacitance in every bench in the package
       fixture (1 pF in the powerdown bench)
   * - enable pin
     - vdd-level CMOS, 1 for on, driven through 1 kohm from an ideal source
       with no board capacitance in every bench in the package fixture
       (1 pF in the powerdown bench)
   * - source and load
     - 50 ohm
   * - pad supply vddio (rfin and rfout diodes), vssio on board ground
     - 3.0 to 3.6 V
   * - board parts
     - gate coil 6.8 nH (Coilcraft 0402CS-6N8), source coil 0.45 nH beside the 1 nH src bond, load coil 14.6 nH

The sign-off runs every row at these corners:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temperature (C)
     - resistors
     - capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - slow_hot
     - ss
     - 1.62
     - 85
     - high
     - high
   * - fast_cold
     - ff
     - 1.98
     - -40
     - low
     - low

The supply power and the transient high-gain row are held at tt alone. The
gain step and the supply power are also run over ten fixed-seed mismatch
samples at tt.

Measured rows
-------------

Each row comes from a plain ngspice testbench in ``benches/`` that places
the amplifier in the package fixture, and from the measurement code in
``python/bairo/post.py``. The sparam bench sweeps 0.1 to 10 GHz with port
sources and reads S21 and S11 at 1575.42 MHz and K and abs(delta) over the
sweep. It sweeps 10 to 30 GHz again on a 10 MHz grid for the wide
stability rows, because the coupled rfin and src bonds and the pads put the
source resonance near 12 to 13 GHz. The noise bench drives the input from a plain source behind a noisy
50 ohm resistor, since the port sources make no noise, and refers the
noise figure to a source at 290 K. The compression bench steps the
available input power in a transient and places P1dB 1 dB below the gain
of the first step. The supply bench averages the vdd current, reference
included, and the function bench toggles the gain pin under a -40 dBm tone.

The table is written by ``make datasheet`` from the run named in its first
line. The limits are the specification's, and the worst value and status
are the sign-off's own. Sample rows show the range of their samples in the
tt column.

.. include:: datasheet_rows.rst

Plots
-----

Every plot is made by ``make datasheet`` and names its run, bench and
corners in its footer. A dotted line marks 1575.42 MHz on the frequency
plots.

.. figure:: figures/sparameters.png
   :alt: S21, S11 and S22 in both modes

   S21, S11 and S22 in both modes from the sparam bench of the run, at tt
   and at the corner of least high-gain S21.

.. figure:: figures/noise_figure.png
   :alt: high-gain noise figure against frequency

   High-gain noise figure over the band of the noise bench of the run, at
   tt and at the corner of greatest noise figure.

In the noise bench of the same run, the minimum lies below the band:
1.66 dB near 1295 MHz at tt against 2.00 dB at 1575.42 MHz, and 2.18 dB
near 1275 MHz at slow_hot against 2.69 dB. Neither the neighbouring stock
gate coils nor a Cex from 0.04 to 0.16 pF moves it into the band without
losing a band S11 aim or noise figure at the carrier (``make
noise-minimum`` in the records of the package and pads).

.. figure:: figures/stability.png
   :alt: Rollett K and abs(delta) in both modes at every corner

   Rollett K and abs(delta) from 0.1 to 30 GHz in both modes at every
   corner, from both sweeps of the sparam bench of the run.

.. figure:: figures/compression.png
   :alt: transducer gain against available input power

   Transducer gain against available input power in both modes at every
   corner, from the compression bench of the run, with the input P1dB
   circled.

Input limits
------------

The kit rates its 1.8 V MOS for drain-source and gate-source voltages from
0 to 1.95 V (SkyWater SKY130 PDK documentation, Device Details, "Operating
voltages where SPICE models are valid"). The compression bench saves the
terminals of every MOS of the core: M1, the mirror and its pull-down, each
main unit at its own drain before its stoppers, the steering units, the
divider switch, the gain buffer, the g3 driver and hold, the enable
inverter and the gain pull-up. At each level of its sweep it takes the
largest peak abs(VDS), abs(VGS) and abs(VGD) over the last 40 periods of
the dwell.

The rows hold that peak at 1.95 V or less at -16 dBm in low gain (the
specification's compression limit) and at -25 dBm in high gain (about its
1 dB point) at tt and the slow corners. At fast_cold the supply itself is
1.98 V, so the limit there is the supply and the rows judge what the
signal adds. The largest peak at high input is the main units'
drain-source voltage, as the load tank swings the drain above vdd.

The table gives, for each corner, the peak at the rows' levels and the
largest available input at which every peak stays within that corner's
limit. The input limit is placed between the 1 dB steps of the sweep by the
crossing of the peak, and "or more" marks a mode that stays within the
limit up to the top of the sweep. Above these inputs the amplifier goes on
working, but the devices run outside the range in which the kit's models
are valid. No damage level is simulated, and none is stated.

.. include:: datasheet_input_limits.rst

GNSS band
---------

The sparam and noise benches also sweep 1559 to 1610 MHz on a 1 MHz grid
with both edges, which covers BeiDou B1, Galileo E1, GPS L1 and GLONASS G1.
The band rows (band_hg_s21, band_hg_nf, band_hg_s11, band_lg_s11 and
band_step) take the worst point of that sweep at every corner, and the
benches print its frequency. The gain step is judged at its least and its
largest value over the band.

.. figure:: figures/band.png
   :alt: S21, S11 and noise figure over 1559 to 1610 MHz

   High-gain S21 and S11, low-gain S11 and high-gain noise figure over the
   band at every corner, from the sparam and noise benches of the run.

Touchstone files
----------------

``make datasheet`` also writes the two-port S-parameters of both modes at
every corner, from 0.1 to 10 GHz through the package, as
``build/datasheet/bairo_hg_tt.s2p``, ``bairo_lg_tt.s2p`` and so on for
slow_cold, slow_hot and fast_cold. Port 1 is the 50 ohm source at the gate
coil and port 2 the 50 ohm load at the rfout lead. Each file names its run
in its header. They are built for a user's system simulation and are not
committed.

Power-down
----------

Pulling en low powers the amplifier down in either gain state. An enable
inverter in the mode driver makes enb, which:

- opens a p-channel switch at the top of the cascode-gate divider, so the
  bottom leg takes vcas and both cascodes to vss,
- turns on a pull-down on the bias mirror node, so M1's gate follows it to
  vss through the bias feed,
- holds g3 at vss, so no steering unit is left partly on.

The divider's taps fall with vcas, so the gain buffer then has no supply
and draws nothing whatever the level of the gain pin. Before the buffer
moved onto the taps, its off pfet held the full supply while en was low,
and at ff, 1.98 V, 85 C its leakage set the power-down current at 147 nA.
It is now about 1 nA there. The enable inverter
is static CMOS from vdd. With the reference source left on, the iref pin sinks its 200 uA through the
pull-down at 8 to 22 mV, and the stack stays off. That current is drawn
from the reference source, not from vdd.

The currents below flow into the IP's own vdd pin, through the vdd bonds
and the load coil, with en low. They are the larger of the two gain states,
from the powerdown bench of the sign-off run on the extracted core and
match. Leakage is largest at ff, 1.98 V and 85 C, which is run beside the
four corners.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - worst of the four corners
     - ff, 1.98 V, 85 C
   * - supply current, reference off (nA)
     - at most 1000
     - 1.13 at slow_hot
     - 0.96
   * - supply current, reference left on (nA)
     - at most 1000
     - 1.21 at slow_hot
     - 1.12
   * - supply current 2 us after en falls, reference on (nA)
     - at most 10000
     - 1.22 at slow_hot
     - 1.12
   * - supply current with en open, or both pins open (nA)
     - at most 1000
     - 0.62 at slow_hot
     - 0.98
   * - S21 at 1575.42 MHz, en low (dB)
     - printed
     - -37.5 at slow_hot
     - -38.0
   * - S11 at 1575.42 MHz, en low (dB)
     - printed
     - -1.78 at fast_cold
     - -1.76

With en low the input is nearly reflective. The isolation from rfin to
rfout is 37.5 to 39.9 dB at the four corners and 38.0 dB at ff, 1.98 V,
85 C.

Pins left open
~~~~~~~~~~~~~~

A 56 kohm poly resistor pulls en to vss, so an open en pin powers the
amplifier down. A weak pfet from the divider's upper tap pulls gain up
while en is high, so an open gain pin selects high gain. Its gate is on
enb, so it is off while en is low, and the gain buffer then has no supply
at all, so a gain pin that floats at mid-rail draws nothing.

Because the pull-up is off while en is low, an open gain pin selects high
gain only once the pull-up has charged the pin and its board capacitance
after en rises. Until then the amplifier runs in low gain, about 12 dB
down. With the pull-up's 0.30 to 1.8 uA (table below) this takes
microseconds with a few picofarads on the pin, and longer with more. A
board that needs high gain soon after turn-on must drive the pin. The
open-pin case was run with the turnon bench's gain pin edited by hand to
open, and no make target keeps it.

The powerdown bench leaves en open through 1 Tohm with 1 pF of board, with
gain driven at 0, vdd/2 and vdd, and then leaves both pins open, each with
the reference off and left on. The pins start at vdd (en) and at vdd/2 or
the driven level (gain), so the pulls must take them. The current is read
4 to 5 us after the pins are let go (row pd_open at the four corners and
pd_open_fast_hot at ff, 1.98 V, 85 C). The table holds the figures of the
powerdown bench of the sign-off run on the extracted core and match.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - four corners
     - ff, 1.98 V, 85 C
   * - supply current, pins open (nA)
     - at most 1000
     - 0.21 to 0.62
     - 0.78 to 0.98
   * - high-gain S21 with gain open against gain driven high, en high (dB)
     - printed
     - 0.00024 or less
     - 0.00006
   * - en pull-down current, en driven high (uA)
     - printed
     - 26 to 41
     - 39
   * - gain pull-up current, gain driven low, en high (uA)
     - printed
     - 0.30 to 1.6
     - 1.8

Both pull currents flow only while en is high, from the pin's driver, and
never count in the power-down current.

When en rises, the gain settles as M1's gate recharges through the bias
feed and the DC block, and vcas through the divider. The turnon bench
applies a -40 dBm tone at 1575.42 MHz and compares the gain 2 us after en
rises with the gain of the same bench held on (row pd_on_error, at most
0.5 dB). The bench drives the gain pin through 1 kohm. In the turnon
bench of the sign-off run the gain comes within 0.5 dB of its settled value
220 to 530 ns after en rises at the four corners (290 ns in high gain and
270 ns in low gain at tt), and lies within 0.021 dB of it at 2 us. These
times hold for a driven gain pin only. An open pin reaches high gain
microseconds later (see Pins left open).

.. figure:: figures/turnon.png
   :alt: gain from its settled value against time after en rises in both gain states

   Transducer gain from its settled value against time after en rises, in
   10 ns windows, in both gain states at tt, from the turnon bench of the
   run named in the footer.

Model
-----

The model rows come from the ``model`` bench, which fits a Python model of
gain, noise figure and compression in both modes to the extracted core at
the same corner, and simulates the transistor S21 of the whole amplifier
in the same run. model_s21 is the difference between the model's and the
transistors' high-gain S21, and the stretch row lg_iip3 is the low-gain
input IP3 of the model from a two-tone harmonic balance. The model's own
S21, noise figure and P1dB in both modes, and their agreement with the
transistor benches, are in the note on the model (``doc/model.rst``).
The two-tone and blocker records on the model are in ``doc/records.rst``.
