# Corners at the crossings of the specification's ranges, run by hand outside CI, a bench and a corner at a time
[[corner]]
name = "slow_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
params = {refp = 1.4, refn = 0.4, ibias = 10e-6, fclk = 25e6}

[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {refp = 1.4, refn = 0.4, ibias = 10e-6, fclk = 25e6}

[[corner]]
name = "fast_devices_high_rc"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
params = {refp = 1.4, refn = 0.4, ibias = 10e-6, fclk = 25e6}

[[corner]]
name = "slow_devices_low_rc"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
params = {refp = 1.4, refn = 0.4, ibias = 10e-6, fclk = 25e6}
