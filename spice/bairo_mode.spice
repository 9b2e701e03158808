* gain and enable buffers and steering gate driver
.subckt bairo_mode gain en vcas g3 enb gainb gainbuf vdd vss

* input buffer at vdd
xn1 gainb gain vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 gainb gain vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 gainbuf gainb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 gainbuf gainb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* g3 driver supplied from vcas, n-well at vdd
xn3 g3 gainbuf vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xp3 g3 gainbuf vcas vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* enable buffer at vdd, 2 um and 4 um
* enb drives the divider switch, the mirror pull-down and the g3 hold,
* about 0.3 pF in all, in a few ns.
xn4 enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* g3 hold, 2 fingers of 2 um, on while en is low
* In low gain p3 keeps g3 on vcas, which falls slowly through the divider's
* bottom leg and then only to about p3's threshold. This device takes g3 to
* vss in either gain state, so the steering units cannot charge x.
xn5 g3 enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* RF ground of g3, 12 pF: under 12 ohm at 1.575 GHz against Cgs3
xcg3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=77 l=77

.ends bairo_mode
