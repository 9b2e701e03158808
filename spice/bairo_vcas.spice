* cascode gate divider at 0.8 vdd
.subckt bairo_vcas vdd vcas vss

* 2 + 8 units of about 600 ohm, 0.3 mA from 1.8 V
xrt1 vdd nt1 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrt2 nt1 vcas vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb1 vcas nb1 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb2 nb1 nb2 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb3 nb2 nb3 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb4 nb3 nb4 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb5 nb4 nb5 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb6 nb5 nb6 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb7 nb6 nb7 vss sky130_fd_pr__res_high_po w=2.85 l=4.0
xrb8 nb7 vss vss sky130_fd_pr__res_high_po w=2.85 l=4.0

* bypass, 4 x 9.8 pF: 0.96 kohm x 39 pF is 38 ns at tt
xcb1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcb4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends bairo_vcas
