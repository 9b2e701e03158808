bairo two-tone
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

* TWO TONES
* 1574.92 and 1575.92 MHz, -30 dBm each up to 1.5 us, then -25 dBm each.
* Their sum is 2 sin(w0 t) cos(pi 1 MHz t), whose envelope is zero at
* 1.5 us, so the level steps without a jump at the source. The levels are
* no lower because at -35 dBm the IM3 line, 72 dB below the tones, moved
* with reltol by more than the records allow.
.param level_step = 1.5u
bemf source_emf 0 v = sqrt(0.4*pow(10, (time < level_step ? -30 : -25)/10))
+ * (sin(9.895514204e9*time) + sin(9.901797389e9*time))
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
* Trapezoidal at 64 points a period of the upper tone. The record reruns
* the bench with gear, with half the step, and with reltol 1e-6 in place
* of the default 1e-3.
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
* quoted, or set keeps six digits
set tstep = "9.9148434p"
if tran_half > 0
  set tstep = "4.9574217p"
end
save v(rfout_load) v(source_emf)
tran $tstep 3u 0 $tstep
linearize v(rfout_load) v(source_emf)
wrdata two_tone.dat v(rfout_load) v(source_emf)

* WINDOWS
* the two tone frequencies, then one whole beat period at each level,
* each 0.5 us after its level starts
echo "1574.92e6 1575.92e6" > two_tone_tones.dat
echo "0.5e-6 1.5e-6 -30" > two_tone_windows.dat
echo "2.0e-6 3.0e-6 -25" >> two_tone_windows.dat
.endc
.end
