kind = "models"

[[spec]]
name = "resolve"
figure = "miss.resolve_ns"
max = 3.0

[[spec]]
name = "twice"
figure = "miss.twice_ns"
max = 2
