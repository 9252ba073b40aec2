kind = "analog"

[[spec]]
name = "pin_load"
figure = "core.pin_ff"
max = 15
