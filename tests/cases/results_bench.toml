include = ["tests/cases/results_limits.toml"]

[[spec]]
name = "tank_q"
figure = "tank_noise.q"
min = 8
about = "tank quality factor"
