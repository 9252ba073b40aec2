include = "tests/cases/limits_locked.toml"

[library]
cells = ["cell"]

[[bench]]
name = "miss"
deck = "benches/miss.sp"

[[spec]]
name = "precharge"
figure = "miss.precharge_ns"
max = 1.5
unit = "ns"

[[spec]]
name = "pre_to_match"
figure = "miss.pre_to_match_ns"
min = 0.35
max = 4
at = {temp = -20}

[[spec]]
name = "twice"
figure = "miss.twice_ns"
max = 1

[[spec]]
name = "garbled"
figure = "miss.garbled_ns"
max = "fast"
