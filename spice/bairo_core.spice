* amplifier core
.subckt bairo_core rfin src drain iref gain en vdd vss
xinput rfin gate x src vdd vss bairo_input
xbias iref gate enb vdd vss bairo_bias
xvcas vdd vcas nsw tap_high tap_low enb vss bairo_vcas
xcascode x vcas g3 drain da db vdd vss bairo_cascode
xmode gain en vcas g3 enb gainb gainbuf tap_high tap_low vdd vss bairo_mode
xdecap vdd vss bairo_decap
.ends bairo_core
