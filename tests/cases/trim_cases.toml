# known lines with 1/f^2 = a + b * code

[[line]]
name = "typical"
a = 1.48e-19
b = 1.8e-21
target = 2.40e9
code = 14
within_range = true

[[line]]
name = "just_below_half_step"
description = "real code 14.499, the nearest code in frequency is 15"
a = 1.4751291e-19
b = 1.8e-21
target = 2.40e9
code = 15
within_range = true

[[line]]
name = "tank_too_fast"
a = 1.2e-19
b = 1.5e-21
target = 2.40e9
code = 31
within_range = false

[[line]]
name = "tank_too_slow"
a = 1.8e-19
b = 1.8e-21
target = 2.40e9
code = 0
within_range = false

# inputs that must raise, as (f8, f24)

[[bad]]
name = "f8_doubled"
frequencies = [4.963e9, 2.287e9]
message = "f(8)"

[[bad]]
name = "f24_doubled"
frequencies = [2.481e9, 4.574e9]
message = "f(24)"

[[bad]]
name = "f8_halved"
frequencies = [1.241e9, 2.287e9]
message = "f(8)"

[[bad]]
name = "f24_halved"
frequencies = [2.481e9, 1.144e9]
message = "f(24)"

[[bad]]
name = "reversed"
frequencies = [2.287e9, 2.481e9]
message = "must lie above"

[[bad]]
name = "equal"
frequencies = [2.4e9, 2.4e9]
message = "must lie above"

[[bad]]
name = "megahertz"
frequencies = [2481.0, 2287.0]
message = "f(8)"

[[bad]]
name = "zero"
frequencies = [0.0, 2.287e9]
message = "finite positive"

[[bad]]
name = "negative"
frequencies = [2.481e9, -2.287e9]
message = "finite positive"

[[bad]]
name = "infinite"
frequencies = [inf, 2.287e9]
message = "finite positive"

[[bad]]
name = "not_a_number"
frequencies = [nan, 2.287e9]
message = "finite positive"
