* created from pair.ext
+ a b vss
.subckt pair a b vss
.ends
