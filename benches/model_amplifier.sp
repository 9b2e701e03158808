bairo model amplifier
* The model command puts the corner's header and the netlist under test
* above this line.
.include $ROOT/spice/bairo_lna.spice
.include $ROOT/benches/fixture.spice

xlna pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss bairo_lna
xfix in 0 rfout iref gain en vdd vddio 0
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ bairo_fixture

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

.control
let Rbase = 50

* DRAIN AND SRC PAD BIAS, FOR THE PORTS DECK
op
let drain_bias = v(pad_drain)
let source_bias = v(pad_src)
echo "hg $&drain_bias $&source_bias" >> pad_bias.dat

* 1575.42 MHz is the middle point
sp lin 3 1574.42e6 1576.42e6
wrs2p hg.s2p
alter vgain dc = 0
op
let drain_bias = v(pad_drain)
let source_bias = v(pad_src)
echo "lg $&drain_bias $&source_bias" >> pad_bias.dat
sp lin 3 1574.42e6 1576.42e6
wrs2p lg.s2p
.endc
.end
