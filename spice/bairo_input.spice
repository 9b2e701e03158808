* input device, gate-source capacitor and input DC block
.subckt bairo_input rfin gate x src vdd vss

* M1, 42 fingers of 10 um in one deep n-well, p-well tied to src
* L 0.25 holds the mirror ratio against the Vds difference to Mb
xm1 x gate src src sky130_fd_pr__nfet_01v8 l=0.25 w=420 nf=42
+ ad=60.9 as=63.8 pd=432.2 ps=452.8

* src damper, about 190 ohm to vss
* Above 8 GHz src resonates with the source coil and the src capacitance,
* and the gate then shows a negative resistance. With longer bonds and a
* longer board via that took high-gain K below 1 near 10 GHz at the cold ss
* corners on the extracted core. In the band the resistor is a small load
* across the 10 ohm reactance of the source coil, for a few hundredths of
* a dB of noise figure.
xrsd src vss vss sky130_fd_pr__res_high_po w=5.73 l=2

* Cex, 0.40 pF: with Cgs sets the input resonance, top plate on src
* Cex lowers the effective fT of M1, which makes over a quarter of the
* output noise at slow_hot, so it is kept small. The price is a larger
* gate swing for a given input power, which the compression bench judges.
xcex src gate sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14

* rfin snubber, 0.08 pF and about 100 ohm to vss
* With a src bond longer than nominal, the gate shows a negative resistance
* near 10 GHz at the ss corners, where the src damper alone no longer holds
* K above 1. The series capacitor keeps the resistor off the input in the
* band. Most of the noise figure that the snubber costs comes from its
* capacitance at the pad, but at 0.04 pF K fell below 1 with every bond
* 50% longer. 100 ohm rather than 210: the noise it adds in the band goes
* with R, while its conductance at 10 GHz falls only from 2.5 to 2.0 mS.
xcsn rfin snub sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xrsn snub vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* DC block, 8 pF: large against Cgs + Cex, bottom plate on rfin
xcdc gate rfin sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends bairo_input
