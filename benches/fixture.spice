* board and package around the amplifier

* mutual inductance of two parallel bonds of one length, both in mm
.func bond_mutual(length, distance) {0.2n*length*(log(length/distance + sqrt(1 + (length/distance)**2)) - sqrt(1 + (distance/length)**2) + distance/length)}

* Each coil is an ideal inductor with a fixed series resistor for its Q at
* 1575.42 MHz, so its Q rises with frequency. Keep it so: this is the
* pessimistic case for the stability rows.
.subckt bairo_fixture in srcret rfout iref gain en vdd vddio board
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ lg=6.8n srf=4.8g srf_scale=1 ls=0.45n ld=14.6n bond_scale=1 via_paddle=0 via_rfgnd=0.1n
+ lg_scale=1 ls_scale=1 ld_scale=1

* GATE COIL, Q 30
* Coilcraft 0402CS-6N8, SRF at least 4.8 GHz (Chip Inductors 0402CS Series,
* electrical specifications table), modelled at that minimum. The
* self-resonance is a capacitor across the coil and its Q resistor.
lg in gate_coil {lg*lg_scale}
rlg gate_coil lead_rfin {9.898656e9*lg*lg_scale/30}
clg in lead_rfin {1/(lg*lg_scale*pow(6.283185*srf*srf_scale, 2))}

* PADS
* rfin and rfout are the kit's analog pad with minimal ESD, the pad's
* vssio on board ground and vddio from the board. rfin keeps the 200 fF of
* pad metal beside its diodes. Every other pad is a 60 x 60 um metal-5 bond
* pad with no diode: src and rfgnd are ground returns, and a drain diode to
* vddio would conduct whenever vddio is below vdd.
xpad_rfin pad_rfin pad_vss board vddio bairo_pad_esd metal=200f
xpad_rfout pad_rfout pad_vss board vddio bairo_pad_esd
xpad_src pad_src pad_vss bairo_pad
xpad_drain pad_drain pad_vss bairo_pad
xpad_rfgnd pad_rfgnd pad_vss bairo_pad
xpad_iref pad_iref pad_vss bairo_pad
xpad_gain pad_gain pad_vss bairo_pad
xpad_en pad_en pad_vss bairo_pad
xpad_vdd pad_vdd pad_vss bairo_pad

* SOURCE COIL, Q 10
* src bonds to lead 16, on the side next to rfin's lead 2, so the two bonds
* cross at right angles and share no mutual inductance. Beside lead 3 the
* rfin bond's coupling (0.093 nH) cancelled part of the degeneration and of
* the damping of the source resonance. The src bond and the board's part of
* the coil (ls, a printed coil and the ground via beside the src lead) are
* one lumped coil of Q 10, like the load coil, so the src bond has no
* instance of its own below. ls is 0.45 nH: the pads' capacitance across
* the capacitive core divides its input resistance by about 1.6, and the
* 0.1 nH of via alone left S11 above -10 dB in the band.
lls pad_src source_coil {ls*ls_scale + 1n*bond_scale}
rls source_coil srcret {9.898656e9*(ls*ls_scale + 1n*bond_scale)/10}

* LOAD COIL, Q 10
* Tuned once with C1 and C2 on the extracted core and match, for the
* high-gain S21 of the worst corner (slow_hot), then frozen. With the 1 nH
* drain bond the load is 15.6 nH.
lld vdd load_coil {ld*ld_scale}
rld load_coil lead_drain {9.898656e9*ld*ld_scale/10}

* The coils' scale factors and srf_scale, bond_scale and the vias are for
* recorded runs only: the frozen values are the defaults above.

* BOARD VIAS
* The paddle's vias and the via beside the rfgnd lead. The paddle is taken
* as board ground unless a recorded run sets via_paddle. Never name a node
* here gnd: ngspice takes it as node 0 even inside a subcircuit, and the via
* below it would be shorted.
lvia_paddle paddle board {via_paddle}
lvia_rfgnd lead_rfgnd board {via_rfgnd}

* BOND WIRES
* 25 um gold, 1 nH/mm from T. Hirano, "Evaluation and Extraction of
* Equivalent Circuit Parameters for GSG-Type Bonding Wires Using
* Electromagnetic Simulator", IEICE Trans. Electron. E105-C(11), 2022,
* abstract. 20 ohm/m is the DC figure for 1-mil gold in Microwaves101, "Wire
* Transmission Lines", section "Resistive loss of a wirebond", kept at every
* frequency because it damps least. Every pad but src bonds to its own lead
* with 1.0 mm of wire (vdd to two leads), written lead to pad.
lrfin lead_rfin rfin_wire {1n*bond_scale}
rrfin rfin_wire pad_rfin {20m*bond_scale}
ldrain lead_drain drain_wire {1n*bond_scale}
rdrain drain_wire pad_drain {20m*bond_scale}
lrfout rfout rfout_wire {1n*bond_scale}
rrfout rfout_wire pad_rfout {20m*bond_scale}
liref iref iref_wire {1n*bond_scale}
riref iref_wire pad_iref {20m*bond_scale}
lgain gain gain_wire {1n*bond_scale}
rgain gain_wire pad_gain {20m*bond_scale}
len en en_wire {1n*bond_scale}
ren en_wire pad_en {20m*bond_scale}
lvdd1 vdd vdd_wire1 {1n*bond_scale}
rvdd1 vdd_wire1 pad_vdd {20m*bond_scale}
lvdd2 vdd vdd_wire2 {1n*bond_scale}
rvdd2 vdd_wire2 pad_vdd {20m*bond_scale}

* RFGND BONDS
* Two 1 mm wires on lead 9, side by side at 0.1 mm.
lrfgnd1 lead_rfgnd rfgnd_wire1 {1n*bond_scale}
rrfgnd1 rfgnd_wire1 pad_rfgnd {20m*bond_scale}
lrfgnd2 lead_rfgnd rfgnd_wire2 {1n*bond_scale}
rrfgnd2 rfgnd_wire2 pad_rfgnd {20m*bond_scale}

* VSS DOWN-BONDS
* Eight 0.5 mm bonds side by side at 0.1 mm, which act as about 140 pH
* with their coupling rather than 62 pH.
lvss1 paddle vss_wire1 {0.5n*bond_scale}
rvss1 vss_wire1 pad_vss {10m*bond_scale}
lvss2 paddle vss_wire2 {0.5n*bond_scale}
rvss2 vss_wire2 pad_vss {10m*bond_scale}
lvss3 paddle vss_wire3 {0.5n*bond_scale}
rvss3 vss_wire3 pad_vss {10m*bond_scale}
lvss4 paddle vss_wire4 {0.5n*bond_scale}
rvss4 vss_wire4 pad_vss {10m*bond_scale}
lvss5 paddle vss_wire5 {0.5n*bond_scale}
rvss5 vss_wire5 pad_vss {10m*bond_scale}
lvss6 paddle vss_wire6 {0.5n*bond_scale}
rvss6 vss_wire6 pad_vss {10m*bond_scale}
lvss7 paddle vss_wire7 {0.5n*bond_scale}
rvss7 vss_wire7 pad_vss {10m*bond_scale}
lvss8 paddle vss_wire8 {0.5n*bond_scale}
rvss8 vss_wire8 pad_vss {10m*bond_scale}

* COUPLING OF NEIGHBOURING BONDS
* Every pair of bonds on one side of the package, by the mutual inductance
* of parallel straight filaments of equal length at the lead pitch (F. W.
* Grover, Inductance Calculations, chapter on parallel straight filaments
* of equal length), with the bond lengths scaled by bond_scale. Bonds on
* different sides cross at right angles and do not couple. The down-bonds
* are coupled among themselves only: they leave the die below the lead
* bonds' line, and their coupling to the lead bonds is not modelled.
* BEGIN COUPLING, typed out by benches/downbond_coupling.py
kiref_gain liref lgain {bond_mutual(1*bond_scale, 0.5)/sqrt((1n*bond_scale)*(1n*bond_scale))}
kiref_en liref len {bond_mutual(1*bond_scale, 1)/sqrt((1n*bond_scale)*(1n*bond_scale))}
kgain_en lgain len {bond_mutual(1*bond_scale, 0.5)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfgnd1_rfgnd2 lrfgnd1 lrfgnd2 {bond_mutual(1*bond_scale, 0.1)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfgnd1_rfout lrfgnd1 lrfout {bond_mutual(1*bond_scale, 0.55)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfgnd1_drain lrfgnd1 ldrain {bond_mutual(1*bond_scale, 1.55)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfgnd2_rfout lrfgnd2 lrfout {bond_mutual(1*bond_scale, 0.45)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfgnd2_drain lrfgnd2 ldrain {bond_mutual(1*bond_scale, 1.45)/sqrt((1n*bond_scale)*(1n*bond_scale))}
krfout_drain lrfout ldrain {bond_mutual(1*bond_scale, 1)/sqrt((1n*bond_scale)*(1n*bond_scale))}
kvdd1_vdd2 lvdd1 lvdd2 {bond_mutual(1*bond_scale, 0.5)/sqrt((1n*bond_scale)*(1n*bond_scale))}
kvdd1_ls lvdd1 lls {-bond_mutual(1*bond_scale, 1.5)/sqrt((1n*bond_scale)*(ls*ls_scale + 1n*bond_scale))}
kvdd2_ls lvdd2 lls {-bond_mutual(1*bond_scale, 1)/sqrt((1n*bond_scale)*(ls*ls_scale + 1n*bond_scale))}
kvss1_vss2 lvss1 lvss2 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss3 lvss1 lvss3 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss4 lvss1 lvss4 {bond_mutual(0.5*bond_scale, 0.3)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss5 lvss1 lvss5 {bond_mutual(0.5*bond_scale, 0.4)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss6 lvss1 lvss6 {bond_mutual(0.5*bond_scale, 0.5)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss7 lvss1 lvss7 {bond_mutual(0.5*bond_scale, 0.6)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss1_vss8 lvss1 lvss8 {bond_mutual(0.5*bond_scale, 0.7)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss3 lvss2 lvss3 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss4 lvss2 lvss4 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss5 lvss2 lvss5 {bond_mutual(0.5*bond_scale, 0.3)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss6 lvss2 lvss6 {bond_mutual(0.5*bond_scale, 0.4)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss7 lvss2 lvss7 {bond_mutual(0.5*bond_scale, 0.5)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss2_vss8 lvss2 lvss8 {bond_mutual(0.5*bond_scale, 0.6)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss3_vss4 lvss3 lvss4 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss3_vss5 lvss3 lvss5 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss3_vss6 lvss3 lvss6 {bond_mutual(0.5*bond_scale, 0.3)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss3_vss7 lvss3 lvss7 {bond_mutual(0.5*bond_scale, 0.4)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss3_vss8 lvss3 lvss8 {bond_mutual(0.5*bond_scale, 0.5)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss4_vss5 lvss4 lvss5 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss4_vss6 lvss4 lvss6 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss4_vss7 lvss4 lvss7 {bond_mutual(0.5*bond_scale, 0.3)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss4_vss8 lvss4 lvss8 {bond_mutual(0.5*bond_scale, 0.4)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss5_vss6 lvss5 lvss6 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss5_vss7 lvss5 lvss7 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss5_vss8 lvss5 lvss8 {bond_mutual(0.5*bond_scale, 0.3)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss6_vss7 lvss6 lvss7 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss6_vss8 lvss6 lvss8 {bond_mutual(0.5*bond_scale, 0.2)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
kvss7_vss8 lvss7 lvss8 {bond_mutual(0.5*bond_scale, 0.1)/sqrt((0.5n*bond_scale)*(0.5n*bond_scale))}
* END COUPLING
.ends bairo_fixture

* BOND PAD TO SUBSTRATE
* 60 x 60 um of metal 5 at 6.32 aF/um2 (22.75 fF) and 240 um of edge at
* 38.85 aF/um (9.32 fF), from the metal-5 substrate figures of the SKY130
* Magic technology file, section extract: 32.08 fF.
.subckt bairo_pad pad substrate metal=32.08f
cmetal pad substrate {metal}
.ends bairo_pad

* ANALOG PAD WITH MINIMAL ESD
* The two diodes of sky130_ef_io__analog_minesd_pad, from the kit's netlist
* of that cell: 50 um2 and 102 um of perimeter each, about 80 fF together
* with vddio at 3.3 V. The pad's series metal-5 bar is a few milliohms and
* is left out.
.subckt bairo_pad_esd pad substrate vssio vddio metal=32.08f
cmetal pad substrate {metal}
xdn vssio pad bairo_pw2nd_11v0 area=50 perim=102
xdp pad vddio bairo_pd2nw_11v0 area=50 perim=102
.ends bairo_pad_esd

* PAD DIODES IN TWO PARTS
* The kit's sky130_fd_pr__diode_pw2nd_11v0 and sky130_fd_pr__diode_pd2nw_11v0
* (their models ndiode_h and pdiode_h, parameters as the kit gives them),
* each split in two devices. Above fcs times php of forward bias ngspice's
* level-3 diode starts the sidewall charge from the bottom junction's F1,
* not the sidewall's own, so the charge of the pw2nd diode jumps by about
* 2 fC there. With the kit's devices the compression bench stopped with a
* time step too small once rfout swung 0.15 V below vssio, at -28 dBm in
* high gain, and the turn-on bench stopped at fast_cold as en rose in low
* gain, at vddio's source. The first device of each pair is the kit's model
* without sidewall capacitance, so every current and the bottom charge are
* the kit's. The second holds only the sidewall charge, with its bottom
* junction's pb, mj and tpb set to the sidewall's own so that its F1 is the
* sidewall's. The pad_diode bench compares each pair with the kit's device.
.subckt bairo_pw2nd_11v0 a c area=1 perim=1
djunction a c bairo_pw2nd_junction area={area} pj={perim}
dsidewall a c bairo_pw2nd_sidewall area={area} pj={perim}
.ends bairo_pw2nd_11v0

.subckt bairo_pd2nw_11v0 a c area=1 perim=1
djunction a c bairo_pd2nw_junction area={area} pj={perim}
dsidewall a c bairo_pd2nw_sidewall area={area} pj={perim}
.ends bairo_pd2nw_11v0

.model bairo_pw2nd_junction d level=3 tlevc=1 area=1e12
+ cj={0.0008512*1e-12*sw_func_nsd_pw_cj} mj=0.295 pb=0.72468 cta=0.00067434 tpb=0.001344
+ cjsw=0 mjsw=0.037586 php=0.29067 ctp=0.0002493 tphp=0.00099005
+ js=3.75e-016 jsw=5.84e-017 n=1.0773 rs=981e-12 ik={1.3e-009/1e-12} ikr=0
+ bv={12.636/sw_func_nsd_pw_cj} ibv=0.00106 trs=0 eg=0.92 xti=0.76 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0

.model bairo_pw2nd_sidewall d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.037586 pb=0.29067 cta=0.00067434 tpb=0.00099005
+ cjsw={8.5204e-011*1e-6*sw_func_nsd_pw_cj} mjsw=0.037586 php=0.29067 ctp=0.0002493 tphp=0.00099005
+ js=0 jsw=0 n=1.0773 eg=0.92 xti=0.76 tref=30

.model bairo_pd2nw_junction d level=3 tlevc=1 area=1e12
+ cj={0.00077547*1e-12*sw_func_psd_nw_cj} mj=0.33956 pb=0.6587 cta=0.00096 tpb=0.001671
+ cjsw=0 mjsw=0.24676 php=1 ctp=3e-005 tphp=0
+ js=2.1483e-017 jsw=4.02e-018 n=1.3632 rs=600e-12 ik={4.76e-008/1e-12} ikr=0
+ bv={12.69/sw_func_psd_nw_cj} ibv=0.00106 trs=0 eg=1.05 xti=10 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0
+ lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0

.model bairo_pd2nw_sidewall d level=3 tlevc=1 area=1e12
+ cj=0 mj=0.24676 pb=1 cta=0.00096 tpb=0
+ cjsw={9.8717e-011*1e-6*sw_func_psd_nw_cj} mjsw=0.24676 php=1 ctp=3e-005 tphp=0
+ js=0 jsw=0 n=1.3632 eg=1.05 xti=10 tref=30
