bairo function
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in srcret rfout_load iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}
vstack srcret 0 0

* SRF, BOND AND VIA FACTORS
* the typical coil, package and board, changed only by the recorded runs
.param srf_scale = 1 bond_scale = 1 via_paddle = 0 via_rfgnd = 0.1n

* TERMINATIONS
* -40 dBm available: 6.325 mV EMF behind 50 ohm
vsrc source_emf 0 dc 0 sin(0 6.3246m 1575.42e6)
rsrc source_emf in 50
rload rfout_load 0 50

* SUPPLY, REFERENCE AND GAIN PIN
* gain falls at 150 ns and rises at 750 ns, 0.5 ns edges
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 pwl(0 {vdd} 0.15u {vdd} 0.1505u 0 0.75u 0 0.7505u {vdd})
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* INTEGRATION
* Trapezoidal at 64 points a period. Gear damps the tone by 0.2 dB at 32
* points, so the convergence record reruns the bench with gear and with
* half the step.
.param tran_gear = 0
.param tran_half = 0
.csparam tran_gear = {tran_gear}
.csparam tran_half = {tran_half}

.control
if tran_gear > 0
  option method=gear
end
set wr_singlescale
set wr_vecnames
* quoted, or set keeps six digits and the grid misses a whole period
set tstep = "9.91799p"
if tran_half > 0
  set tstep = "4.958995p"
end
save v(rfout_load) v(source_emf) i(vstack) v(gain) v(xlna.xcore.vcas)
tran $tstep 1.35u 0 $tstep
linearize v(rfout_load) v(source_emf) i(vstack) v(xlna.xcore.vcas)
wrdata function.dat v(rfout_load) v(source_emf) i(vstack) v(xlna.xcore.vcas)
echo "150e-9 750e-9 100e-9" > function_edges.dat
.endc
.end
