kind = "analog"

[[corner]
name = "tt"
vdd = 1.8
