bairo compression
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

* POWER STEPS
* -40 dBm, then -30 to -10 dBm in 1 dB steps. Each dwell is 80 periods,
* so every step starts at a zero crossing of the tone. The sweep stops at
* -10 dBm, 1.5 dB or more past the low-gain 1 dB point. From -8 dBm on the
* rfout pad's ESD diode clamps the output near -0.6 V, and with the sweep
* to 0 dBm every corner stopped between -7 and -1 dBm with a time step too
* small at vddio's source.
.param dwell = 50.7801n
bemf source_emf 0 v = sqrt(0.4*pow(10, (time < dwell ? -40 : -30 + floor(time/dwell - 1))/10))
+ * sin(9.898656e9*time)
rsrc source_emf in 50
rload rfout_load 0 50

* SUPPLY, REFERENCE AND GAIN PIN
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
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
let dwell = 50.7801e-9
let steps = 22
* quoted, or set keeps six digits and the grid misses a whole period
set tstep = "9.91799p"
if tran_half > 0
  set tstep = "4.958995p"
end
* DEVICE TERMINALS
* Every MOS of the core by its drain, gate and source nets. The six
* steering units share their nets, and each main unit is read at its own
* drain, before its stoppers.
set terminals = ( v(pad_src) v(pad_drain) v(pad_iref) v(pad_gain) v(pad_en) v(pad_vdd) v(pad_vss) v(xlna.xcore.gate) v(xlna.xcore.x) v(xlna.xcore.vcas) v(xlna.xcore.g3) v(xlna.xcore.enb) v(xlna.xcore.da) v(xlna.xcore.db) v(xlna.xcore.nsw) v(xlna.xcore.gainb) v(xlna.xcore.gainbuf) v(xlna.xcore.tap_high) v(xlna.xcore.tap_low) )
echo "m1 xlna.xcore.x xlna.xcore.gate pad_src" > devices.dat
echo "mb pad_iref pad_iref pad_vss" >> devices.dat
echo "mirror_pulldown pad_iref xlna.xcore.enb pad_vss" >> devices.dat
echo "main_a xlna.xcore.da xlna.xcore.vcas xlna.xcore.x" >> devices.dat
echo "main_b xlna.xcore.db xlna.xcore.vcas xlna.xcore.x" >> devices.dat
echo "steering pad_vdd xlna.xcore.g3 xlna.xcore.x" >> devices.dat
echo "divider_switch xlna.xcore.nsw xlna.xcore.enb pad_vdd" >> devices.dat
echo "n1 xlna.xcore.gainb pad_gain xlna.xcore.tap_low" >> devices.dat
echo "p1 xlna.xcore.gainb pad_gain xlna.xcore.tap_high" >> devices.dat
echo "n2 xlna.xcore.gainbuf xlna.xcore.gainb xlna.xcore.tap_low" >> devices.dat
echo "p2 xlna.xcore.gainbuf xlna.xcore.gainb xlna.xcore.tap_high" >> devices.dat
echo "n3 xlna.xcore.g3 xlna.xcore.gainbuf xlna.xcore.tap_low" >> devices.dat
echo "p3 xlna.xcore.g3 xlna.xcore.gainbuf xlna.xcore.vcas" >> devices.dat
echo "n4 xlna.xcore.enb pad_en xlna.xcore.tap_low" >> devices.dat
echo "p4 xlna.xcore.enb pad_en pad_vdd" >> devices.dat
echo "g3_hold xlna.xcore.g3 xlna.xcore.enb pad_vss" >> devices.dat
echo "gain_pullup pad_gain xlna.xcore.enb xlna.xcore.tap_high" >> devices.dat
save v(rfout_load) v(source_emf) i(vstack) $terminals

* HIGH GAIN
tran $tstep 1.117162u 0 $tstep
linearize v(rfout_load) v(source_emf) $terminals
wrdata hg_compression.dat v(rfout_load) v(source_emf)
wrdata hg_terminals.dat $terminals

* LOW GAIN
* reset first: from the high-gain state the operating point stops about
* 1 mV off at the gate, which then settles over hundreds of ns and moves
* the gain of the first dwells. reset also drops the integration method.
reset
alter vgain dc = 0
if tran_gear > 0
  option method=gear
end
tran $tstep 1.117162u 0 $tstep
linearize v(rfout_load) v(source_emf) i(vstack) $terminals
wrdata lg_compression.dat v(rfout_load) v(source_emf)
wrdata lg_source_current.dat i(vstack)
wrdata lg_terminals.dat $terminals

* STEP TABLE
let k = 0
while k < steps
  let start = k*dwell
  let stop = (k + 1)*dwell
  let pin = -30 + k - 1
  if k = 0
    let pin = -40
  end
  echo "$&start $&stop $&pin" >> hg_compression_steps.dat
  echo "$&start $&stop $&pin" >> lg_compression_steps.dat
  let k = k + 1
end
.endc
.end
