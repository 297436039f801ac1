* divider disabled, so that the tank's small-signal impedance shows its own loss
xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iref vdd iref 50u
vsrc src 0 dc 0
rsrc src inj 100
xload outp outn vddb 0 next_divider

ven en_level 0 0
ren en_level en {r_pin}
vinj_en inj_en_level 0 0
rinj_en inj_en_level inj_en {r_pin}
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

itest xdut.tn xdut.tp dc 0 ac 1
