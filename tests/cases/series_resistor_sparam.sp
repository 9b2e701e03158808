series resistor between the ports on the sparam bench grid
* 945 points from 9 f0/150 to 953 f0/150, so 1575.42 MHz is point 142.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
rseries rfin rfout 50

.control
let Rbase = 50
sp lin 945 94.5252e6 10009.1684e6
wrs2p hg.s2p
sp lin 52 1559e6 1610e6
wrs2p hg_band.s2p
sp lin 2001 10e9 30e9
wrs2p hg_wide.s2p
alter rseries 100
sp lin 945 94.5252e6 10009.1684e6
wrs2p lg.s2p
sp lin 52 1559e6 1610e6
wrs2p lg_band.s2p
sp lin 2001 10e9 30e9
wrs2p lg_wide.s2p
.endc
.end
