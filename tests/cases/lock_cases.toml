# synthesised records

[record]
f_in = 4.8e9
input_offset = 0.9
input_amplitude = 0.2
output_amplitude = 0.3
samples_per_cycle = 40
noise = 1e-3
length = 200e-9
seed = 7

# locked pairs with a known phase

[[phase]]
name = "plus_30"
phase_deg = 30.0
tolerance_deg = 0.5

[[phase]]
name = "minus_30"
phase_deg = -30.0
tolerance_deg = 0.5

[[phase]]
name = "zero"
phase_deg = 0.0
tolerance_deg = 0.5

# output offset from f_in/2 so that the phase ramps

[[beat]]
name = "beat_0p1"
drift_deg_per_cycle = 0.1
locked = true
tolerance = 0.05

[[beat]]
name = "beat_0p5"
drift_deg_per_cycle = 0.5
locked = false
tolerance = 0.05

# beating output with bounded wander

[[tone]]
name = "second_tone_120mhz"
offset = 120e6
relative_amplitude = 0.26
locked = false
closed = false

# one free-running tone against each divider input frequency; alone, 4.800 GHz
# drifts 0.12 deg/cycle and passes, so only the worst of the three catches it

[free_running]
f_out = 2.4008e9
f_in = [4.788e9, 4.800e9, 4.812e9]
locked_alone = [false, true, false]
locked = false

# records that must raise instead of giving a verdict

[truncated]
length = 150e-9

[nanoseconds]
time_scale = 1e9

# worst of several results

[worst]
drifts = [0.05, 0.17, 0.11]
worst_drift = 0.17
ranges_pct = [5.2, 4.1, 6.3]
worst_range_pct = 4.1

# helpers

[frequency]
f_out = 2.4e9
t_from = 100e-9
t_to = 180e-9
tolerance = 1e-4

[startup]
f_out = 2.4e9
time_constant = 5e-9
length = 100e-9
fraction = 0.9
not_settled_at = [0.1e-9, 2e-9, 8e-9]
settled_at = [16e-9, 60e-9]
