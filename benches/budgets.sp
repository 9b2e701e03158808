bairo budgets
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture

* TERMINATIONS
vsrc emf 0 dc 0 ac 1
rsrc emf in 50
rload rfout 0 50

* SUPPLY, REFERENCE, GAIN AND ENABLE PINS
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

.control

* HEADROOM IN HIGH GAIN
* M1 first, then every main cascode unit, one device a line: vds vdsat
op
let vcas_ratio = v(xlna.xcore.vcas)/v(vdd)
print vcas_ratio
let vds = @m.xlna.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xlna.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "$&vds $&vdsat" > headroom.dat
let vds = @m.xlna.xcore.xcascode.xm2a.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xlna.xcore.xcascode.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
echo "$&vds $&vdsat" >> headroom.dat
let vds = @m.xlna.xcore.xcascode.xm2b.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xlna.xcore.xcascode.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
echo "$&vds $&vdsat" >> headroom.dat

* SIGNAL RATIOS IN LOW GAIN
* Peak signal current of M1 at -16 dBm available over its bias, from gm
* and the gate-source phasor, then w Cgs3 abs(Zg3) as the signal on g3
* over the gate-source signal of the steering units.
alter vgain dc = 0
op
let gm = @m.xlna.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[gm]
let bias = @m.xlna.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[id]
ac lin 1 1575.42e6 1575.42e6
let emf = sqrt(8*50*1e-3*10^(-1.6))
let swing = op2.gm * mag(v(xlna.xcore.gate) - v(pad_src)) * emf / op2.bias
let ground = mag(v(xlna.xcore.g3) / (v(xlna.xcore.x) - v(xlna.xcore.g3)))
echo "$&swing $&ground" > signal.dat
.endc
.end
