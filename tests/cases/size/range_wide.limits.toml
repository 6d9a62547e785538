# Own test input: the narrow case with a cut-off range of 25 to 250 MHz,
# too wide for one tuning map.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = -8.0
max = -4.0
unit = "dB"

[[spec]]
name = "f3db_low"
figure = "ac.f3db_mhz"
max = 25
unit = "MHz"

[[spec]]
name = "f3db_high"
figure = "ac.f3db_mhz"
min = 250
unit = "MHz"

[[spec]]
name = "attenuation"
figure = "ac.atten3x_db"
min = 20
unit = "dB"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 5.0
unit = "%"

[[spec]]
name = "power"
figure = "ac.power_mw"
max = 2.0
unit = "mW"

[[spec]]
name = "area"
figure = "lpf3.area_um2"
max = 60000
unit = "um2"
