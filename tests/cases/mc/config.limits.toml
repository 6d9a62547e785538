kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp = 85
cap = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.2
temp = -40
cap = "bcs"

[[spec]]
name = "dc_gain_mismatch"
figure = "ac.gain_db"
min = -6.5
max = -5.5
unit = "dB"
samples = 30
at = {tune = [0, 1]}
