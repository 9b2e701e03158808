* passive stand-in for bairo_match
.subckt linear_match drain rfout vss

* C1 AND ITS LOSS
* The loss resistor is silent because the model has no generator for it.
cseries drain rfout {series_c}
rseries drain rfout {1 / series_g} noisy=0
cplate drain vss {plate_c}

* C2 RETURN
cshunt rfout shunt {shunt_c}
rshunt shunt vss {shunt_r}

* OUTPUT LOAD
rload rfout vss {load_r}
.ends linear_match
