* input device, gate-source capacitor and input DC block
.subckt bairo_input rfin gate x src vdd vss

* M1, 42 fingers of 10 um in one deep n-well, p-well tied to src
* L 0.25 holds the mirror ratio against the Vds difference to Mb
xm1 x gate src src sky130_fd_pr__nfet_01v8 l=0.25 w=420 nf=42
+ ad=60.9 as=63.8 pd=432.2 ps=452.8

* src damper, two bars, about 50 ohm to vss
* Above 8 GHz src resonates with the source coil and the src capacitance,
* and the gate then shows a negative resistance. The rfin bond's coupling
* to the src bond cancels part of the degeneration there, so with the
* package's bonds one bar of about 100 ohm left high-gain K at 0.89 near
* 12.5 GHz at fast_cold. The second bar holds K above 1 to 30 GHz for
* 0.05 dB of noise figure at slow_hot, less than a larger snubber costs.
* 0.51 um long, as the match's bars.
xrsd1 src vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
xrsd2 src vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* Cex, 0.06 pF: with Cgs sets the input resonance, top plate on src
* Cex lowers the effective fT of M1, so it is kept small. With the pads'
* capacitance across a capacitive core the input resistance follows the
* source coil far more than Cex. At 0.16 pF with the same coils, the noise
* figure at slow_hot was 0.30 dB higher and S21 0.5 dB lower.
xcex src gate sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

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
