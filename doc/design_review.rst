Design review
=============

The plan was reviewed against the specification before any circuit was drawn,
with concrete cases worked through it at the worst corner. Each finding R1 to
R10 was accepted with a fix and is covered by a test or a run. R11 was found
while the first circuit was tuned. It changes the cascode block and has not
had an independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - Port sources make no noise in ngspice, so a noise bench fed from a
       port reads F less Tc/T0 (a true 5.0 dB reads 2.85 dB at slow_hot).
     - The noise bench drives the amplifier from a plain source behind a
       noisy 50 ohm resistor into a silent 50 ohm load. The noise figure
       subtracts the source resistor's own noise at the corner temperature
       and refers the rest to 290 K.
     - ``tests/test_noise.py``: a matched 6 dB resistive attenuator through
       the same terminations and code reads 6.02 dB at 27 C and 85 C. The
       noise bench runs at every corner in ``signoff run``.
   * - R2
     - high
     - Once the core is drawn it is the only leaf cell, so a model fitted
       to schematic block simulations cannot track the extracted S21.
     - The model is fitted to port Y-parameters and DC sweeps of
       ``bairo_core`` itself, at the corner under test.
     - Pending: the model bench and ``model_s21`` are not built yet.
   * - R3
     - high
     - With g3 loaded only by its driver and a small capacitor, the
       steering share falls to k = 1/(1 + j w Cgs3 Zg3) and the gain step
       drops below 10.5 dB. The rising edge was judged by no row.
     - g3 carries a 12 pF MIM to vss (w Cgs3 abs(Zg3) about 0.05). The
       divider may draw 0.4 mA. The function bench judges both edges.
     - ``sparam.gain_step_db`` at every corner and over 10 mismatch
       samples; ``function.lg_step_db`` for both edges at every corner.
   * - R4
     - high
     - About 0.25 pF on src resonates with Ls near 9 GHz, the source is
       then capacitively degenerated and the stability rows fail.
     - The src capacitance is budgeted at 0.15 pF. The fixed-R coils stay
       as the pessimistic case and abs(delta) is printed to six digits.
     - ``sparam`` K and delta at every corner, 0.1 to 10 GHz. The src
       capacitance of the drawn core is read once it is extracted
       (pending with the layout).
   * - R5
     - medium
     - The plain mirror holds Mb at Vds = Vgs and M1 at v(x), so the stack
       current moves with the corner.
     - M1 and Mb use L = 0.25 um, and the ratio (1:42) is set at tt.
     - ``function.stack_ma`` at every corner; ``supply`` at tt and over
       mismatch.
   * - R6
     - medium
     - Low-gain P1dB is M1's own compression. For 18 dB of high gain the
       peak signal current of M1 at -16 dBm is about 72% of its bias.
     - Cex is sized so that the peak signal current at -16 dBm stays below
       0.6 of the bias, and the high gain is taken from a larger load coil
       (15.3 nH). Tuning runs of the schematic, made outside the benches
       before the well estimates were revised, gave 0.50 at tt and 0.57 at
       fast_cold. No bench prints this ratio yet.
     - ``compression`` at every corner, with the high-gain P1dB printed
       beside the low-gain one.
   * - R7
     - medium
     - Mb placed in M1's p-well shares src and fails LVS.
     - Mb has its own p-well, bulk to vss.
     - LVS of the drawn core (pending with the layout).
   * - R8
     - medium
     - Magic extracts the p-well to deep n-well junction as an overlap
       capacitance of about half the junction's.
     - The junctions are the kit's pw2dn diode in ``bairo_core`` until the
       core is drawn.
     - One recorded comparison of S21 and K against the extracted core
       (pending with the layout).
   * - R9
     - medium
     - MIM capacitance moves +11.5% and -11% at the cap corners, which
       detunes tanks that are mostly MIM.
     - The S21 budget carries 1.2 dB a cap corner.
     - ``sparam`` at every corner; the crossing runs before the corners
       are closed (not run yet).
   * - R10
     - low
     - The noise split was added in dB and missed its own target.
     - The split is kept as noise-factor shares.
     - ``noise`` at slow_hot.
   * - R11
     - high
     - The first high-gain stack showed a small negative drain resistance
       from 4 to 10 GHz (abs(S22) of 1.0002), so K fell to 0.2 at
       slow_hot.
     - The main cascode units drain through about 45 ohm of res_high_po,
       and the cascode length is 0.25 um.
     - ``sparam`` K at every corner.
