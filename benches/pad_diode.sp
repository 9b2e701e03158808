bairo pad diode
* typed out by benches/pad_diode.py
.include $ROOT/benches/fixture.spice

* KIT DEVICES AND THE TWO-PART COPIES
* The pw2nd diode runs from vssio to the pad, so the pad is its cathode,
* and the pd2nw diode runs from the pad to vddio, so the pad is its anode.
* Each pair is driven by one source through an ammeter a device. The
* biases run from 3 V reverse to past each sidewall's forward-bias knee
* (0.15 V for pw2nd, 0.5 V for pd2nw).

* PW2ND
vpw2nd_sweep pw2nd_sweep 0 dc 0
vpw2nd_kit0 pw2nd_sweep pw2nd_kit0 0
vpw2nd_copy0 pw2nd_sweep pw2nd_copy0 0
xpw2nd_kit0 0 pw2nd_kit0 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy0 0 pw2nd_copy0 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias1 pw2nd_bias1 0 dc 3 ac 1
vpw2nd_kit1 pw2nd_bias1 pw2nd_kit1 0
vpw2nd_copy1 pw2nd_bias1 pw2nd_copy1 0
xpw2nd_kit1 0 pw2nd_kit1 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy1 0 pw2nd_copy1 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias2 pw2nd_bias2 0 dc 1 ac 1
vpw2nd_kit2 pw2nd_bias2 pw2nd_kit2 0
vpw2nd_copy2 pw2nd_bias2 pw2nd_copy2 0
xpw2nd_kit2 0 pw2nd_kit2 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy2 0 pw2nd_copy2 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias3 pw2nd_bias3 0 dc 0.3 ac 1
vpw2nd_kit3 pw2nd_bias3 pw2nd_kit3 0
vpw2nd_copy3 pw2nd_bias3 pw2nd_copy3 0
xpw2nd_kit3 0 pw2nd_kit3 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy3 0 pw2nd_copy3 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias4 pw2nd_bias4 0 dc 0 ac 1
vpw2nd_kit4 pw2nd_bias4 pw2nd_kit4 0
vpw2nd_copy4 pw2nd_bias4 pw2nd_copy4 0
xpw2nd_kit4 0 pw2nd_kit4 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy4 0 pw2nd_copy4 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias5 pw2nd_bias5 0 dc -0.1 ac 1
vpw2nd_kit5 pw2nd_bias5 pw2nd_kit5 0
vpw2nd_copy5 pw2nd_bias5 pw2nd_copy5 0
xpw2nd_kit5 0 pw2nd_kit5 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy5 0 pw2nd_copy5 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias6 pw2nd_bias6 0 dc -0.3 ac 1
vpw2nd_kit6 pw2nd_bias6 pw2nd_kit6 0
vpw2nd_copy6 pw2nd_bias6 pw2nd_copy6 0
xpw2nd_kit6 0 pw2nd_kit6 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy6 0 pw2nd_copy6 bairo_pw2nd_11v0 area=50 perim=102
vpw2nd_bias7 pw2nd_bias7 0 dc -0.5 ac 1
vpw2nd_kit7 pw2nd_bias7 pw2nd_kit7 0
vpw2nd_copy7 pw2nd_bias7 pw2nd_copy7 0
xpw2nd_kit7 0 pw2nd_kit7 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xpw2nd_copy7 0 pw2nd_copy7 bairo_pw2nd_11v0 area=50 perim=102

* PD2NW
vpd2nw_sweep pd2nw_sweep 0 dc 0
vpd2nw_kit0 pd2nw_sweep pd2nw_kit0 0
vpd2nw_copy0 pd2nw_sweep pd2nw_copy0 0
xpd2nw_kit0 pd2nw_kit0 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy0 pd2nw_copy0 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias1 pd2nw_bias1 0 dc -3 ac 1
vpd2nw_kit1 pd2nw_bias1 pd2nw_kit1 0
vpd2nw_copy1 pd2nw_bias1 pd2nw_copy1 0
xpd2nw_kit1 pd2nw_kit1 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy1 pd2nw_copy1 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias2 pd2nw_bias2 0 dc -1 ac 1
vpd2nw_kit2 pd2nw_bias2 pd2nw_kit2 0
vpd2nw_copy2 pd2nw_bias2 pd2nw_copy2 0
xpd2nw_kit2 pd2nw_kit2 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy2 pd2nw_copy2 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias3 pd2nw_bias3 0 dc 0 ac 1
vpd2nw_kit3 pd2nw_bias3 pd2nw_kit3 0
vpd2nw_copy3 pd2nw_bias3 pd2nw_copy3 0
xpd2nw_kit3 pd2nw_kit3 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy3 pd2nw_copy3 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias4 pd2nw_bias4 0 dc 0.3 ac 1
vpd2nw_kit4 pd2nw_bias4 pd2nw_kit4 0
vpd2nw_copy4 pd2nw_bias4 pd2nw_copy4 0
xpd2nw_kit4 pd2nw_kit4 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy4 pd2nw_copy4 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias5 pd2nw_bias5 0 dc 0.5 ac 1
vpd2nw_kit5 pd2nw_bias5 pd2nw_kit5 0
vpd2nw_copy5 pd2nw_bias5 pd2nw_copy5 0
xpd2nw_kit5 pd2nw_kit5 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy5 pd2nw_copy5 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias6 pd2nw_bias6 0 dc 0.6 ac 1
vpd2nw_kit6 pd2nw_bias6 pd2nw_kit6 0
vpd2nw_copy6 pd2nw_bias6 pd2nw_copy6 0
xpd2nw_kit6 pd2nw_kit6 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy6 pd2nw_copy6 0 bairo_pd2nw_11v0 area=50 perim=102
vpd2nw_bias7 pd2nw_bias7 0 dc 0.7 ac 1
vpd2nw_kit7 pd2nw_bias7 pd2nw_kit7 0
vpd2nw_copy7 pd2nw_bias7 pd2nw_copy7 0
xpd2nw_kit7 pd2nw_kit7 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
xpd2nw_copy7 pd2nw_copy7 0 bairo_pd2nw_11v0 area=50 perim=102

* LARGE SWING
* 1 V peak at 1575.42 MHz from 50 ohm, so the pw2nd copy passes its
* sidewall's forward-bias knee every period.
vswing swing 0 sin(0 2 1575.42e6)
rswing swing pad 50
rload pad 0 50
xswing 0 pad bairo_pw2nd_11v0 area=50 perim=102

.control
* A copy carries gmin twice, 3 pA more at 3 V reverse, so the difference
* is taken over a floor of 10 nA.
dc vpw2nd_sweep -0.75 3 0.01
let pw2nd_error = maximum(abs(i(vpw2nd_kit0) - i(vpw2nd_copy0))/(abs(i(vpw2nd_kit0)) + 1e-8))
dc vpd2nw_sweep -3 0.75 0.01
let pd2nw_error = maximum(abs(i(vpd2nw_kit0) - i(vpd2nw_copy0))/(abs(i(vpd2nw_kit0)) + 1e-8))
let current_error = max(dc1.pw2nd_error, pd2nw_error)
print current_error

ac lin 1 1575.42e6 1575.42e6
let kit_c = vector(14)
let copy_c = vector(14)
let kit_c[0] = imag(i(vpw2nd_kit1))
let copy_c[0] = imag(i(vpw2nd_copy1))
let kit_c[1] = imag(i(vpw2nd_kit2))
let copy_c[1] = imag(i(vpw2nd_copy2))
let kit_c[2] = imag(i(vpw2nd_kit3))
let copy_c[2] = imag(i(vpw2nd_copy3))
let kit_c[3] = imag(i(vpw2nd_kit4))
let copy_c[3] = imag(i(vpw2nd_copy4))
let kit_c[4] = imag(i(vpw2nd_kit5))
let copy_c[4] = imag(i(vpw2nd_copy5))
let kit_c[5] = imag(i(vpw2nd_kit6))
let copy_c[5] = imag(i(vpw2nd_copy6))
let kit_c[6] = imag(i(vpw2nd_kit7))
let copy_c[6] = imag(i(vpw2nd_copy7))
let kit_c[7] = imag(i(vpd2nw_kit1))
let copy_c[7] = imag(i(vpd2nw_copy1))
let kit_c[8] = imag(i(vpd2nw_kit2))
let copy_c[8] = imag(i(vpd2nw_copy2))
let kit_c[9] = imag(i(vpd2nw_kit3))
let copy_c[9] = imag(i(vpd2nw_copy3))
let kit_c[10] = imag(i(vpd2nw_kit4))
let copy_c[10] = imag(i(vpd2nw_copy4))
let kit_c[11] = imag(i(vpd2nw_kit5))
let copy_c[11] = imag(i(vpd2nw_copy5))
let kit_c[12] = imag(i(vpd2nw_kit6))
let copy_c[12] = imag(i(vpd2nw_copy6))
let kit_c[13] = imag(i(vpd2nw_kit7))
let copy_c[13] = imag(i(vpd2nw_copy7))
let capacitance_error = maximum(abs(kit_c - copy_c)/abs(kit_c))
print capacitance_error

tran 5p 10n 0 5p
let swing_peak = maximum(abs(v(pad)))
print swing_peak
.endc
.end
