* gain and enable buffers, steering gate driver and pin pulls
.subckt bairo_mode gain en vcas g3 enb gainb gainbuf tap_high tap_low vdd vss

* LOGIC RAILS
* The gain buffer and the g3 driver run between the divider's taps, about
* 0.92 and 0.10 of vdd, and the enable inverter pulls enb down to the lower
* tap. With rail-to-rail logic every inverter, the divider switch and the
* steering units sit at the full supply, which is 1.98 V at fast_cold, above
* the 1.95 V rating, and supply bounce under a blocker adds to it. The taps
* leave every device at least 0.16 V under the supply. Both taps fall to vss
* while en is low, so the gain buffer then has no supply, whatever the level
* of an open gain pin.

* gain buffer
xn1 gainb gain tap_low vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 gainb gain tap_high vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 gainbuf gainb tap_low vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 gainbuf gainb tap_high vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* g3 driver from vcas to the lower tap, n-well at vdd
* In high gain g3 sits at the lower tap, 0.17 to 0.21 V, and M3 is still
* off: x is at least 0.40 V at every corner. p3 is 12 um: with its gate
* only down to the lower tap, at 8 um it charged g3 so slowly that vcas was
* still 5.3 mV off 500 ns after a falling gain edge at slow_cold.
xn3 g3 gainbuf tap_low vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3 g3 gainbuf vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* enable inverter, 2 um and 4 um
* enb drives the divider switch, the mirror pull-down and the g3 hold,
* about 0.3 pF in all, in a few ns. Its pfet keeps vdd, so enb holds the
* switch off once the taps have fallen.
xn4 enb en tap_low vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* g3 hold, 2 fingers of 2 um, on while en is low
* In low gain p3 keeps g3 on vcas, which falls slowly through the divider's
* bottom leg and then only to about p3's threshold. This device takes g3 to
* vss in either gain state, so the steering units cannot charge x.
xn5 g3 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* PIN PULLS
* en pull-down, about 56 kohm: an open en powers the LNA down. 32 uA from
* an en driven high at 1.8 V. A poly resistor rather than a MOS, because
* with its gate at vdd a MOS would sit at the full supply.
xren en vss vss sky130_fd_pr__res_high_po w=0.35 l=54

* gain pull-up from the upper tap, about 1 uA, on only while en is high
* An open gain pin then reads high gain. Its gate on enb keeps it off while
* en is low, when a gain pin driven high would otherwise feed the divider.
xpgain gain enb tap_high vdd sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RF ground of g3, 12 pF: under 12 ohm at 1.575 GHz against Cgs3
xcg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77

.ends bairo_mode
