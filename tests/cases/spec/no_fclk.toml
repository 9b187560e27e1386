kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vph = 0.4}
