brudiv free-running frequency over every trim code, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"

* a code holds for 30 ns because bit 4 still moves the frequency by 0.01 % at 20 ns after it
* turns on, and the post script rejects a slot that drifts by more than 0.02 % in its last 5 ns
* every pin edge lies half a step off the noise source's 100 ps grid, because an edge on a
* breakpoint stops ngspice with a time step too small
.param t_en=5.05n hold=60n slot=30n edge=100p
.param t_code={t_en + hold}

.param fin=4.8g amplitude=0
.include "noise_source.spice"
.include "rig.spice"

* enable and injection enable
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
xen en_drive en vddb 0 pin_driver
vinj_en inj_en_level 0 0
rinj_en inj_en_level inj_en {r_pin}

* binary count from code 0, one code a slot after the hold
vd0 d0_drive 0 pulse(0 {vdd} {t_code} {edge} {edge} {slot - edge} {2 * slot})
vd1 d1_drive 0 pulse(0 {vdd} {t_code + slot} {edge} {edge} {2 * slot - edge} {4 * slot})
vd2 d2_drive 0 pulse(0 {vdd} {t_code + 3 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
vd3 d3_drive 0 pulse(0 {vdd} {t_code + 7 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
vd4 d4_drive 0 pulse(0 {vdd} {t_code + 15 * slot} {edge} {edge} {16 * slot - edge} {32 * slot})
xd0 d0_drive d0 vddb 0 pin_driver
xd1 d1_drive d1 vddb 0 pin_driver
xd2 d2_drive d2 vddb 0 pin_driver
xd3 d3_drive d3 vddb 0 pin_driver
xd4 d4_drive d4 vddb 0 pin_driver

.tran 5p {t_code + 31 * slot} 0 5p

.control
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.tp) v(xdut.tn)
run

* the code is read back at the pins, so the post script needs no copy of the schedule
* each pin is thresholded on its own because the switch gates pick up the tank swing
let tank = v(xdut.tp) - v(xdut.tn)
let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
set wr_singlescale
set wr_vecnames
wrdata trim_tank.txt tank code
.endc

.end
