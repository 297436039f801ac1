brudiv free-running frequency at trim codes 0 to 2, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"

.param fin=4.8g amplitude=0
.include "noise_source.spice"
.include "rig.spice"

.include "trim_code.spice"

* the schedule of the full sweep, stopped at the end of code 2's slot
.tran 5p {t_code + 2 * slot} 0 5p

.control
set num_threads=1
save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.tp) v(xdut.tn)
run

let tank = v(xdut.tp) - v(xdut.tn)
let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
set wr_singlescale
set wr_vecnames
wrdata trim_tank.txt tank code
.endc

.end
