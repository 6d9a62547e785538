# Own test input: a cut-off range of 25 to 250 MHz, too wide for one
# tuning map of this integrator.
order = 3
response = "butterworth"
f3db_low_mhz = 25
f3db_high_mhz = 250
swing = 0.3
kit = "ihp-sg13g2"
limits = "tests/cases/size/range_wide.limits.toml"

[corners.typical]
process = "tt"
temp_c = 27
cap = "typ"
