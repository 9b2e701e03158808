bairo junction
.include $ROOT/spice/bairo_core.spice
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture

* TERMINATIONS
rsrc in 0 50
rload rfout 0 50

* SUPPLY, REFERENCE AND GAIN PIN
vdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 200u
rref vdd iref 1meg
vgain gainsrc 0 {vdd}
rgain gainsrc gain 1k
ven ensrc 0 {vdd}
ren ensrc en 1k

* DRAWN WELLS
* p-well areas (um2) and perimeters (um) of M1 and the split as printed by
* make layout-report; update them with the drawing
.param m1_area = 264.1 m1_perimeter = 70.8
.param split_area = 985.3 split_perimeter = 237.0
vm1well m1_cathode 0 dc 0 ac 1
dm1well 0 m1_cathode sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
+ area={m1_area} pj={m1_perimeter}
vsplitwell split_cathode 0 dc 0 ac 1
dsplitwell 0 split_cathode sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor
+ area={split_area} pj={split_perimeter}

* M1'S DRAIN JUNCTION
* It ties x to src, because M1's bulk is src. A copy of M1, held off with
* its drain at x's bias over src, gives the kit's drain-bulk junction,
* gate edge included, as its operating-point capbd.
vm1drain m1_drain 0 dc 0
xm1drain m1_drain 0 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w=420 nf=42
+ ad=60.9 as=63.8 pd=432.2 ps=452.8

.control
* reverse bias of each well in high gain, from vdd to src and to x
op
let m1_bias = v(pad_vdd) - v(pad_src)
let split_bias = v(pad_vdd) - v(xlna.xcore.x)
set m1_bias = "$&m1_bias"
set split_bias = "$&split_bias"
alter vm1well dc = $m1_bias
alter vsplitwell dc = $split_bias
let m1_drain_bias = v(xlna.xcore.x) - v(pad_src)
set m1_drain_bias = "$&m1_drain_bias"
alter vm1drain dc = $m1_drain_bias
op
let m1_drain_ff = @m.xm1drain.msky130_fd_pr__nfet_01v8[capbd] * 1e15
set m1_drain_ff = "$&m1_drain_ff"

* junction capacitance in fF at that bias, from the admittance at 1575.42 MHz
ac lin 1 1575.42e6 1575.42e6
let m1_well_ff = -imag(i(vm1well)) / (2*pi*1575.42e6) * 1e15
let split_well_ff = -imag(i(vsplitwell)) / (2*pi*1575.42e6) * 1e15
echo "m1_drain_bias_v = $m1_drain_bias"
echo "m1_drain_ff = $m1_drain_ff"
echo "m1_well_bias_v = $m1_bias"
echo "split_well_bias_v = $split_bias"
echo "m1_well_ff = $&m1_well_ff"
echo "split_well_ff = $&split_well_ff"
.endc
.end
