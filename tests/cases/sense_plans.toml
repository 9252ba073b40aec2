# ml_sense and a stack of it, drawn by tests/sense_row_plans.sh for one row plan
kind = "analog"
kit = "sky130"

[vars]
plan = "p7.5_w4.5_ml4.875"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["ml_sense", "sense_stack"]
layout = "build/sense_plans/$plan/{cell}.mag"
mag_path = ["build/sense_plans/$plan"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "sense_stack"
schematic = "tests/cases/sense_stack.spice"
joined = ["VDD", "VSS"]
