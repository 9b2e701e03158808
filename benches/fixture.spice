* board and package around the amplifier
* Each coil is an ideal inductor with a fixed series resistor for its Q at
* 1575.42 MHz, so its Q rises with frequency. Keep it so: this is the
* pessimistic case for the stability rows.
.subckt bairo_fixture in rfin src srcret drain vdd gnd
+ lg=8.87n ls=1.84n ld=15.3n

* gate coil, off chip, Q 30
lg in ng {lg}
rlg ng rfin {9.898656e9*lg/30}

* input pad
cpad rfin gnd 200f

* source coil, Q 10, returned through srcret
lls src ns {ls}
rls ns srcret {9.898656e9*ls/10}

* load coil, Q 10
lld vdd nd {ld}
rld nd drain {9.898656e9*ld/10}
.ends bairo_fixture
