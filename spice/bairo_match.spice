* tapped-capacitor output match to 50 ohm
.subckt bairo_match drain rfout vss

* C1 0.56 pF and C2 1.79 pF: 50 ohm seen as about 1.2 kohm at the drain
xc1 rfout drain sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xc2 rfout vss sky130_fd_pr__cap_mim_m3_1 w=29.8 l=29.8

.ends bairo_match
