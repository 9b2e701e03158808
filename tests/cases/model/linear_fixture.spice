* board around the linear stand-ins, each coil an inductor with a series loss
.subckt linear_fixture in srcret rfout vdd pad_rfin pad_src pad_drain pad_rfout pad_rfgnd pad_vss

* GATE COIL
lgate in gate_coil {gate_l}
rgate gate_coil pad_rfin {gate_r}
cgate in pad_rfin {gate_self_c}

* INPUT PAD
cpad pad_rfin pad_vss {pad_c}

* SOURCE COIL
lsource pad_src source_coil {source_l}
rsource source_coil srcret {source_r}

* LOAD COIL
lload vdd load_coil {load_l}
rload load_coil pad_drain {load_coil_r}

* OUTPUT BOND
lbond rfout bond {bond_l}
rbond bond pad_rfout {bond_r}

* MATCH RETURN, TO THE SOURCE COIL'S BOARD GROUND
lreturn pad_rfgnd return {return_l}
rreturn return srcret {return_r}
.ends linear_fixture
