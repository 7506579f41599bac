kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "tt_warm"
process = "tt"
vdd = 1.20
temp = 85
