# A corner whose process the model library does not hold.
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "nokit_hot"
process = "nokit"
vdd = 1.0
temp = 125
