include = "tests/cases/mc/config.limits.toml"
name = "lpf3"

[[bench]]
name = "core_ac"
deck = "benches/core_ac.sp"
cell = "lpf3_core"

[[bench]]
name = "int_ac"
deck = "benches/int_ac.sp"
cell = "integ"

[[spec]]
name = "core_gain"
figure = "core_ac.gain_db"
cell = "lpf3_core"
min = -6.5
max = -5.5
unit = "dB"
at = {tune = 0}

[[spec]]
name = "core_gain_mismatch"
figure = "core_ac.gain_db"
cell = "lpf3_core"
min = -6.5
max = -5.5
unit = "dB"
samples = 30
at = {tune = 0}

[[spec]]
name = "integ_a0_mismatch"
figure = "int_ac.a0_db"
cell = "integ"
min = 28
unit = "dB"
samples = 30

[[spec]]
name = "core_atten_mismatch"
figure = "core_ac.atten3x_db"
cell = "lpf3_core"
min = 24
unit = "dB"
samples = 30
at = {tune = 0}

[[spec]]
name = "core_f3db_mismatch"
figure = "core_ac.f3db_mhz"
cell = "lpf3_core"
max = 25
unit = "MHz"
samples = 30
corners = ["typical"]
reason = "a case of the mc tests"
at = {tune = 0}

[[spec]]
name = "core_offset"
figure = "core_ac.offset_ua"
cell = "lpf3_core"
stretch = true
max = 1.0
unit = "uA"
samples = 30
statistic = "3sigma"
at = {tune = 0}
