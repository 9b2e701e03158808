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
whose real part is matched to 50 ohm. The gate coil, the bond and the 200 fF
pad sit ahead of it. The drain current drives the drain node, which holds
the load coil and the tapped-capacitor match, and the match feeds the rfout
bond and the 50 ohm load. C1's plate, C2's branch and the rfout resistor
return through the rfgnd pad and its two bonds. The pad is a node of its
own, which the equations eliminate, so the return's inductance raises C2's
effective value in the band as it does in the amplifier.

The noise factor carries each generator to the load through the same
equations: the gate path's loss, the source coil's loss, the rfin and src
shunts, the channel noise of M1, the load coil's loss, the match's return
and the rfout bond. The source is at 290 K and every part at the corner's
temperature, as in the noise bench. The channel term is the drain noise of
the core with rfin and src shorted, so it also holds the cascode's noise.
Gate-induced noise is not modelled, because that fit cannot see a gate
current.

Large signals go through harmonic balance on M1's transfer, for one or two
tones, with the cascode's knee acting on the drain voltage. Each equation
names its source in the code: B. Razavi, "RF Microelectronics", 2nd ed.
(sections 2.2 and 2.3 on nonlinearity and noise, 2.6.3 on matching
networks, 5.3.4 on the cascode CS stage with inductive degeneration), and
S. A. Maas, "Nonlinear Microwave and RF Circuits", 2nd ed. (the chapter on
harmonic-balance analysis).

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
- the two-port of bairo_match with rfgnd grounded, and every path of the
  board fixture, the match's return among them, which the model takes as
  measured.

The fit never reads device probes, because the extraction renumbers the
devices. ``benches/model_amplifier.sp`` gives the transistor S21 in both
modes. The fitted parameters are written to ``model_parameters.json`` in
the run folder, and every figure is computed from that file as read back.

Agreement with the transistors
------------------------------

The model's figures below are from the ``model`` bench of ``signoff run
signoff/bairo.toml`` on the extracted core and match. The transistor figures are from
the sparam, noise and compression benches of the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high-gain S21, model (dB)
     - 21.65
     - 21.96
     - 20.20
     - 21.88
   * - high-gain S21, transistors (dB)
     - 21.64
     - 22.02
     - 20.32
     - 21.84
   * - model_s21: difference (dB, at most 0.5)
     - 0.009
     - 0.061
     - 0.114
     - 0.042
   * - low-gain S21, model and transistors (dB)
     - 9.33, 9.37
     - 9.47, 9.52
     - 8.50, 8.57
     - 9.38, 9.39
   * - high-gain NF, model and noise bench (dB)
     - 1.87, 1.83
     - 1.43, 1.38
     - 2.57, 2.48
     - 1.26, 1.25
   * - low-gain input P1dB, model and compression bench (dBm)
     - -11.7, -12.3
     - -11.1, -11.9
     - -11.0, -11.9
     - -11.6, -12.1
   * - high-gain input P1dB, model and compression bench (dBm)
     - -25.2, -25.4
     - -25.2, -25.5
     - -25.2, -25.6
     - -23.8, -23.7
   * - low-gain input IP3, model (dBm, stretch: at least -4)
     - -0.3
     - 0.3
     - 0.2
     - 0.1

The model reads high-gain S21 within 0.12 dB of the transistors, low at the
slow corners and high at tt and fast_cold. Its match and board paths are measured, the
match's return among them, so what is left is the core's reverse terms and
the vss and vdd bonds, which it leaves out. Its noise figure reads 0.01 to
0.09 dB high. Its P1dB lies 0.5 to 0.9 dB above the compression bench's in
low gain and within 0.4 dB in high gain. The
drain sits at the pad voltage of the amplifier in each mode, which in high
gain is about 0.1 V below vdd because of the load coil's resistance. Its
harmonic balance settles past both P1dB figures and at every point of
``make records``. Deeper in compression a run can fail to settle, and it
is then refused, never passed.

One case of the unit test is a listed miss, kept as an expected failure:
noise that the cascode puts on node x. The model sends the whole fitted
drain noise through M1's loop, but the cascode's share reaches the drain
without it, so with the stand-in's cascode noise the model reads 2.30 dB
against 2.55 dB from ngspice in high gain. Splitting the two would need a
second drain-noise reading with a known impedance on src.

The planted fault ``tests/faults/cex_to_x.patch`` ties Cex from the gate to
node x in both the schematic and the layout. LVS still matches, and the
fitted branches follow the new core, but the equations cannot hold the
path from x back to the gate. With Cex at 0.16 pF the model's high-gain S21
then misses the transistors' by 0.27 to 0.41 dB (0.41 dB at fast_cold),
against 0.01 to 0.11 dB without the slip, in a run of the model bench on
a copy of the tree with the patch applied. That stays under the 0.5 dB of
model_s21, and the sparam rows stay met too, so the sign-off's fault check
fails on it. With Cex at 0.40 pF the miss was 0.64 dB. The fault is kept
and listed as open in the pending list.

The unit test ``tests/test_model.py`` checks the equations and the fit
against a small linear network simulated in ngspice: S21 within 0.009 dB,
S11 within 0.001 and the noise figure within 0.005 dB, in both modes and at
27 C and 85 C, and the two-tone IIP3 of a cubic transfer within 0.2 dB of
its closed form.
