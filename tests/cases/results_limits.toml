[[spec]]
name = "range_worst"
figure = "lockrange.range_pct"
min = 3.8
unit = "%"
about = "lock range as a share of its centre"

[[spec]]
name = "step"
figure = "trim.step_max_pct"
max = 0.7
unit = "%"
about = "largest frequency step between adjacent codes"

[[spec]]
name = "range_stretch"
figure = "lockrange.range_pct"
min = 7.0
unit = "%"
about = "lock range as a share of its centre"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_range"
figure = "model.range_error_pct"
max = 15
unit = "%"
about = "model's lock range against the transistors'"
corners = ["tt"]
