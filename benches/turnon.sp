bairo turnon
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout_load iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}

* SRF, BOND AND VIA FACTORS
.param srf_scale = 1 bond_scale = 1 via_paddle = 0 via_rfgnd = 0.1n

* TERMINATIONS
* -40 dBm available: 6.325 mV EMF behind 50 ohm
vsrc source_emf 0 dc 0 sin(0 6.3246m 1575.42e6)
rsrc source_emf in 50
rload rfout_load 0 50

* SUPPLY, REFERENCE, GAIN AND ENABLE PINS
* As set here, en stays high and gain falls at 150 ns, for the settled
* gains. The control block then makes en rise at 50 ns in each gain state.
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 dc {vdd} pwl(0 {vdd} 150n {vdd} 150.5n 0)
rgain gainsrc gain 1k
ven ensrc 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
ren ensrc en 1k

* INTEGRATION
* Trapezoidal at 32 points a period. The figure is the difference of two
* gains taken at the same step, so the damping of the step cancels in it.
* The convergence record reruns the bench with gear and with half the step.
.param tran_gear = 0
.param tran_half = 0
.csparam tran_gear = {tran_gear}
.csparam tran_half = {tran_half}
.csparam supply = {vdd}

.control
option noinit
if tran_gear > 0
  option method=gear
end
set wr_singlescale
set wr_vecnames
* quoted, or set keeps six digits and the grid misses a whole period
set tstep = "19.83598p"
if tran_half > 0
  set tstep = "9.91799p"
end
save v(rfout_load) v(source_emf)
echo "100e-9 150e-9 500e-9 50e-9 2e-6" > turnon_times.dat

* SETTLED GAINS
* The first transient starts from a clean operating point. A later one
* starts a few mV off in the bias and takes about 400 ns to settle.
tran $tstep 0.75u 0 $tstep
linearize v(rfout_load) v(source_emf)
wrdata turnon_settled.dat v(rfout_load) v(source_emf)

* EN RISING, BOTH GAIN STATES
alter @ven[pwl] = [ 0 0 50n 0 51n $&supply ]
alter ven dc = 0
alter @vgain[pwl] = [ 0 $&supply 1u $&supply ]
tran $tstep 2.15u 0 $tstep
linearize v(rfout_load) v(source_emf)
wrdata turnon_hg.dat v(rfout_load) v(source_emf)
alter @vgain[pwl] = [ 0 0 1u 0 ]
alter vgain dc = 0
tran $tstep 2.15u 0 $tstep
linearize v(rfout_load) v(source_emf)
wrdata turnon_lg.dat v(rfout_load) v(source_emf)
.endc
.end
