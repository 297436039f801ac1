brudiv free-running frequency over every trim code, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"

.param fin=4.8g amplitude=0
.include "noise_source.spice"
.include "rig.spice"

.include "trim_code.spice"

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
