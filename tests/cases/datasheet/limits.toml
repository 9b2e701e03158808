[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "hg_s21"
figure = "sparam.hg_s21_db"
min = 13
unit = "dB"
about = "high-gain S21 at 1575.42 MHz"

[[spec]]
name = "hg_nf"
figure = "noise.hg_nf_db"
max = 4.0
unit = "dB"
about = "high-gain noise figure"

[[spec]]
name = "hg_power"
figure = "supply.hg_power_mw"
max = 18
unit = "mW"
corners = ["tt"]
about = "high-gain supply power"

[[spec]]
name = "lg_step_mismatch"
figure = "sparam.gain_step_db"
min = 10
max = 14
unit = "dB"
samples = 2
about = "gain step over mismatch"

[[spec]]
name = "model_s21"
figure = "model.hg_s21_error_db"
max = 0.5
unit = "dB"
about = "model against transistors, high-gain S21"
