include = "signoff/charge_sampler.toml"
name = "crossings"

# fast and hot at low supply
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.7
temp = 85
res = "low"
cap = "low"

# slow and hot at low supply
[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.7
temp = 85
res = "high"
cap = "high"

# fast and cold at high supply
[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.9
temp = -40
res = "low"
cap = "low"

# passives against the transistors
[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
