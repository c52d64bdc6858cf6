kind = "models"
kit = "sky130"

[[corner]]
name = "low"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "high"
process = "ff"
vdd = 1.9
temp = 105

[[bench]]
name = "func"
deck = "benches/func.sp"

[[bench]]
name = "stab"
deck = "benches/stab.sp"

[[bench]]
name = "stress"
deck = "benches/stress.sp"

[[bench]]
name = "ibias_open"
deck = "extra/ibias_open.sp"
