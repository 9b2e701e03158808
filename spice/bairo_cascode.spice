* cascode split, 2 main units to drain and 6 steering units to vdd
.subckt bairo_cascode x vcas g3 drain da db vdd vss

* unit: 20 fingers of 5 um at L 0.25, one deep n-well, p-well tied to x
* The split is set 1:3 by unit count, so every unit is the same device.
* 100 um units take 0.45 pF off node x against 140 um ones, which lowers
* the cascode's share of the noise. Narrower units lose K at slow_cold.
* L 0.25 keeps the drain swing from moving the split in low gain
xm2a da vcas x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm2b db vcas x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38

* drain stoppers, about 45 ohm in all
* They damp the negative drain resistance that the high-gain stack shows
* from 4 to 10 GHz. With every bond 50% longer than nominal, the extracted
* stack without them falls to K 0.18 at slow_cold. They cost up to 0.6 dB
* of high-gain S21 (slow_hot). Each bar carries 1.75 mA, 0.3 mA/um.
xrda1 da drain vss sky130_fd_pr__res_high_po w=5.73 l=1.9
xrda2 da drain vss sky130_fd_pr__res_high_po w=5.73 l=1.9
xrdb1 db drain vss sky130_fd_pr__res_high_po w=5.73 l=1.9
xrdb2 db drain vss sky130_fd_pr__res_high_po w=5.73 l=1.9

* steering units, off while g3 is at vss
xm3a vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm3b vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm3c vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm3d vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm3e vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38
xm3f vdd g3 x x sky130_fd_pr__nfet_01v8 l=0.25 w=100 nf=20
+ ad=14.5 as=15.95 pd=105.8 ps=116.38

.ends bairo_cascode
