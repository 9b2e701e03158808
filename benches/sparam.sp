bairo sparam
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/spice/bairo_match.spice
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

* PORTS
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

* SUPPLY, REFERENCE AND GAIN PIN
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* SWEEP
* 0.1 to 10 GHz, or to 30 GHz for the wideband stability record
* The package puts the source resonance at 12 to 15 GHz, above the 10 GHz
* sweep, so 10 to 30 GHz is swept again in both modes on a 10 MHz grid.
.param sweep_wide = 0
.csparam sweep_wide = {sweep_wide}

.control
let Rbase = 50

* 1575.42 MHz sits on grid point 141 of a 10.5028 MHz grid. The band from
* BeiDou B1 to GLONASS G1 is swept again at 1 MHz, edges included.
set points = 945
set stop = "10009.1684e6"
if sweep_wide > 0
  set points = 2849
  set stop = "30006.4996e6"
end
sp lin $points 94.5252e6 $stop
wrs2p hg.s2p
sp lin 52 1559e6 1610e6
wrs2p hg_band.s2p
sp lin 2001 10e9 30e9
wrs2p hg_wide.s2p
alter vgain dc = 0
sp lin $points 94.5252e6 $stop
wrs2p lg.s2p
sp lin 52 1559e6 1610e6
wrs2p lg_band.s2p
sp lin 2001 10e9 30e9
wrs2p lg_wide.s2p
.endc
.end
