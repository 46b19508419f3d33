[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "loaded"
process = "tt"
vdd = 1.0
temp = 27
params = {load = 1e3}
