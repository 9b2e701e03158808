The model
=========

``python/bairo/model.py`` describes Bairo by the equations of an inductively
degenerated cascode stage. Its parameters are fitted to the netlist under
test at the corner under test, so the same model serves the schematic and
the extracted core. The ``model`` bench of ``signoff/bairo.toml`` fits it,
prints its figures, and in the same run simulates the transistor S21 of the
whole amplifier in the package fixture, which the specification's
model_s21 row compares.

Equations
---------

The core is reduced to one-way branches at 1575.42 MHz:

- a gate branch from rfin to src (the DC block in series with Cgs and Cex),
- a transconductance referred to the voltage across that branch,
- the share of node x's current that reaches the drain pin, with the pole
  of node x (near 1 in high gain, near 1/4 in low gain),
- a shunt at rfin (snubber and bias feed), a shunt at src (damper and
  wiring) and the drain pin's own admittance.

Into rfin the core then shows ``Zin = 1/Yg + Zs (1 + Gm/Yg)``. With
``Yg = jwCt`` and ``Zs = jwLs`` this is the usual ``jwLs + 1/(jwCt) + gm Ls/Ct``,
whose real part is matched to 50 ohm. The gate coil and the rfin bond sit
ahead of it. The gate path and the source path form one two-port with a
mutual term. In the fixture src bonds to lead 16, so its bond crosses the
rfin bond at right angles and the term is zero, but the model measures it
and keeps it, so a pin plan with neighbouring bonds is modelled too. We
therefore solve the rfin and src pad voltages together. The rfin pad holds the core's rfin shunt and the pad's
own shunt (its metal and the two ESD diodes), and the src pad holds the
core's src shunt and its bond pad.

The drain current drives the drain pad, which holds the load coil and the
tapped-capacitor match, and the match feeds the rfout bond and the 50 ohm
load. C1's plate, C2's branch and the rfout resistor return through the
rfgnd pad and its two bonds, so the return's inductance raises C2's
effective value in the band as it does in the amplifier. The drain, rfout
and rfgnd bonds are neighbours on one side of the package, and the load,
the rfout bond and the match return form one three-port. The drain, rfout
and rfgnd pads are the nodes of the output network, each with its pad
shunt.

Every board path is a port from its board end to its pad, with its current
counted into the die. A mutual term is then ``+jwM`` for two wires whose
currents aid. The 50 ohm source and load are put in series with the gate
path and the rfout bond.

The noise factor carries each generator to the load through the same
equations. The coupled paths make EMFs in series with their ports, and
their covariance is ``4kT Re(Z)`` of the measured impedance matrix, so the
mutual terms keep their correlation. Every shunt makes a current of
``4kT Re(Y)``: the core's rfin and src shunts, the match's return and the
five pads with their diodes, which sit near zero bias. The channel noise of
M1 is the drain noise of the core with rfin and src shorted, so it also
holds the cascode's noise. The source is at 290 K and every part at the
corner's temperature, as in the noise bench. Gate-induced noise is not
modelled, because that fit cannot see a gate current.

Large signals go through harmonic balance on M1's transfer, for one or two
tones, with the cascode's knee acting on the drain voltage. Each equation
names its source in the code: B. Razavi, "RF Microelectronics", 2nd ed.
(sections 2.2 and 2.3 on nonlinearity and noise, 2.6.3 on matching
networks, 5.3.4 on the cascode CS stage with inductive degeneration),
S. A. Maas, "Nonlinear Microwave and RF Circuits", 2nd ed. (the chapter on
harmonic-balance analysis), and H. Hillbrand and P. H. Russer, "An
Efficient Method for Computer Aided Noise Analysis of Linear Amplifier
Networks", IEEE Transactions on Circuits and Systems, 1976 (the correlation
matrix of a passive network in impedance form).

Fitting
-------

``benches/model_ports.sp`` runs on the corner's header and the netlist
under test, which the ``model`` bench writes above it:

- Y-parameters of bairo_core with rfin, src and drain as ports, in each
  mode, from 0.1 to 10 GHz on the sparam bench's grid,
- the drain noise current with rfin and src shorted, in each mode,
- DC sweeps of the src pin (M1's transfer through the stack) and of the
  drain pin (the knee), in each mode,
- the drain admittance at 1575.42 MHz at drain biases from 0 to 2.7 V,
  because near the knee the cascode's conductance at RF is up to ten times
  its DC slope,
- the two-port of bairo_match with rfgnd grounded,
- the board fixture's five RF paths and their pads, which the model takes
  as measured.

Each end of every board path has its own source, and the five pads (rfin,
src, drain, rfout, rfgnd) are driven one at a time with everything else
held at 0 V. The driven path's current is read at its board end and the
other paths' currents at their pads, where a pad shunt has no voltage
across it. This gives the admittance matrix of the paths, which the fit
inverts into the impedances of the input two-port and of the output
three-port. The driven pad's shunt is its source's current less that of
its path, so every pad is counted once and no path holds a pad. The
pads sit at 0 V DC as in the amplifier, with vddio at the corner's value.
The fit refuses a board whose readings are not reciprocal, and a board
whose input and output paths couple, which the equations leave out.

The fit never reads device probes, because the extraction renumbers the
devices. ``benches/model_amplifier.sp`` gives the transistor S21 in both
modes. The fitted parameters are written to ``model_parameters.json`` in
the run folder, and every figure is computed from that file as read back.

Agreement with the transistors
------------------------------

The figures below are from ``signoff run signoff/bairo.toml`` (``make
signoff``): its model, noise and compression benches at the four corners,
on the extracted core and match. The transistor S21 is the model bench's
own amplifier run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high-gain S21, model (dB)
     - 21.42
     - 21.51
     - 19.83
     - 21.91
   * - high-gain S21, transistors (dB)
     - 21.38
     - 21.56
     - 19.85
     - 21.89
   * - model_s21 and model_s21_aim: difference (dB, at most 0.5 and 0.2)
     - 0.036
     - 0.051
     - 0.019
     - 0.019
   * - low-gain S21, model and transistors (dB)
     - 8.96, 9.23
     - 8.84, 9.14
     - 7.88, 8.18
     - 9.29, 9.51
   * - high-gain NF, model and noise bench (dB)
     - 2.17, 1.97
     - 1.68, 1.52
     - 2.89, 2.64
     - 1.49, 1.36
   * - low-gain input P1dB, model and compression bench (dBm)
     - -12.2, -12.8
     - -11.1, -12.1
     - -11.2, -12.1
     - -12.4, -12.9
   * - high-gain input P1dB, model and compression bench (dBm)
     - -25.9, -26.6
     - -25.3, -26.1
     - -25.6, -26.4
     - -24.9, -25.3
   * - low-gain input IP3, model (dBm, stretch: at least -4)
     - -0.8
     - -0.0
     - -0.1
     - -0.8

The model reads high-gain S21 within 0.06 dB of the transistors, and
low-gain S21 0.22 to 0.30 dB low. The board is measured with its coupling
and its pads, each path alone, and the src and drain pads are held at their
DC voltages in the amplifier. With src at 0 V, on the design with src on
lead 4, the model read 0.29 dB high at fast_cold, because the source coil's
resistance lifts src by about 11 mV and lowers M1's current. What is left
is the core's reverse terms and the vss, vdd and control-pin bonds, which
the model leaves out.

The model's noise figure reads 0.13 to 0.25 dB above the noise bench's,
most at slow_hot, and the cause is not traced. It is sensitive to the
input network, since the 80 fF of the rfin pad's diodes raise it by
0.14 dB at tt. The model's P1dB sits 0.4 to 1.0 dB above the compression
bench's, most in low gain at the slow corners.

The compression bench sweeps to -10 dBm, past both P1dB figures, so the
model's P1dB sits beside the transistors' in the table. The model's
harmonic balance settles past both P1dB figures at every corner. Deeper in
compression a run can fail to settle, and it is then refused, never passed.

One case of the unit test is a listed miss, kept as an expected failure:
noise that the cascode puts on node x. The model sends the whole fitted
drain noise through M1's loop, but the cascode's share reaches the drain
without it, so with the stand-in's cascode noise the model reads 2.47 dB
against 2.68 dB from ngspice in high gain. Splitting the two would need a
second drain-noise reading with a known impedance on src.

The planted fault ``tests/faults/cex_to_x.patch`` ties Cex from the gate to
node x in both the schematic and the layout. LVS still matches, and the
fitted branches follow the new core, but the equations cannot hold the
path from x back to the gate. With Cex at 0.06 pF, in the sign-off's own
rerun of the model bench on the faulted tree, the model's high-gain S21
then misses the transistors' by 0.19 to 0.30 dB, against 0.019 to 0.051 dB
without the slip. That stays under the 0.5 dB of model_s21, but exceeds the
project's 0.2 dB budget (model_s21_aim) at three of the four corners, so
the sign-off's fault check catches it. With Cex at 0.16 pF the miss was
0.27 to 0.41 dB, and at 0.40 pF 0.64 dB.

The unit test ``tests/test_model.py`` checks the equations and the fit
against a small linear network simulated in ngspice, with a mutual
inductance between the gate path and the source coil, mutual inductances
among the output paths and a lossy shunt on every pad: S21 within
0.009 dB, S11 within 0.001 and the noise figure within 0.005 dB, in both
modes and at 27 C and 85 C, and the two-tone IIP3 of a cubic transfer
within 0.2 dB of its closed form. Every small-signal term, each pad shunt
and each mutual term among them, must move a figure by more than twice
its tolerance when it is doubled, and each mutual term also when its sign
is turned.
