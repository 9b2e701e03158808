* linear stand-in for bairo_core, with no path from drain back to the input
.subckt linear_core rfin src drain share=1 output_g=40u output_c=0.13p

* RFIN SHUNT
rrfin rfin rfin_shunt {rfin_r}
crfin rfin_shunt 0 {rfin_c}

* GATE BRANCH
* The conductance is silent because the model has no generator for it.
cgate rfin src {gate_c}
rgate rfin src {1 / gate_g} noisy=0

* M1
* A unit buffer and a silent RC low-pass give gm its phase without loading rfin or src.
egate gate_drive 0 rfin src 1
rlag gate_drive gate_late {lag_r} noisy=0
clag gate_late 0 {lag_c}
gm1 x src gate_late 0 {gm}

* CHANNEL NOISE
* The noise current of rchannel, scaled by fchannel, flows from x to src beside gm1.
vchannel channel 0 0
rchannel channel 0 {channel_r}
fchannel x src vchannel {channel_gain}

* NODE X AND THE SPLIT
* Both units see the same v(x), so the pole of x does not move with the mode.
cx x 0 {x_c}
gmain drain x 0 x {cascode_gm * share}
gsteer 0 x 0 x {cascode_gm * (1 - share)}

* CASCODE NOISE
* Flows from drain to x. Its gain is zero unless a test sets it.
vcascode cascode 0 0
rcascode cascode 0 {channel_r}
fcascode drain x vcascode {cascode_noise_gain}

* SRC SHUNT
rsrc src 0 {1 / source_g}
csrc src 0 {source_c}

* OUTPUT
* Silent, because the fit would read its noise at the drain as M1's, like the cascode noise.
rdrain drain 0 {1 / output_g} noisy=0
cdrain drain 0 {output_c}
.ends linear_core
