kind = "analog"

[[spec]]
name = "dead_time"
max = 67.5
