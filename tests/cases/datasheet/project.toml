include = "limits.toml"

[[spec]]
name = "band_hg_s21"
figure = "sparam.band_hg_s21_db"
min = 13
unit = "dB"
about = "least high-gain S21 over the band"

[[spec]]
name = "pd_hot"
figure = "powerdown.pd_off_ua"
max = 1
unit = "uA"
corners = ["slow_hot"]
at = {temp = 100}
about = "power-down current, hot"
