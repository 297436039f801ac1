# synthetic trim sweeps, built by tests/test_trimsweep.py from these parameters

[record]
f_code0 = 2.6e9
time_step = 10e-12
first_hold = 20e-9
slot = 10e-9
edge = 100e-12
swing = 1.2

# each step lowers the frequency by step_pct percent of the lower code's frequency,
# ramped from step_first_pct to step_last_pct, with optional single steps set apart

[[sweep]]
name = "even"
step_first_pct = 0.5
step_last_pct = 0.5
monotonic = 1
step_max_pct = 0.5
range_each_way_pct = 7.753844

[[sweep]]
name = "growing_steps"
step_first_pct = 0.3
step_last_pct = 0.6
monotonic = 1
step_max_pct = 0.6
range_each_way_pct = 6.979998

[[sweep]]
name = "shrinking_steps"
step_first_pct = 0.6
step_last_pct = 0.3
monotonic = 1
step_max_pct = 0.6
range_each_way_pct = 6.979998

[[sweep]]
name = "large_step_early"
step_first_pct = 0.4
step_last_pct = 0.4
steps = [{code = 2, pct = 0.9}]
monotonic = 1
step_max_pct = 0.9

[[sweep]]
name = "large_step_late"
step_first_pct = 0.4
step_last_pct = 0.4
steps = [{code = 29, pct = 0.9}]
monotonic = 1
step_max_pct = 0.9

[[sweep]]
name = "rises_once"
description = "code 16 runs faster than code 15"
step_first_pct = 0.5
step_last_pct = 0.5
steps = [{code = 15, pct = -0.2}]
monotonic = 0
step_max_pct = 0.5

[[sweep]]
name = "skewed_pin_edges"
description = "the edge from 15 to 16 passes through 31 for 60 ps"
step_first_pct = 0.5
step_last_pct = 0.5
glitch = {code = 16, through = 31, length = 60e-12}
monotonic = 1
step_max_pct = 0.5
range_each_way_pct = 7.753844

# sweeps that must fail

[[failure]]
name = "slot_never_settled"
step_first_pct = 0.5
step_last_pct = 0.5
description = "the swing of code 12 still grows in its last 5 ns"
grow = {code = 12, time_constant = 10e-9}
message = "code 12 never settled"

[[failure]]
name = "dying_in_slot"
description = "the swing of code 20 decays through its slot"
step_first_pct = 0.5
step_last_pct = 0.5
decay = {code = 20, time_constant = 20e-9}
message = "code 20 never settled"

[[failure]]
name = "frequency_still_moving"
description = "code 16 starts 1 % fast and settles with a 4 ns time constant, at a steady swing"
step_first_pct = 0.5
step_last_pct = 0.5
chirp = {code = 16, pct = 1.0, time_constant = 4e-9}
message = "code 16 never settled: its frequency moves"

[[failure]]
name = "code_skipped"
step_first_pct = 0.5
step_last_pct = 0.5
skip = 7
message = "not 0 to 31 in turn"

[[failure]]
name = "oscillator_dead"
step_first_pct = 0.5
step_last_pct = 0.5
swing = 0.01
message = "not running"

[[failure]]
name = "short_slot"
step_first_pct = 0.5
step_last_pct = 0.5
slot = 4e-9
message = "under the 5 ns window"

# codes each held in a run of their own, read t_read after en, while the frequency of every code
# rises by rise.pct after en with rise.time_constant, as the free-running core does

[held]
t_en = 5e-9
t_read = 30e-9
time_step = 10e-12
rise = {pct = 0.03, time_constant = 30e-9}

[[held_failure]]
name = "wrong_code_on_pins"
description = "the record of code 9 holds code 8 on its pins"
step_first_pct = 0.5
step_last_pct = 0.5
pins = {"9" = 8}
message = "the record of code 9 holds code 8"

[[held_failure]]
name = "never_enabled"
step_first_pct = 0.5
step_last_pct = 0.5
never_enabled = 4
message = "en never rises in the record of code 4"

[[held_failure]]
name = "read_later"
description = "code 20 runs 2 ns longer than the others"
step_first_pct = 0.5
step_last_pct = 0.5
late = {"20" = 2e-9}
message = "not at one time"

[[held_failure]]
name = "still_rising"
description = "every code rises by 1 % with a 4 ns time constant, too fast for its 30 ns"
step_first_pct = 0.5
step_last_pct = 0.5
rise = {pct = 3.0, time_constant = 8e-9}
message = "never settled: its frequency moves"

[[held_failure]]
name = "oscillator_dead"
step_first_pct = 0.5
step_last_pct = 0.5
swing = 0.01
message = "not running"
