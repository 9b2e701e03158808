* board around the linear stand-ins, each coil an inductor with a series loss
.subckt linear_fixture in srcret rfout vdd board pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_vss

* GATE COIL
lgate in gate_coil {gate_l}
rgate gate_coil pad_rfin {gate_r}
cgate in pad_rfin {gate_self_c}

* SOURCE COIL
lsource pad_src source_coil {source_l}
rsource source_coil srcret {source_r}

* LOAD COIL
lload vdd load_coil {load_l}
rload load_coil pad_drain {load_coil_r}

* OUTPUT BOND
lbond rfout bond {bond_l}
rbond bond pad_rfout {bond_r}

* MATCH RETURN
lreturn pad_rfgnd return {return_l}
rreturn return board {return_r}

* COUPLING
* Each mutual inductance aids for currents into the die. The source coil
* and the return are written pad first, which flips their signs.
kgate_source lgate lsource {-gate_source_m / sqrt(gate_l * source_l)}
kload_bond lload lbond {load_bond_m / sqrt(load_l * bond_l)}
kload_return lload lreturn {-load_return_m / sqrt(load_l * return_l)}
kbond_return lbond lreturn {-bond_return_m / sqrt(bond_l * return_l)}

* PADS
* The rfin pad has a lossy branch to board ground beside its metal, as the
* diodes are placed in the real pad.
crfin_pad pad_rfin pad_vss {rfin_pad_c}
rrfin_diode pad_rfin rfin_diode {rfin_diode_r}
crfin_diode rfin_diode board {rfin_diode_c}
csrc_pad pad_src pad_vss {src_pad_c}
rsrc_pad pad_src pad_vss {1 / src_pad_g}
cdrain_pad pad_drain pad_vss {drain_pad_c}
rdrain_pad pad_drain pad_vss {1 / drain_pad_g}
crfout_pad pad_rfout pad_vss {rfout_pad_c}
rrfout_pad pad_rfout pad_vss {1 / rfout_pad_g}
crfgnd_pad pad_rfgnd pad_vss {rfgnd_pad_c}
rrfgnd_pad pad_rfgnd pad_vss {1 / rfgnd_pad_g}
.ends linear_fixture
