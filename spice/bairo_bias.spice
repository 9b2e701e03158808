* bias mirror for the input device
.subckt bairo_bias iref gate enb vdd vss

* Mb, one finger of M1's 10 um x 0.25 um, own p-well to vss
* 1:42 to M1 gives 7 mA from 200 uA after M1's lower Vds
xmb iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=10 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror node decoupling, 4 pf, keeps Mb noise off the gate
xcm iref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* mirror pull-down, 2 fingers of 5 um, on while en is low
* About 85 ohm at ff, 1.98 V, 85 C, so a reference left on leaves iref and
* M1's gate near 17 mV and the stack off. M1's gate follows through the feed.
xnpd iref enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate feed, about 8 kohm, well above the gate node impedance
xrb iref gate vss sky130_fd_pr__res_high_po w=0.69 l=16

.ends bairo_bias
