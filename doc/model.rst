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
bond and the 50 ohm load.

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
- the two-port of bairo_match and every path of the board fixture, which
  the model takes as measured.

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
     - 19.98
     - 18.90
     - 16.99
     - 21.27
   * - high-gain S21, transistors (dB)
     - 20.12
     - 19.18
     - 17.17
     - 21.27
   * - model_s21: difference (dB, at most 0.5)
     - 0.139
     - 0.284
     - 0.184
     - 0.001
   * - low-gain S21, model and transistors (dB)
     - 7.22, 7.22
     - 6.22, 6.18
     - 5.11, 5.08
     - 8.21, 8.19
   * - high-gain NF, model and noise bench (dB)
     - 2.32, 2.24
     - 1.86, 1.78
     - 3.26, 3.13
     - 1.52, 1.48
   * - low-gain input P1dB, model and compression bench (dBm)
     - -11.9, -12.5
     - -10.0, -11.0
     - -9.8, -10.8
     - -12.5, -13.0
   * - high-gain input P1dB, model and compression bench (dBm)
     - -25.5, -27.5
     - -23.8, -25.8
     - -23.3, -25.6
     - -25.3, -26.6
   * - low-gain input IP3, model (dBm, stretch: at least -4)
     - -0.2
     - 1.4
     - 1.4
     - -0.5

The model is unilateral, and it leaves out the bond impedance of the vss
and vdd pads. Its high-gain S21 lies within 0.28 dB of the transistors',
and the share of each omission in that was not measured. Its noise figure
reads 0.04 to 0.13 dB high. Its low-gain P1dB lies 0.5 to 1.0 dB above
the compression bench's. In high gain it lies 1.3 to 2.3 dB above, because
the transistors lose 0.4 dB already at -30 dBm, and that gap is not
traced. Its harmonic balance stops settling above about -19 dBm in high
gain and -7 dBm in low gain at tt. Such a run is refused, never passed.

The planted fault ``tests/faults/cex_to_x.patch`` ties Cex from the gate to
node x in both the schematic and the layout. LVS still matches, and the
fitted branches follow the new core, but the equations cannot hold the
path from x back to the gate. At tt the model's high-gain S21 then misses
the transistors' by 0.71 dB, so model_s21 fails. The same slip also takes
the low-gain step and S11 just out of their rows at tt.

The unit test ``tests/test_model.py`` checks the equations against a small
linear network simulated in ngspice.
