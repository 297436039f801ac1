brudiv block runs: vg impedance and the injected differential current
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"

.param amplitude=0.2 tank=0.8 fin=4.8g

xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv
vdd vdd 0 {vdd}
iref vdd iref 50u
vsrc src 0 sin(0 {amplitude} {fin}) ac 0
rsrc src inj 100
xload outp outn vdd 0 next_divider

* enabled, injection on, code 12
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
xhigh high_drive high vdd 0 pin_driver
xlow low_drive low vdd 0 pin_driver
ren high en 1
rinj_en high inj_en 1
rd0 low d0 1
rd1 low d1 1
rd2 high d2 1
rd3 high d3 1
rd4 low d4 1

* the tank held at its locked swing, so that the only change between the two runs is the injection
vforce xdut.tp xdut.tn dc 0 sin(0 {tank} {fin / 2}) ac 0
itest 0 xdut.vg dc 0 ac 1

.control
set num_threads=1
ac lin 1 4.8g 4.8g
let zvg_ohm = mag(v(xdut.vg))
print zvg_ohm

save i(vforce) v(xdut.tp) v(xdut.tn)
tran 2p 20n 0 2p
let ic = i(vforce) * cos(2 * pi * 2.4g * time)
let is = i(vforce) * sin(2 * pi * 2.4g * time)
meas tran con integ ic from=10n to=20n
meas tran son integ is from=10n to=20n
let tank = v(xdut.tp) - v(xdut.tn)
meas tran tank_v max tank from=10n to=20n
alterparam amplitude=0
reset
tran 2p 20n 0 2p
let ic = i(vforce) * cos(2 * pi * 2.4g * time)
let is = i(vforce) * sin(2 * pi * 2.4g * time)
meas tran coff integ ic from=10n to=20n
meas tran soff integ is from=10n to=20n
let ieff = 2 / 10n * sqrt((tran1.con - coff) ^ 2 + (tran1.son - soff) ^ 2)
let ieff_ma = 1e3 * ieff
print ieff_ma
.endc
.end
