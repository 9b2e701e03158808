bairo noise
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture srf_scale={srf_scale} bond_scale={bond_scale}
+ via_paddle={via_paddle} via_rfgnd={via_rfgnd}
+ lg_scale={lg_scale} ls_scale={ls_scale} ld_scale={ld_scale}

* SRF, BOND, VIA AND COIL FACTORS
* the typical coil, package and board, changed only by the recorded runs
.param srf_scale = 1 bond_scale = 1 via_paddle = 0 via_rfgnd = 0.1n
.param lg_scale = 1 ls_scale = 1 ld_scale = 1

* TERMINATIONS
* Port sources make no noise in ngspice, so the source is a plain
* source behind a noisy 50 ohm resistor and the load is silent.
vsrc emf 0 dc 0 ac 1
rsrc emf in 50
rload rfout 0 50 noisy=0

* SUPPLY, REFERENCE AND GAIN PIN
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

.control
set wr_singlescale
set wr_vecnames

* BAND
* 20 MHz steps from 995.42 MHz put 1575.42 MHz on the 30th point.
noise v(rfout) vsrc lin 61 995.42e6 2195.42e6
setplot noise1
wrdata noise.dat inoise_spectrum

* CONTRIBUTORS
* The last argument keeps every generator's spectrum for the breakdown. It
* runs on three points only, because the spectra of the whole band fill megabytes.
noise v(rfout) vsrc lin 3 1565.42e6 1585.42e6 1
setplot noise3
wrdata noise_sources.dat all

* GNSS BAND
* 1559 to 1610 MHz at 1 MHz, edges included
noise v(rfout) vsrc lin 52 1559e6 1610e6
setplot noise5
wrdata noise_band.dat inoise_spectrum
.endc
.end
