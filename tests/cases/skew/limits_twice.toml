kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "bw_n4"
figure = "model.bw_n4_mhz"
min = 3
max = 8
unit = "MHz"

[[spec]]
name = "range_low"
figure = "vco.fmin_mhz"
max = 400
unit = "MHz"

[[spec]]
name = "cold_lock"
figure = "model.cold_lock_us"
max = 20
unit = "us"

[[spec]]
name = "cold_lock_goal"
figure = "model.cold_lock_us"
max = 10
unit = "us"
