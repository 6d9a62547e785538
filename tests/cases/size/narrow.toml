# Own test input: one corner and a narrow cut-off range, which the sizer
# can meet.
order = 3
response = "butterworth"
f3db_low_mhz = 25
f3db_high_mhz = 28
swing = 0.3
kit = "ihp-sg13g2"
limits = "tests/cases/size/narrow.limits.toml"

[corners.typical]
process = "tt"
temp_c = 27
cap = "typ"
