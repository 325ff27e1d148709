include = "tests/cases/sweeps/base.toml"

[[corner]]
name    = "ss_3v6_m40c"
process = "ss"
vdd     = 3.6
temp    = -40
