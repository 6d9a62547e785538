# Bad case: swing 1.0, the whole bias current.

order = 3
response = "butterworth"
f3db_low_mhz = 25
f3db_high_mhz = 50
swing = 1.0
kit = "ihp-sg13g2"
limits = "signoff/lpf3.limits.toml"

[corners.typical]
process = "tt"
temp_c = 27
cap = "typ"

[corners.slow_hot]
process = "ss"
temp_c = 85
cap = "wcs"

[corners.fast_cold]
process = "ff"
temp_c = -40
cap = "bcs"

[corners.slow_cold]
process = "ss"
temp_c = -40
cap = "wcs"

[corners.fast_hot]
process = "ff"
temp_c = 85
cap = "bcs"
