bairo pad diode
.include $ROOT/benches/fixture.spice

* KIT DEVICE AND THE TWO-PART COPY
* The pw2nd diode runs from vssio to the pad, so the pad is its cathode and
* a positive pad voltage is reverse bias. Each pair is driven by one source
* through an ammeter a device.

* CURRENT, SWEPT FROM 0.75 V FORWARD TO 3 V REVERSE
vsweep sweep 0 dc 0
vkit0 sweep kit0 0
vcopy0 sweep copy0 0
xkit0 0 kit0 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy0 0 copy0 bairo_pw2nd_11v0 area=50 perim=102

* CAPACITANCE FROM 3 V REVERSE TO 0.5 V FORWARD
* The last three sit above the sidewall's forward-bias knee near 0.15 V.
vbias1 bias1 0 dc 3 ac 1
vkit1 bias1 kit1 0
vcopy1 bias1 copy1 0
xkit1 0 kit1 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy1 0 copy1 bairo_pw2nd_11v0 area=50 perim=102
vbias2 bias2 0 dc 1 ac 1
vkit2 bias2 kit2 0
vcopy2 bias2 copy2 0
xkit2 0 kit2 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy2 0 copy2 bairo_pw2nd_11v0 area=50 perim=102
vbias3 bias3 0 dc 0.3 ac 1
vkit3 bias3 kit3 0
vcopy3 bias3 copy3 0
xkit3 0 kit3 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy3 0 copy3 bairo_pw2nd_11v0 area=50 perim=102
vbias4 bias4 0 dc 0 ac 1
vkit4 bias4 kit4 0
vcopy4 bias4 copy4 0
xkit4 0 kit4 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy4 0 copy4 bairo_pw2nd_11v0 area=50 perim=102
vbias5 bias5 0 dc -0.1 ac 1
vkit5 bias5 kit5 0
vcopy5 bias5 copy5 0
xkit5 0 kit5 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy5 0 copy5 bairo_pw2nd_11v0 area=50 perim=102
vbias6 bias6 0 dc -0.3 ac 1
vkit6 bias6 kit6 0
vcopy6 bias6 copy6 0
xkit6 0 kit6 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy6 0 copy6 bairo_pw2nd_11v0 area=50 perim=102
vbias7 bias7 0 dc -0.5 ac 1
vkit7 bias7 kit7 0
vcopy7 bias7 copy7 0
xkit7 0 kit7 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
xcopy7 0 copy7 bairo_pw2nd_11v0 area=50 perim=102

* LARGE SWING
* 1 V peak at 1575.42 MHz from 50 ohm, so the copy passes the sidewall's
* forward-bias knee every period.
vswing swing 0 sin(0 2 1575.42e6)
rswing swing pad 50
rload pad 0 50
xswing 0 pad bairo_pw2nd_11v0 area=50 perim=102

.control
dc vsweep -0.75 3 0.01
* The copy carries gmin twice, 3 pA more at 3 V reverse, so the difference
* is taken over a floor of 10 nA.
let current_error = maximum(abs(i(vkit0) - i(vcopy0))/(abs(i(vkit0)) + 1e-8))
print current_error

ac lin 1 1575.42e6 1575.42e6
let kit_c = vector(7)
let copy_c = vector(7)
let kit_c[0] = imag(i(vkit1))
let copy_c[0] = imag(i(vcopy1))
let kit_c[1] = imag(i(vkit2))
let copy_c[1] = imag(i(vcopy2))
let kit_c[2] = imag(i(vkit3))
let copy_c[2] = imag(i(vcopy3))
let kit_c[3] = imag(i(vkit4))
let copy_c[3] = imag(i(vcopy4))
let kit_c[4] = imag(i(vkit5))
let copy_c[4] = imag(i(vcopy5))
let kit_c[5] = imag(i(vkit6))
let copy_c[5] = imag(i(vcopy6))
let kit_c[6] = imag(i(vkit7))
let copy_c[6] = imag(i(vcopy7))
let capacitance_error = maximum(abs(kit_c - copy_c)/abs(kit_c))
print capacitance_error

tran 5p 10n 0 5p
let swing_peak = maximum(abs(v(pad)))
print swing_peak
.endc
.end
