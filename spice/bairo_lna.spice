* amplifier core and output match
.subckt bairo_lna rfin src drain rfout iref gain vdd vss
xcore rfin src drain iref gain vdd vss bairo_core
xmatch drain rfout vss bairo_match
.ends bairo_lna
