.subckt pair a b vss
C0 a vss 1f
