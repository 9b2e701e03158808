bairo supply
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}

* SRF, BOND AND VIA FACTORS
* the typical coil, package and board, changed only by the recorded runs
.param srf_scale = 1 bond_scale = 1 via_paddle = 0 via_rfgnd = 0.1n

* TERMINATIONS
rsrc in 0 50
rload rfout 0 50

* SUPPLY, REFERENCE AND GAIN PIN
* The reference source hangs from vdd, so i(vdd) carries it too.
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* INTEGRATION
* Trapezoidal at the listed step. The convergence record reruns the bench
* with gear and with half the step.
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
set tstep = "1n"
if tran_half > 0
  set tstep = "0.5n"
end
save i(vdd)
tran $tstep 1.2u 0 $tstep
wrdata supply.dat i(vdd)
.endc
.end
