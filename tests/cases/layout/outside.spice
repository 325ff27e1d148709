C0 a vss 1f
.subckt pair a b vss
.ends
