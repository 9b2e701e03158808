* tapped-capacitor output match to 50 ohm
.subckt bairo_match drain rfout rfgnd

* C1 0.48 pF and C2 0.65 pF: with the rfout and rfgnd bonds, 50 ohm is
* seen as about 1.0 kohm at the drain
* C1's bottom plate, with the larger capacitance to the substrate, is on
* rfout. On the drain it detuned the load tank and cost 0.15 to 0.19 dB of
* high-gain S21 at tt and the slow corners. C2's is on the return side.
xc1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xc2 rfout shunt sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* C2 RETURN, 8 x 100 ohm
* About 12.5 ohm in series with C2 damps its resonance with the rfgnd bonds
* at 5.3 to 6.1 GHz. With every bond 50% longer than nominal, the extracted
* stack keeps K at 1.37 at fast_cold with 8 bars, and at 1.06 with 12.
* 0.51 um long, because Magic reads a 0.5 um body back as 0.34 um.
xrs1 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs2 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs3 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs4 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs5 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs6 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs7 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51
xrs8 shunt rfgnd rfgnd sky130_fd_pr__res_high_po w=5.73 l=0.51

* output load, about 2.1 kohm
* Keeps abs(delta) near 0.94 at 100 MHz, where the DC-blocked output is
* otherwise lossless, for about 0.1 dB of S21.
xrl rfout rfgnd rfgnd sky130_fd_pr__res_high_po w=2.85 l=17

.ends bairo_match
