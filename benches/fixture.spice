* board and package around the amplifier
* Each coil is an ideal inductor with a fixed series resistor for its Q at
* 1575.42 MHz, so its Q rises with frequency. Keep it so: this is the
* pessimistic case for the stability rows.
.subckt bairo_fixture in srcret rfout iref gain en vdd board
+ pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_iref pad_gain pad_en pad_vdd pad_vss
+ lg=5.1n srf=4.8g srf_scale=1 ls=0.1n ld=14.6n bond_scale=1 via_paddle=0 via_rfgnd=0.1n

* GATE COIL, Q 30
* Coilcraft 0402CS-5N1, SRF typ 4.8 GHz (Chip Inductors 0402CS Series,
* electrical specifications table). The self-resonance is a
* capacitor across the coil and its Q resistor. 5.1 nH replaces the old
* 8.87 nH, chosen for S11 with the rfin bond and the self-resonance in place.
lg in gate_coil {lg}
rlg gate_coil lead_rfin {9.898656e9*lg/30}
clg in lead_rfin {1/(lg*pow(6.283185*srf*srf_scale, 2))}

* INPUT PAD
cpad pad_rfin pad_vss 200f

* SOURCE COIL, Q 10
* The src bond is the source coil, since any more inductance on src makes
* the input resistance negative near 10 GHz. Its 1 nH of wire and the
* ground via beside the src lead (ls) are one lumped coil of Q 10, like the
* load coil, so the src bond has no instance of its own below.
lls pad_src source_coil {ls + 1n*bond_scale}
rls source_coil srcret {9.898656e9*(ls + 1n*bond_scale)/10}

* LOAD COIL, Q 10
* Tuned once with C1 and C2 on the extracted core and match, for the
* high-gain S21 of the worst corner (slow_hot), then frozen. With the 1 nH
* drain bond the load is 15.6 nH.
lld vdd load_coil {ld}
rld load_coil lead_drain {9.898656e9*ld/10}

* BOARD VIAS
* The paddle's vias and the via beside the rfgnd lead. The paddle is taken
* as board ground unless a recorded run sets via_paddle. Never name a node
* here gnd: ngspice takes it as node 0 even inside a subcircuit, and the via
* below it would be shorted.
lvia_paddle paddle board {via_paddle}
lvia_rfgnd lead_rfgnd board {via_rfgnd}

* BOND WIRES
* One instance a bond. Each die pad but src bonds to its own lead with 1.0 mm of
* wire (vdd to two leads), and vss down-bonds eight times to the paddle with
* 0.5 mm each.
xbond_rfin lead_rfin pad_rfin bairo_bond length={1e-3*bond_scale}
xbond_drain lead_drain pad_drain bairo_bond length={1e-3*bond_scale}
xbond_rfout rfout pad_rfout bairo_bond length={1e-3*bond_scale}
xbond_iref iref pad_iref bairo_bond length={1e-3*bond_scale}
xbond_gain gain pad_gain bairo_bond length={1e-3*bond_scale}
xbond_en en pad_en bairo_bond length={1e-3*bond_scale}
xbond_vdd1 vdd pad_vdd bairo_bond length={1e-3*bond_scale}
xbond_vdd2 vdd pad_vdd bairo_bond length={1e-3*bond_scale}

* RFGND BONDS
* The match's return pad bonds to lead 9 with two 1 mm wires side by side
* at 0.1 mm pitch, coupled like the down-bonds below, about 0.71 nH in all.
* The krfgnd line is typed out by benches/downbond_coupling.py.
lrfgnd1 lead_rfgnd rfgnd_wire1 {1n*bond_scale}
rrfgnd1 rfgnd_wire1 pad_rfgnd {20m*bond_scale}
lrfgnd2 lead_rfgnd rfgnd_wire2 {1n*bond_scale}
rrfgnd2 rfgnd_wire2 pad_rfgnd {20m*bond_scale}
krfgnd12 lrfgnd1 lrfgnd2 0.419

* VSS DOWN-BONDS
* Eight 0.5 mm bonds side by side at 0.1 mm pitch. Each pair couples by
* the mutual inductance of parallel straight filaments (F. W. Grover,
* Inductance Calculations, chapter on parallel straight filaments of equal
* length), which raises the eight from 62 pH to about 140 pH. The kvss
* lines are typed out by benches/downbond_coupling.py.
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
kvss12 lvss1 lvss2 0.299
kvss13 lvss1 lvss3 0.194
kvss14 lvss1 lvss4 0.144
kvss15 lvss1 lvss5 0.113
kvss16 lvss1 lvss6 0.093
kvss17 lvss1 lvss7 0.079
kvss18 lvss1 lvss8 0.069
kvss23 lvss2 lvss3 0.299
kvss24 lvss2 lvss4 0.194
kvss25 lvss2 lvss5 0.144
kvss26 lvss2 lvss6 0.113
kvss27 lvss2 lvss7 0.093
kvss28 lvss2 lvss8 0.079
kvss34 lvss3 lvss4 0.299
kvss35 lvss3 lvss5 0.194
kvss36 lvss3 lvss6 0.144
kvss37 lvss3 lvss7 0.113
kvss38 lvss3 lvss8 0.093
kvss45 lvss4 lvss5 0.299
kvss46 lvss4 lvss6 0.194
kvss47 lvss4 lvss7 0.144
kvss48 lvss4 lvss8 0.113
kvss56 lvss5 lvss6 0.299
kvss57 lvss5 lvss7 0.194
kvss58 lvss5 lvss8 0.144
kvss67 lvss6 lvss7 0.299
kvss68 lvss6 lvss8 0.194
kvss78 lvss7 lvss8 0.299
.ends bairo_fixture

* 25 um gold bond wire, length in metres
* 1 nH/mm from T. Hirano, "Evaluation and Extraction of Equivalent Circuit
* Parameters for GSG-Type Bonding Wires Using Electromagnetic Simulator",
* IEICE Trans. Electron. E105-C(11), 2022, abstract. 20 ohm/m is the DC
* figure for 1-mil gold in Microwaves101, "Wire Transmission Lines",
* section "Resistive loss of a wirebond". The DC resistance is kept at
* every frequency because it damps least. The exposed paddle is taken as
* board ground.
.subckt bairo_bond lead pad length=1e-3
lwire lead wire {1e-6*length}
rwire wire pad {20*length}
.ends bairo_bond
