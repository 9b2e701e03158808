bairo desense
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in srcret rfout_load iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}
vstack srcret 0 0

* SRF AND BOND FACTORS
.param srf_scale = 1 bond_scale = 1

* WANTED TONE AND BLOCKER STEPS
* The wanted tone is -40 dBm at 1575.42 MHz throughout, 28 dB below the
* low-gain P1dB. It is no smaller because at -50 dBm its gain moved with
* reltol by more than the records allow.
* The 1.85 GHz blocker is -40 dBm in the first dwell, then -14 to -7 dBm in
* 1 dB steps. A dwell is 296 blocker periods (160 ns), so every step falls
* on a zero crossing of the blocker.
.param dwell = 160n
bemf source_emf 0 v = 6.3246m*sin(9.898656e9*time)
+ + sqrt(0.4*pow(10, (time < dwell ? -40 : -15 + floor(time/dwell))/10))*sin(11.62389282e9*time)
rsrc source_emf in 50
rload rfout_load 0 50

* SUPPLY, REFERENCE AND GAIN PIN
* low gain throughout
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 0
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* INTEGRATION
* Trapezoidal at 64 points a period of the blocker, the highest tone. The
* record reruns the bench with gear, with half the step, and with reltol
* 1e-6 in place of the default 1e-3.
.param tran_gear = 0
.param tran_half = 0
.param tran_tight = 0
.csparam tran_gear = {tran_gear}
.csparam tran_half = {tran_half}
.csparam tran_tight = {tran_tight}

.control
if tran_gear > 0
  option method=gear
end
if tran_tight > 0
  option reltol=1e-6
end
set wr_singlescale
set wr_vecnames
let dwell = 160e-9
let steps = 9
* quoted, or set keeps six digits
set tstep = "8.4459459p"
if tran_half > 0
  set tstep = "4.22297297p"
end
save v(rfout_load) v(source_emf)
tran $tstep 1.44u 0 $tstep
linearize v(rfout_load) v(source_emf)
wrdata desense.dat v(rfout_load) v(source_emf)

* STEP TABLE
* wanted and blocker frequency and the wanted level, then one dwell a line
echo "1575.42e6 1.85e9 -40" > desense_tones.dat
let k = 0
while k < steps
  let start = k*dwell
  let stop = (k + 1)*dwell
  let blocker = -15 + k
  if k = 0
    let blocker = -40
  end
  echo "$&start $&stop $&blocker" >> desense_steps.dat
  let k = k + 1
end
.endc
.end
