kind = "analog"

[[corner]]
name = "slow"
process = "ss"

[[spec]]
name = "not_a_corner"

[[corner]]
name = "fast"
process = "ff"
