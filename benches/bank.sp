brudiv trim bank alone, differential capacitance at 2.4 GHz at every code
.include "fixture.spice"

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
xbank tp tn d0 d1 d2 d3 d4 vdd 0 brudiv_trim
vdd vdd 0 {vdd}

* the tank nodes sit at their dc through inductors that are open at 2.4 GHz
vtank tank 0 1.0
ltp tank tp 10u
ltn tank tn 10u
itest tn tp dc 0 ac 1

* code pins at their levels through a buffer-like source resistance
vd0 d0_level 0 {vdd * bit0}
rd0 d0_level d0 {r_pin}
vd1 d1_level 0 {vdd * bit1}
rd1 d1_level d1 {r_pin}
vd2 d2_level 0 {vdd * bit2}
rd2 d2_level d2 {r_pin}
vd3 d3_level 0 {vdd * bit3}
rd3 d3_level d3 {r_pin}
vd4 d4_level 0 {vdd * bit4}
rd4 d4_level d4 {r_pin}

.control
let capacitance_ff = vector(32)
let conductance_us = vector(32)
let code = 0
while code < 32
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4) % 2
  let b3 = floor(code / 8) % 2
  let b4 = floor(code / 16) % 2
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  ac lin 1 2.4g 2.4g
  let capacitance_ff[code] = 1e15 * imag(1 / (v(tp) - v(tn))) / (2 * pi * 2.4g)
  let conductance_us[code] = 1e6 * real(1 / (v(tp) - v(tn)))
  destroy
  let code = code + 1
end
let steps_ff = capacitance_ff[1,31] - capacitance_ff[0,30]
let min_step_ff = vecmin(steps_ff)
let max_step_ff = vecmax(steps_ff)
let step_ratio = max_step_ff / min_step_ff
let code0_ff = capacitance_ff[0]
let code31_ff = capacitance_ff[31]
let code0_us = conductance_us[0]
let code31_us = conductance_us[31]

* each bit's rise from code 0 over its units
let unit0_ff = capacitance_ff[1] - code0_ff
let unit1_ff = (capacitance_ff[2] - code0_ff) / 2
let unit2_ff = (capacitance_ff[4] - code0_ff) / 4
let unit3_ff = (capacitance_ff[8] - code0_ff) / 8
let unit4_ff = (capacitance_ff[16] - code0_ff) / 16

print capacitance_ff conductance_us
print min_step_ff
print max_step_ff
print step_ratio
print code0_ff
print code31_ff
print code0_us
print code31_us
print unit0_ff unit1_ff unit2_ff unit3_ff unit4_ff
.endc

.end
