* cascode gate divider at 0.83 vdd, opened while en is low
.subckt bairo_vcas vdd vcas nsw tap_high tap_low enb vss

* divider switch, 12 fingers of 10 um at L 0.25, n-well at vdd
* About 55 ohm at slow_hot, 4% of the top leg, so vcas moves little with
* the corner. Off, it lets the bottom leg take vcas and both cascodes to vss.
* At L 0.15 the kit's pfet leaks about 44 nA/um at ff, 85 C, 3.5 uA here.
xsw nsw enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.25 w=120 nf=12
+ ad=17.4 as=20.3 pd=123.48 ps=144.06

* 2 + 8 units of about 600 ohm, 0.3 mA from 1.8 V
* The top units are 2.86 um long, which with the switch's 43 ohm at tt puts
* vcas at 0.83 vdd. At 0.80 vdd the main units' drain-source voltage peaked
* at 1.998 V at fast_cold with -25 dBm in high gain; the higher tap raises x
* by 0.05 V and takes 0.05 V off that peak. tap_high and tap_low are the
* mode logic's rails.
xrt1 nsw tap_high vss sky130_fd_pr__res_high_po w=2.85 l=2.86
xrt2 tap_high vcas vss sky130_fd_pr__res_high_po w=2.85 l=2.86
xrb1 vcas nb1 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb2 nb1 nb2 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb3 nb2 nb3 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb4 nb3 nb4 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb5 nb4 nb5 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb6 nb5 nb6 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb7 nb6 tap_low vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb8 tap_low vss vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* bypass, 4 x 9.8 pF: 0.96 kohm x 39 pF is 38 ns at tt
xcb1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends bairo_vcas
