include = "tests/cases/results_limits.toml"

[[spec]]
name = "monotonic"
figure = "trim.monotonic"
min = 1
about = "1 when every code step lowers the frequency"

[[spec]]
name = "settle"
figure = "startup.t90_ns"
max = 50
unit = "ns"
about = "from enable to 90 % of the final amplitude"
corners = ["slow"]
samples = 3
