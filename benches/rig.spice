* divider under test with its supply, reference current, 100 ohm input and next stage
xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iref vdd iref 50u
vsrc src 0 sin(0 {amplitude} {fin})
rsrc src inj 100
xload outp outn vddb 0 next_divider
xnoise xdut.tp xdut.tn tank_noise
