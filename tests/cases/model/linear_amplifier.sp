linear amplifier between 50 ohm ports, S-parameters in both modes
.include values.spice
.include linear_core.spice
.include linear_match.spice
.include linear_fixture.spice
.param lowgain = 0

xcore pad_rfin pad_src pad_drain linear_core share={lowgain ? share_lg : share_hg}
+ output_g={lowgain ? output_g_lg : output_g_hg} output_c={lowgain ? output_c_lg : output_c_hg}
xmatch pad_drain pad_rfout pad_rfgnd linear_match
xfix in 0 rfout 0 0 pad_rfin pad_src pad_drain pad_rfout pad_rfgnd 0 linear_fixture

* PORTS
vin in 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50

* 1575.42 MHz is the middle point
sp lin 3 1574.42e6 1576.42e6
wrs2p hg.s2p
alterparam lowgain = 1
reset
sp lin 3 1574.42e6 1576.42e6
wrs2p lg.s2p
.endc
.end
