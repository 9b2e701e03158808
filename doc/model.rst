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
signoff/bairo.toml`` on the extracted core. The transistor figures are from
the sparam, noise and compression benches of the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - high-gain S21, model (dB)
     - 19.85
     - 18.78
     - 16.76
     - 21.25
   * - high-gain S21, transistors (dB)
     - 20.12
     - 19.18
     - 17.17
     - 21.27
   * - model_s21: difference (dB, at most 0.5)
     - 0.270
     - 0.400
     - 0.409
     - 0.021
   * - low-gain S21, model and transistors (dB)
     - 7.18, 7.22
     - 6.18, 6.18
     - 5.06, 5.08
     - 8.18, 8.19
   * - high-gain NF, model and noise bench (dB)
     - 2.32, 2.24
     - 1.86, 1.78
     - 3.27, 3.13
     - 1.52, 1.48
   * - low-gain input P1dB, model and compression bench (dBm)
     - -12.1, -12.5
     - -10.2, -11.0
     - -10.0, -10.8
     - -12.7, -13.0
   * - high-gain input P1dB, model and compression bench (dBm)
     - -26.8, -27.5
     - -25.0, -25.8
     - -24.7, -25.6
     - -26.5, -26.6
   * - low-gain input IP3, model (dBm, stretch: at least -4)
     - -0.4
     - 1.3
     - 1.3
     - -0.7

The model reads high-gain S21 0.02 to 0.41 dB low. It leaves out the vss
and vdd bonds and the core's reverse terms. At slow_hot the difference was
traced to the vss down-bonds by one rerun of the amplifier deck with the
vss pad shorted to board ground, which is not kept in the tree, so the
other corners' share of each omission is not known. Its noise
figure reads 0.04 to 0.14 dB high. Its P1dB lies 0.3 to 0.8 dB above the
compression bench's in low gain and 0.1 to 1.0 dB above in high gain. The
drain sits at the pad voltage of the amplifier in each mode, which in high
gain is about 0.11 V below vdd because of the load coil's resistance, and
the model's high-gain P1dB moves by 1.4 dB with it. Its harmonic balance
settles past both P1dB figures and at every point of ``make records``.
Deeper in compression a run can fail to settle, and it is then refused,
never passed.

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
