* amplifier core and output match
.subckt bairo_lna rfin src drain rfout rfgnd iref gain en vdd vss
xcore rfin src drain iref gain en vdd vss bairo_core
xmatch drain rfout rfgnd bairo_match
.ends bairo_lna
