brudiv start-up from enable, injection off
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"
.include "noise_source.spice"
.include "rig.spice"
.include "pins.spice"
.include "lock_code.spice"

* code 16, the reset value, held from the start; en rises through a kit buffer half a noise
* step off the noise source's grid, because an edge on a breakpoint stops ngspice
.param fin=4.8g amplitude=0 inj_on=0 t_en=5.05n edge=100p
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1

.control
save v(vdd) v(en) v(xdut.tp) v(xdut.tn) v(outp) v(outn)
* a 10 ps step moved t90 at slow by 0.02 ns against 5 ps
tran 10p 70n 0 10p

let half = v(vdd)[0] / 2
let envelope = abs(v(xdut.tp) - v(xdut.tn))
meas tran peak_final max envelope from=62n to=70n
meas tran peak_before max envelope from=54n to=62n
let reach = 0.9 * peak_final
meas tran t_enable when v(en)=$&half rise=1
meas tran t_reach when envelope=$&reach rise=1

* the buffer's free-running output into the next divider
let out = v(outp) - v(outn)
meas tran out_high max out from=62n to=70n
meas tran out_low min out from=62n to=70n

let t90_ns = 1e9 * (t_reach - t_enable)
let swing_mvpp = 1e3 * (out_high - out_low)
let amplitude_mv = 1e3 * peak_final
let final_drift_pct = 100 * (peak_final - peak_before) / peak_final
print t90_ns
print amplitude_mv
print swing_mvpp
print final_drift_pct

* a final amplitude that still moves would understate t90, so the run is voided instead
if abs(final_drift_pct) > 1
  echo error: the tank amplitude still moves by $&final_drift_pct % over its last 8 ns and needs a longer run for its final value
end
.endc

.end
