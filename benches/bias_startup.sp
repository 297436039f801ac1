brudiv bias start-up: the constant-gm cell from a supply ramp with en high, and again from en
.include "../cells/leaves.spice"

* supply from 0 V in 10 ns, with en and inj_en high; en low from 50 to 70 ns
vdd vdd 0 pwl(0 0 10n {vdd})
iref vdd iref 50u
ven en_level 0 pwl(0 0 10n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd})
ren en_level en 400
rinj_en vdd inj_en 400
xdut iref en inj_en vbn vg vbi injb injon vdd 0 brudiv_bias
xinj inj cm vbi injb injon vdd 0 brudiv_inj
rinj inj 0 100

.control
set num_threads=1
save v(vdd) @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id]
tran 20p 100n 0 20p uic

* the cell's diode current 30 ns after each start, against its value from the operating point
meas tran cell_power_up avg @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id] from=35n to=40n
meas tran cell_enable avg @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id] from=95n to=100n
meas tran cell_off avg @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id] from=65n to=70n
let cell_power_up_ua = 1e6 * cell_power_up
let cell_enable_ua = 1e6 * cell_enable
let cell_off_ua = 1e6 * cell_off
let cell_start_ua = min(cell_power_up_ua, cell_enable_ua)
print cell_power_up_ua
print cell_enable_ua
print cell_off_ua
print cell_start_ua
.endc

.end
