[[corner]]
name    = "tt_3v3_27c"
process = "tt"
vdd     = 3.3
temp    = 27

[[bench]]
name = "slice"
deck = "benches/slice.sp"

[[bench]]
name = "sampling"
deck = "benches/sampling.sp"
