# locked pairs whose phase or amplitude wobbles about the fitted trend

# quieter than the lock records to check the band figures closely
# a 21 MHz wobble leaves a part period in the window and tilts the fitted line,
# which makes a wrong sign in the fit show in the figures
noise = 2e-4
phase_tolerance_deg = 0.1
amplitude_tolerance = 0.001

[[phase]]
name = "phase_0p7deg_21mhz"
frequency = 21e6
peak_to_peak_deg = 0.7
locked = true

[[phase]]
name = "phase_1p6deg_21mhz"
frequency = 21e6
peak_to_peak_deg = 1.6
locked = false

[[phase]]
name = "phase_4deg_21mhz"
frequency = 21e6
peak_to_peak_deg = 4.0
locked = false

[[amplitude]]
name = "amplitude_1pct_21mhz"
frequency = 21e6
peak_to_peak = 0.01
locked = true

[[amplitude]]
name = "amplitude_2p4pct_21mhz"
frequency = 21e6
peak_to_peak = 0.024
locked = false

[[amplitude]]
name = "amplitude_4pct_21mhz"
frequency = 21e6
peak_to_peak = 0.04
locked = false

# offset locks that also carry a phase wobble inside the band

[[drift]]
name = "drift_plus_0p15"
drift_deg_per_cycle = 0.15
wobble = { frequency = 30e6, peak_to_peak_deg = 0.6 }
tolerance = 0.05

[[drift]]
name = "drift_minus_0p15"
drift_deg_per_cycle = -0.15
wobble = { frequency = 30e6, peak_to_peak_deg = 0.6 }
tolerance = 0.05

# output still settling, about 1.5 % short of its final swing when the window opens

[settling]
time_constant = 24e-9
