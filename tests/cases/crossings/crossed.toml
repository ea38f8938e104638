[[corner]]
name = "sf_cold_1v89"
process = "sf"
vdd = 1.89
temp = 0
params = {wire_cap_scale = 1.0}

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 1.71
temp = 0
res = "low"
cap = "low"
params = {wire_cap_scale = 0.88}
