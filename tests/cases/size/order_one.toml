# Own test input: the narrow case at order 1, whose lone integrator carries
# both terminations, a loss of two output copies that no design entry's
# feedback describes.
order = 1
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
