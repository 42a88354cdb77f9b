# Two crossings
[[corner]]
name = "ss_hot_lowrc"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_highrc"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
