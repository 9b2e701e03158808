bairo powerdown
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd_ip vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}

* SRF, BOND AND VIA FACTORS
.param srf_scale = 1 bond_scale = 1 via_paddle = 0 via_rfgnd = 0.1n

* PORTS
* 50 ohm terminations in the transients, ports of the isolation check
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

* SUPPLY, REFERENCE, GAIN AND ENABLE PINS
* vip carries the IP's own supply current, through the vdd bonds and the
* load coil. The reference and its 1 Mohm hang from the bench supply
* outside it, so they never count.
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vip vdd vdd_ip 0
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain_bench 1k
vgain_pin gain_bench gain 0
* en falls at 100 ns with a 1 ns edge
ven ensrc 0 dc {vdd} pwl(0 {vdd} 100n {vdd} 101n 0)
ren ensrc en_bench 1k
ven_pin en_bench en 0

* OPEN PINS
* Each pin has 1 pF of board. To leave a pin open its 1 kohm is raised to
* 1e15 ohm and its offset source to 0 V, so that its switch holds it at the
* hold source's level through 1 kohm until 100 ns and then leaves 1 Tohm to
* that source. The pulls must then take the pin from a level that is not
* their own. At -1 V the switch stays open.
cen en 0 1p
cgain gain 0 1p
ven_hold en_hold 0 {vdd}
sen en_hold en_bench en_release 0 pin_release
vgain_hold gain_hold 0 {vdd}
sgain gain_hold gain_bench gain_release 0 pin_release
vrelease release 0 dc 1 pwl(0 1 100n 1 101n 0)
ven_open en_release release -1
vgain_open gain_release release -1
.model pin_release sw vt=0.5 vh=0 ron=1k roff=1e12

* INTEGRATION
* Trapezoidal with a 2 ns step. The convergence record reruns the bench
* with gear and with half the step.
.param tran_gear = 0
.param tran_half = 0
.csparam tran_gear = {tran_gear}
.csparam tran_half = {tran_half}
.csparam supply = {vdd}
.csparam half_supply = {vdd/2}

.control
option noinit
* Gear whatever tran_gear says. This bench reads a DC leakage near 1 nA with
* no tone, and after en falls trap rings at half the step rate on the pads'
* network: at tt and slow_cold its peaks read 57 to 360 nA and its mean up
* to 13 nA, where gear reads a flat 0.3 to 0.7 nA. make turnon-convergence
* still compares the step and half of it.
option method=gear
set wr_singlescale
set wr_vecnames
set tstep = "2n"
if tran_half > 0
  set tstep = "1n"
end

* ISOLATION, EN LOW
alter ven dc = 0
sp lin 1 1575.42e6 1575.42e6
let hg_off_s21_db = db(s_2_1)
let hg_off_s11_db = db(s_1_1)
print hg_off_s21_db hg_off_s11_db
alter vgain dc = 0
sp lin 1 1575.42e6 1575.42e6
let lg_off_s21_db = db(s_2_1)
let lg_off_s11_db = db(s_1_1)
print lg_off_s21_db lg_off_s11_db
alter ven dc = $&supply
alter vgain dc = $&supply

* GAIN OPEN, EN HIGH
* Its 1 Tohm goes to 0 V, against the pull-up.
sp lin 1 1575.42e6 1575.42e6
let hg_driven_s21_db = real(db(s_2_1))
set hg_driven = $&hg_driven_s21_db
alter rgain resistance = 1e15
alter vgain_hold dc = 0
sp lin 1 1575.42e6 1575.42e6
let open_gain_error_db = abs(db(s_2_1) - $hg_driven)
print open_gain_error_db
alter rgain resistance = 1k
alter vgain_hold dc = $&supply

* ON, HIGH GAIN
save i(vip) v(vdd) v(iref) v(xlna.xcore.vcas) v(xlna.xcore.x) v(pad_src) v(xlna.xcore.g3)
+ i(ven_pin) i(vgain_pin) v(en) v(gain)
op
let vcas_ratio = v(xlna.xcore.vcas)/v(vdd)
let m1_vds_mv = 1e3*(v(xlna.xcore.x) - v(pad_src))
print vcas_ratio m1_vds_mv

* EN FALLING, REFERENCE ON, BOTH GAIN STATES
echo "100e-9 2e-6 0.5e-6" > powerdown_times.dat
tran $tstep 2.6u 0 $tstep
wrdata pd_ref_on_hg.dat i(vip) v(iref) v(xlna.xcore.g3)
alter vgain dc = 0
tran $tstep 2.6u 0 $tstep
wrdata pd_ref_on_lg.dat i(vip) v(iref) v(xlna.xcore.g3)
* before en falls each pin is driven against its pull
wrdata pd_pulls.dat i(ven_pin) i(vgain_pin)

* REFERENCE OFF
* The 200 uA source is set to zero and its 1 Mohm to 1e15 ohm.
alter iref dc = 0
alter rref resistance = 1e15
alter vgain dc = $&supply
tran $tstep 2.6u 0 $tstep
wrdata pd_ref_off_hg.dat i(vip) v(iref) v(xlna.xcore.g3)
alter vgain dc = 0
tran $tstep 2.6u 0 $tstep
wrdata pd_ref_off_lg.dat i(vip) v(iref) v(xlna.xcore.g3)

* OPEN PINS, REFERENCE OFF
* en open from vdd with gain driven at 0, vdd/2 and vdd, then both open
* with gain from vdd/2, which the pull-up raises until en falls below the
* enable inverter's threshold. The 50 kohm pull-down takes en's 1 pF to
* vss in a few hundred ns, and the core settles as after en falls, so the
* current is read 4 to 5 us after the pins are let go.
echo "100e-9 4e-6 1e-6" > open_times.dat
set open_step = "2n"
if tran_half > 0
  set open_step = "1n"
end
alter ren resistance = 1e15
alter ven_open dc = 0
foreach level 0 1 2
  let gain_level = supply*$level/2
  alter vgain dc = $&gain_level
  alter vgain_hold dc = $&gain_level
  tran $open_step 5.1u 0 $open_step
  wrdata pd_open_ref_off_gain{$level}.dat i(vip) v(en) v(gain)
end
alter rgain resistance = 1e15
alter vgain_open dc = 0
alter vgain_hold dc = $&half_supply
tran $open_step 5.1u 0 $open_step
wrdata pd_open_ref_off_both.dat i(vip) v(en) v(gain)

* OPEN PINS, REFERENCE ON
alter iref dc = 200u
alter rref resistance = 1meg
alter rgain resistance = 1k
alter vgain_open dc = -1
foreach level 0 1 2
  let gain_level = supply*$level/2
  alter vgain dc = $&gain_level
  alter vgain_hold dc = $&gain_level
  tran $open_step 5.1u 0 $open_step
  wrdata pd_open_ref_on_gain{$level}.dat i(vip) v(en) v(gain)
end
alter rgain resistance = 1e15
alter vgain_open dc = 0
alter vgain_hold dc = $&half_supply
tran $open_step 5.1u 0 $open_step
wrdata pd_open_ref_on_both.dat i(vip) v(en) v(gain)
.endc
.end
