Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, with concrete cases worked through it at the worst corner (R1 to
R10). R11 was found while the first circuit was tuned. R12 to R16 came from
rerunning the first circuit at its corners and at cases it was never tuned
on. R17 and R18 come from an independent review of R11 and of every later
architecture change (the junction model, the pin plan and package, the new
split, the drain stoppers, the supply decoupling and the match losses),
which read only the specification and the changed blocks and ran 120
corner and stress cases on them. That review also found the mode change
sound: g3 charges from vcas in about 300 ns at ss, 1.62 V, -40 C,
with a vcas dip of up to 247 mV, inside the 500 ns that the function bench
waits. The src damper was added while that review ran and the rfin snubber after
it, so a second independent review, with the same inputs, took those two
parts alone (R19). It found them sound in noise figure (0.14 to 0.35 dB on the
schematic, most of it from the snubber's loading), S11 (at worst -9.6 dB),
DC (24 to 33 uA in the damper) and large signal (the low-gain P1dB moved
by 0.2 dB).

R20 was found by rerunning the drawn core with a board via under the
paddle. R26 to R36 come from a review of the landed design against what a
real package, the kit's pads, a strong blocker and an open pin bring to it.
R27, R30, R32, R33 and R36 were confirmed with decks made from the sign-off
run's own (see the design failures notes for the reproduction of R27), R26
and R29 with the review's own decks on the schematic (R26 also on the
extracted core at tt), and R28 by reading the drawn core's GDS. R21 to R25 come from a reading of the plan for power-down, the
drawn match and the band against the netlists, and their failing cases are
hand estimates, which the runs in the last column confirm or correct.

The failing cases of R12 to R16 come from the first circuit's own decks, and
those of R17 to R19 from the reviews' own decks, which are not targets of
this tree. Figures named in the last column come from the targets they name,
on the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 32 22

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
     - The ``model`` bench fits the model to port Y-parameters, drain noise
       and DC sweeps of ``bairo_core`` itself, at the corner under test,
       and simulates the transistor S21 in the same run.
     - ``model.hg_s21_error_db`` at every corner in ``signoff run`` on the
       extracted core: 0.27, 0.40, 0.41 and 0.02 dB at tt, slow_cold,
       slow_hot and fast_cold. ``make model-schematic`` on the schematic:
       0.12, 0.31, 0.34 and 0.08 dB. ``tests/test_model.py`` checks the
       equations against a linear network simulated in ngspice.
   * - R3
     - high
     - With g3 loaded only by its driver and a small capacitor, the
       steering share falls to k = 1/(1 + j w Cgs3 Zg3) and the gain step
       drops below 10.5 dB. The rising edge was judged by no row.
     - g3 carries a 12 pF MIM to vss. The divider may draw 0.4 mA. The
       function bench judges both edges.
     - ``sparam.gain_step_db`` at every corner and over 10 mismatch
       samples; ``function.lg_step_db`` for both edges at every corner.
       ``make budgets`` prints w Cgs3 abs(Zg3): 0.044 to 0.061 at the four
       corners on the schematic, against the budget of 0.1. An earlier run of
       the same target, before power-down, the rfgnd return and the
       retune, gave 0.008 to 0.032; which change moved it was not traced.
   * - R4
     - high
     - About 0.25 pF on src resonates with Ls near 9 GHz, the source is
       then capacitively degenerated and the stability rows fail.
     - The src capacitance is budgeted at 0.15 pF. The fixed-R coils stay
       as the pessimistic case and abs(delta) is printed to six digits.
       M1's source and drain stripes keep metal 1 only at their own bus
       ends, which took the extracted src capacitance from 179 to 142 fF.
       M1's p-well then lost its tie ring: it ends 0.34 um past the
       diffusion's ends and 0.13 um past a tie at each end of the
       diffusion, and the gate strips run outside it over the n-well. The
       well went from 374.8 to 264.1 um2 and from 81.5 to 70.8 um of
       perimeter. Cex's top plate keeps metal 4 only on its 4 um strap,
       because Magic counts metal 4 over a MIM top plate as coupling to the
       bottom plate, as if the plate did not shield it. The kit's model of
       the capacitor already holds the plate's own perimeter capacitance.
       The gate strip also keeps clear of the src bar beside Cex. A src
       damper and an rfin snubber damp what is left (R17, R18).
     - ``make layout-report``: src carries 91.3 fF in the extraction (vdd
       33.3, x 31.9, gate 23.3, vss 2.4), or 59.6 fF without the 31.7 fF
       overlap of M1's well. ``make junction`` gives 81.6 fF for that well
       at tt, so the src total is 141.2 fF against 207.9 fF before, and the
       budget is met at tt. The kit's junction grows at the slow corners
       (96.6 fF at slow_cold and 102.8 fF at slow_hot from ``signoff sim
       records/junction.toml junction``), which puts the total at 156.2
       and 162.4 fF there, over the budget. At fast_cold it is 119.8 fF.
       M1's drain junction joins x to src, because the bulk is src. It
       lies in the device model, so every bench simulates it, but it is
       outside this count. The junction bench gives it as 137 fF at tt
       and 172 fF at slow_hot (m1_drain_ff, a copy of M1 at x's bias over
       src), so the budget as the plan wrote it, with that junction, is
       not met at any corner. The item stays in the pending list.
       ``sparam`` K and delta at every corner and ``make wideband`` to
       30 GHz, both layouts side by side in the records' section on the
       capacitance on src.
   * - R5
     - medium
     - The plain mirror holds Mb at Vds = Vgs and M1 at v(x), so the stack
       current moves with the corner.
     - M1 and Mb use L = 0.25 um, and the ratio (1:42) is set at tt.
     - ``function.stack_ma`` at every corner (6.74 to 7.33 mA); ``supply``
       at tt and over mismatch.
   * - R6
     - medium
     - Low-gain P1dB is M1's own compression. For 18 dB of high gain the
       peak signal current of M1 at -16 dBm is about 72% of its bias.
     - Cex is kept small for noise, and the compression bench measures the
       row directly. The budget of 0.6 is not met: the source coil fell to
       1.1 nH for stability with the package, and the drain signal current
       at a matched input goes as 1/(w Ls). More stack current would meet
       it at the cost of supply power.
     - ``compression.lg_source_peak_ratio`` (an upper bound on M1's own
       ratio, since the source return also carries the gate current) reads
       0.74 to 0.89 over the corners in the sign-off run, and ``make
       budgets`` gives 0.70 to 0.81 on the schematic, higher than with Cex
       at 0.40 pF. The low-gain P1dB row is met at every corner (-12.3 to
       -11.9 dBm).
   * - R7
     - medium
     - Mb placed in M1's p-well shares src and fails LVS.
     - Mb has its own p-well region in the substrate, bulk to vss, with a
       dummy at each side.
     - LVS of the drawn core in ``signoff run signoff/bairo_core.toml`` and
       ``signoff/bairo.toml``.
   * - R8
     - medium
     - Magic extracts the p-well to deep n-well junction as an overlap
       capacitance of about half the junction's.
     - The junction estimates of the schematic went when the core was
       drawn. The difference was measured once.
     - ``make junction`` and ``make layout-report``: Magic extracts 31.7
       and 118.2 fF of overlap for M1's and the split's wells, where the
       kit's junction model gives 81.6 and 320.4 fF at the high-gain bias.
       ``make junction-effect`` reruns the extracted core at tt with the
       difference added: high-gain S21 falls from 21.64 to 21.48 dB, the
       noise figure rises from 1.83 to 1.89 dB, and the least K moves from
       5.57 to 5.97 in high gain and from 55.4 to 45.0 in low gain.
   * - R9
     - medium
     - MIM capacitance moves +11.5% and -11% at the cap corners, which
       detunes tanks that are mostly MIM.
     - The S21 budget carries 1.2 dB a cap corner.
     - ``sparam`` at every corner; ``make crossings`` with the opposite res
       and cap (S21 17.3 to 21.4 dB, noise figure at most 2.99 dB, S11 at
       most -11.1 dB, K at least 4.58, gain step 11.9 to 13.2 dB, supply
       power 12.2 to 15.7 mW, and the function bench within 0.06 dB of
       sparam).
   * - R10
     - low
     - The noise split was added in dB and missed its own target.
     - The split is kept as noise-factor shares.
     - ``make noise-breakdown`` at slow_hot on the schematic.
   * - R11
     - high
     - The first high-gain stack showed a small negative drain resistance
       from 4 to 10 GHz (abs(S22) of 1.0002), so K fell to 0.2 at slow_hot.
     - The main cascode units drain through about 45 ohm of res_high_po,
       and the cascode length is 0.25 um. Removing the stoppers from the
       new split gave K of 0.198 at slow_hot again, so they stay. The
       independent review found the stoppers sound (45 ohm nominal, 51 ohm
       at res high, 0.32 to 0.36 V of drop).
     - ``sparam`` K at every corner on the extracted core.
   * - R12
     - high
     - The combined models' pw2dn diode has a few picoohms of series
       resistance at these areas, so transient figures depended on the
       method and the step (a steady -40 dBm tone read 17.6 to 21.5 dB
       against 18.68 dB from .ac), and a raised charge tolerance hid the
       ringing.
     - The schematic's junctions used the kit's noresistor model with the
       corner factors of the combined corner, and the charge tolerance is
       back at its default. The transient benches step at 64 points a
       period, since gear at 32 points damps the tone by 0.2 dB. The drawn
       core carries the junction as Magic's overlap capacitance.
     - ``make convergence`` at tt and slow_cold on the extracted core:
       every transient figure moves by at most 0.10 dB between trap and
       gear and between the step and half of it, and the function bench
       lies within 0.15 dB of .ac.
   * - R13
     - high
     - Every return of the core went to one ideal node. With 0.05 nH on vss
       alone, high-gain K fell to -1.39.
     - Pin plan in the README: a QFN with an exposed paddle, separate pads
       for the src return and for vss (the RF ground of the bypass, mode
       and match capacitors), eight coupled down-bonds, two vdd bonds, a
       damped 20 pF decoupling capacitor on the die, and loss in the match
       shunt's return. Every bench runs through the package in
       ``benches/fixture.spice``.
     - The stability rows at every corner on the extracted core; ``make
       package-long`` with every bond 50% longer: high-gain K at least 2.85
       and low-gain K at least 2.21, S11 at most -13.4 dB and the noise
       figure at most 3.35 dB.
   * - R14
     - high
     - An ideal gate coil hid the part's self-resonance. With one at 4 GHz,
       high-gain K fell to -0.78 at 10 GHz and S11 rose to -10.5 dB.
     - The gate coil is a Coilcraft 0402CS-5N1 with its typical self-
       resonance from the datasheet.
     - ``make coil-srf-low`` with the self-resonance 20% low, at every
       corner: K at least 4.92, and S11 at most -10.0 dB.
   * - R15
     - high
     - The noise figure had no margin: 4.32 dB at slow_hot on the
       schematic, 4.05 and 4.07 dB at the fast, 1.62 V, 85 C crossings.
     - A noise breakdown by contributor, and a new split of eight identical
       100 um units set by count, with Cex 0.40 pF (seven recorded attempts
       in the design failures notes). The package fixture's shorter source
       coil and lower-loss gate coil took the rest. Cex is now 0.16 pF
       (``make noise-minimum``).
     - ``make noise-breakdown`` (at slow_hot on the schematic: 65% of the
       output noise from the source resistor, 23% from M1, 6% from the main
       units with their stoppers, 4% from the coils, 1% from the bias
       feed); the noise bench at every corner in the sign-off run (1.25
       to 2.48 dB) and at the crossings (1.28 to 2.37 dB).
   * - R16
     - medium
     - abs(delta) peaked at 0.991 to 0.995 near 10 GHz, a margin that
       extraction can use up.
     - Loss in the match shunt's return and 2.1 kohm from rfout to vss.
     - ``sparam`` at every corner on the extracted core: abs(delta) at most
       0.945, K at least 4.93.
   * - R17
     - high
     - With the eight vss down-bonds coupled as they stand (about 140 pH in
       place of 62 pH), high-gain K fell to -0.58 at 10 GHz at ss, res
       high, cap low, 1.98 V, -40 C, with abs(S11) above 1. K was below 1
       from 11.5 to 26.9 GHz already with the uncoupled bonds.
     - The fixture couples every pair of down-bonds. A src damper (now
       about 190 ohm to vss, R19) and an rfin snubber (0.08 pF and 210 ohm
       to vss) load the input above the band, for about 0.3 dB of noise
       figure.
     - The stability rows at every corner and at ``make crossings``, which
       includes this corner; ``make wideband`` to 30 GHz: K at least 1.17
       at every corner and crossing with the 100 ohm damper. An earlier
       core fell to 0.93 near 18.6 GHz at this corner, and to -0.27 near
       14 GHz with the smaller Cex before the damper was cut (design
       failures notes).
   * - R18
     - medium
     - The src path allowed only about 0.15 nH beyond the 1 nH bond: 0.25
       nH of board via gave K of -0.19, and bonds 25% longer K of -5.08.
       The fixture's 0.05 nH via was also optimistic.
     - The board via is now 0.1 nH, and the damper and snubber of R17 carry
       the margin.
     - ``make package-long`` (every bond, src included, 50% longer) at
       every corner.
   * - R19
     - high
     - Second review, of the src damper and the rfin snubber alone. On the
       extracted core at ss, res high, cap low, 1.98 V, -40 C, with every
       bond 50% longer, a 0.3 nH board via and 20 fF of extra layout on
       src, rfin and the snubber node, high-gain K fell to 0.973 at 10 GHz
       (0.80 with a 0.6 nH via). The schematic, without the well junctions,
       showed K of 4.4 in the same case.
     - The damper was shortened from about 300 to about 190 ohm. The
       review's rerun of the failing case gave K of 1.42 in high gain and
       1.33 in low gain, for 0.013 dB of noise figure. The damper and
       snubber are judged on the extracted core only. The damper is now
       about 100 ohm and the snubber's resistor 100 ohm (R22, and the
       design failures notes).
     - ``make package-long`` and ``make wideband`` on the extracted core.
       The failing case itself (0.3 nH via and the extra 20 fF) is no
       target of the tree; it was run only in the review's own decks.
   * - R20
     - medium
     - The fixture's ground port was named gnd, which ngspice takes as
       node 0 even inside a subcircuit, so a board via under the paddle
       changed no figure and every bench that meant to move the board
       ground was ideal.
     - No node of any subcircuit is named gnd. The paddle's via and the
       via beside the rfgnd lead are fixture parameters (via_paddle,
       via_rfgnd), and the down-bonds end on a node named paddle.
     - ``make board-via`` with 0.2 nH under the paddle, under rfgnd and
       under both, every corner, both modes: high-gain K at least 5.38,
       low-gain K at least 14.0, abs(delta) at most 0.9494, S11 at most
       -9.52 dB in high gain and -9.16 dB in low gain at 1575.42 MHz, and
       low-gain S11 at most -8.87 dB over the band (fast_cold, 0.2 nH
       under the paddle). Every row is met.
   * - R21
     - high
     - The bench's vdd source also feeds the reference's 1 Mohm, which
       alone draws 1.6 to 2.0 uA with iref pulled to vss, over the 1 uA
       power-down budget. With the reference left on, M1's gate sits at
       v(iref) through the feed, and at ff, 85 C the stack stays under
       1 uA only if v(iref) is below about 30 mV at 200 uA.
     - The powerdown bench reads the current into the IP's own vdd pin,
       after the vdd bonds and the load coil, and the reference hangs from
       the bench supply outside it. With the reference off, its source is
       zero and its 1 Mohm is 1e15 ohm. A 10 um pull-down on the mirror
       node sinks the reference while en is low, and M1's gate follows
       through the feed.
     - The powerdown rows of the sign-off run on the extracted core and
       match: with the reference off at most 1.96 nA at the corners and
       147.7 nA at ff, 1.98 V, 85 C; with it left on at most 147.7 nA, with
       v(iref) of 8.4 to 21.7 mV (``make powerdown-crossings`` adds the
       crossings, at most 72.3 nA). The planted fault ``tests/faults/divider_switch_on.patch``
       fails pd_off at tt (300.6 uA in high gain, 516.3 uA in low gain).
   * - R22
     - high
     - The match's own return (two coupled 1 mm bonds, about 0.7 nH)
       resonates with C2 above the band. Without C2's series loss the
       high-gain output resistance turns negative there. The review's
       figures (K of -0.37 at tt and -2.95 at slow_cold) were not
       reproduced by our decks: before the retune the schematic without
       the resistor kept K at 1.52 or more, and the failure was abs(delta)
       reaching 0.99 near 4.9 GHz, and K of 0.68 with every bond 50%
       longer. On the present circuit the same removal gives abs(delta) of
       0.967 near 5.5 GHz and K of 0.39 with long bonds.
     - C2's return keeps 8 bars of 100 ohm (12.5 ohm) in place of 3
       (34 ohm). The load coil and the match were retuned once with the
       return in place (ld 14.6 nH, C1 0.48 pF, C2 0.65 pF) and frozen.
       Every other loss element was kept after its own with-and-without
       run, and the rfin snubber's resistor went from 210 to 100 ohm.
     - ``make loss-elements`` (schematic and extracted, nominal and long
       bonds, every corner) and ``make match-tune``; the sparam rows of
       the sign-off run at every corner.
   * - R23
     - medium
     - A divider switch of a few um has about 1 kohm at slow_hot. After a
       retrim at tt, vcas and node x would fall about 80 mV there, and M1's
       168 mV over Vdsat would drop to about 85 mV, under the 100 mV
       budget.
     - The switch is 120 um of pfet at L 0.25 um, and the two top divider
       units are 0.19 um shorter to give its resistance back at tt.
     - ``make budgets`` at the corners and crossings on the schematic:
       vcas/vdd 0.7990 to 0.8012, and M1 at least 167.0 mV over Vdsat at
       slow_hot (167.6 mV without the switch). ``make
       powerdown-crossings`` on the extracted core: vcas/vdd 0.7990 to
       0.8012, M1's Vds at least 333 mV.
   * - R24
     - medium
     - With gain low, en low left g3 floating. It discharged through p3
       only to about p3's threshold and was still 0.4 to 0.7 V 2 us later,
       so 600 um of M3 stayed partly on and charged x.
     - A 4 um n-channel hold, driven by the enable inverter, takes g3 to
       vss whenever en is low, in either gain state.
     - ``make powerdown-crossings`` in both gain states at the corners, the
       crossings and 85 C: g3 at most 0.0004 mV with en low, and the
       low-gain current with the reference off at most 147.8 nA.
   * - R25
     - medium
     - The noise bench's 20 MHz grid held only 1575.42 and 1595.42 MHz of
       the band, and the sparam grid ran from 1564.9 to 1606.9 MHz, so the
       band's edges were never judged. The noise minimum below the band
       makes 1610 MHz the noisiest point, and the cap corners detune S21
       most at the edges.
     - The sparam and noise benches add a sweep of 1559 to 1610 MHz at
       1 MHz with both edges, and print the worst point of each band row
       with its frequency. The noise bench also prints where its minimum
       lies.
     - The band rows of the sign-off run at every corner: high-gain S21 at
       least 20.08 dB (slow_hot, at 1610 MHz), noise figure at most
       2.55 dB (slow_hot, at 1610 MHz, the worst point at every corner),
       high-gain S11 at most -9.90 dB and low-gain S11 at most -9.20 dB
       (at 1559 MHz at every corner), gain step 11.71 to 12.56 dB. ``make
       noise-minimum`` for where the minimum lies (1355 to 1415 MHz) and
       why it stays there.
   * - R26
     - high
     - A blocker drives the 1.8 V devices past the 1.95 V that the kit rates
       them for: the main units' drain-source voltage peaked at 1.94 V at
       -25 dBm in high gain at fast_cold on the schematic, and at 2.53 V at
       -16 dBm in high gain on the extracted core at tt. The datasheet
       stated no input limit.
     - The compression bench saves the terminals of every MOS of the core
       (each main unit at its own drain, before its stoppers) and prints the
       largest peak abs(VDS), abs(VGS) and abs(VGD) at each level, and the
       largest input within the corner's limit in each mode. The cascode
       gates moved from 0.80 to 0.83 vdd, which raised x by 0.05 V and took
       the extracted peak at fast_cold, -25 dBm, from 1.998 to 1.926 V. The
       datasheet gives the input limits and says that no damage level is
       simulated.
     - Rows ``lg_peak_v`` and ``hg_peak_v`` in ``signoff run``: at most
       1.647 V at -16 dBm in low gain and 1.664 V at -25 dBm in high gain at
       tt and the slow corners. The input-limit table of the datasheet.
   * - R27
     - high
     - The rfin and src bonds sat on neighbouring leads (2 and 3) and the
       fixture left them uncoupled. With Grover's 0.165 nH between them the
       extracted sparam deck at tt gave low-gain S11 of -7.68 dB and
       high-gain S11 of -8.43 dB, because the gate current enters the die and
       the source current leaves it, so the coupling cancels part of the
       degeneration.
     - Every pair of bonds on a side of the package is coupled in the
       fixture, typed out by ``benches/downbond_coupling.py`` from the lead
       pitch and bond lengths and signed by the direction in which each
       inductor is written. src moved to lead 16, on the side next to
       rfin's, where the two bonds cross at right angles. rfin and rfout
       carry the kit's minimal-ESD pad diodes, the other pins 60 x 60 um
       bond pads. The input was retuned once with all of it in place
       (6.8 nH gate coil, 0.45 nH board source coil, Cex 0.06 pF, two
       damper bars).
     - ``signoff run``: worst S11 over the band -10.38 dB in high gain and
       -10.61 dB in low gain (slow_hot), both aims met. ``make package-long``,
       ``make board-via``, ``make wideband`` and ``make crossings`` on the
       final tree (records of the package and pads).
   * - R28
     - high
     - The whole stack current left M1's source bus through three via 2
       and three via 3, about 2.4 mA a cut against 0.48 mA in the kit's
       standard-cell technology LEF, and the end of the metal 2 bus
       carried 4.4 mA/um against 2.8.
     - Metal 3 and 4 over the whole source bus with 165 via 2 and 165
       via 3, and two via 1 at each divider terminal, which the check also
       found over its limit (1.36). ``make em`` measures cut counts and
       metal widths in the drawn GDS at each stack and supply path's
       sections, with the largest DC current of the four corners and both
       modes.
     - ``make em`` in ``.ci/run``, after it has failed its made-up case:
       worst ratio 0.71 (a divider terminal's via 1). LVS matches in
       ``signoff run signoff/bairo_core.toml``, src carries 93.5 fF (from
       90.5 fF) and the high-gain noise figure at slow_hot moved by 0.006 dB
       (records, Current density).
   * - R29
     - medium
     - en and gain were bare gates, so an open lead or a tri-stated GPIO
       left the LNA on, off or partly on: with en at 0.8 V the IP drew 42 uA
       at tt with the divider switch half on.
     - A 56 kohm poly pull-down on en, so an open en powers the LNA down,
       and a weak pfet pull-up from the divider's upper tap on gain, gated
       by enb, so an open gain selects high gain while en is high and the
       pull-up is off while en is low.
     - Row ``pd_open`` (and ``pd_open_fast_hot``) in ``signoff run``. The
       powerdown bench also prints the high-gain S21 with gain open against
       gain driven high (within 1e-5 dB at tt) and each pull's current
       against a driven pin (32 uA on en at 1.8 V, 1 uA on gain). Planted
       fault ``tests/faults/en_pulldown_cut.patch``, caught by ``pd_open``.
   * - R30
     - medium
     - The plan's 0.15 pF budget on src counted M1's own drain junction,
       137 to 172 fF alone, so no layout could meet it.
     - The budget is replaced by what it was for: K above 1 and abs(delta)
       below 1 from 10 to 30 GHz in both modes at every corner, from a second
       sweep of the sparam bench. The layout report still prints the src
       capacitance (93.5 fF as drawn, 61.8 fF less M1's well overlap, at
       tt, with the via rows of R28). The pending row is gone.
     - Rows ``wide_hg_k``, ``wide_lg_k``, ``wide_hg_delta`` and
       ``wide_lg_delta`` in ``signoff run``: K at least 1.07 and abs(delta)
       at most 0.978 at every corner.
   * - R31
     - medium
     - With Cex at 0.16 pF, and then 0.06 pF, the planted Cex-to-x slip moved
       the model's high-gain S21 error only to 0.17 to 0.41 dB, under the
       specification's 0.5 dB, so no row caught it and the run ended OPEN.
     - The project's own model budget of 0.2 dB, row ``model_s21_aim``, and
       the slip's fault entry names it. The slip is the same node name; its
       layout strap now crosses M1's source bus in metal 5, because the bus
       carries metal 4 along its whole length since R28, and a metal 4
       strap shorted x to src.
     - The fault entry in ``signoff run``: the slip moves the error to 0.19
       to 0.30 dB, over 0.2 dB at three of the four corners, where the
       design reads 0.019 to 0.051 dB.
   * - R32
     - high
     - The model bench measured the board with every path driven at once,
       so it could not see the coupling between paths or the pads' diodes,
       and would have misread a coupled gate path by 0.9 nH.
     - The model bench drives each end of each board path alone, so the
       gate and source paths are measured as a two-port and the output
       bonds as a three-port with their mutual terms, and each pad's shunt
       with its own source and vddio at the corner value. ``model.py``
       solves the input and output nodes through those networks, with the
       paths' noise as correlated EMFs.
     - ``tests/test_model.py`` against a linear stand-in with mutual terms
       and lossy pads (a flipped or doubled term is caught).
       ``model.hg_s21_error_db`` at every corner in ``signoff run``.
   * - R33
     - high
     - With the coupling, least high-gain K from 10 to 30 GHz fell to 0.64
       at slow_cold and 0.37 at fast_cold. With src on lead 4 and the pads
       in place it was still 0.886 near 12.5 GHz at fast_cold.
     - A second damper bar and src on lead 16. The snubber and the pad
       metal stay as drawn.
     - The wide rows at every corner in ``signoff run``, and ``make
       wideband`` at the corners and crossings. With every bond 50% longer
       K falls to 0.75 near 10 GHz at fast_cold (``make package-long``),
       which is recorded with the bond lengths that hold.
   * - R34
     - high
     - At fast_cold the supply is 1.98 V, above the 1.95 V rating, so the
       steering units (drain at vdd, gate at vss in high gain), the divider
       switch and every inverter sat at 1.98 V with no signal, and the
       bounce of the core's vdd and vss under a blocker (up to 4 mV at
       -25 dBm) took them over it: 1.981 V at -40 dBm.
     - Rows at the supply, 1.98 V, at fast_cold. The gain buffer and the g3
       driver run between two taps of the cascode-gate divider (about 0.92
       and 0.10 of vdd), the enable inverter pulls enb to the lower tap, and
       in high gain g3 rests on the lower tap, so no device sits within
       0.16 V of the supply. The g3 driver's pfet grew to 12 um to keep
       vcas settling within 5 mV after a falling gain edge. The cost is
       bond-length margin: with g3 on the lower tap, K from 10 to 30 GHz
       holds with bonds up to 20% longer, where it held 30% before. This
       holds with en and gain driven through 1 kohm and iref from a current
       source, with no board capacitance on the three pins. With 2 pF at
       iref, or en and gain tied to vdd, it does not.
     - Rows ``lg_peak_v_fast`` and ``hg_peak_v_fast`` in ``signoff run``:
       1.812 V and 1.926 V, the latter on the main units' drain-source
       voltage. ``vcas_settle`` at every corner. ``make bond-length`` for
       the margin with the benches' pin terminations. The other
       terminations were run on hand-edited copies of the sparam bench at
       the four corners, which no make target keeps.
   * - R35
     - high
     - With en open the pull-down powers the LNA down and so switches the
       gain pull-up off, and an open gain pin then floated at mid-rail and
       made the first gain inverter draw 84 uA at tt and 257 uA at ff,
       1.98 V, 85 C.
     - The gain buffer is supplied from the divider's taps, which fall to
       vss with vcas while en is low, so no path from vdd to vss runs
       through it whatever the level of the gain pin.
     - Row ``pd_open`` at every corner and ``pd_open_fast_hot`` at ff,
       1.98 V, 85 C, with en open and gain at 0, vdd/2 and vdd and with both
       pins open, the reference off and left on.
   * - R36
     - medium
     - A pad diode from the drain to vddio would conduct whenever vddio is
       below vdd (47.6 mA through the load coil with vddio off).
     - The drain, src and rfgnd pads carry no diode. The datasheet says
       that they have no protection of their own.
     - The fixture, and the powerdown bench with vddio at its corner
       value in ``signoff run``.
