brudiv start-up from enable, injection off
.include "../cells/brudiv.spice"
.include "fixture.spice"

* every pin edge lies half a noise step off the trrandom grid, because an edge on a noise
* breakpoint stops ngspice with a timestep too small
.param t_en={5n + noise_step / 2} t_code={1n + noise_step / 2} edge=100p

xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv
vdd vdd 0 {vdd}
iref vdd iref 50u

* injection off, termination kept
vsrc src 0 sin(0 0 4.8g)
rsrc src inj 100
xload outp outn vdd 0 next_divider

* tank noise, the only differential drive of the symmetric core
inoise xdut.tp xdut.tn dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)

* enable and injection enable
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
xen en_drive en vdd 0 pin_driver
vinj_en inj_en_drive 0 0
xinj_en inj_en_drive inj_en vdd 0 pin_driver

* code 13, set before enable
vd0 d0_drive 0 pwl(0 0 {t_code} 0 {t_code + edge} {vdd})
vd1 d1_drive 0 0
vd2 d2_drive 0 pwl(0 0 {t_code} 0 {t_code + edge} {vdd})
vd3 d3_drive 0 pwl(0 0 {t_code} 0 {t_code + edge} {vdd})
vd4 d4_drive 0 0
xd0 d0_drive d0 vdd 0 pin_driver
xd1 d1_drive d1 vdd 0 pin_driver
xd2 d2_drive d2 vdd 0 pin_driver
xd3 d3_drive d3 vdd 0 pin_driver
xd4 d4_drive d4 vdd 0 pin_driver

.control
save v(vdd) v(en) v(xdut.tp) v(xdut.tn) @inoise[current]
tran 5p 120n 0 5p

* a trrandom source with a delay of half its step ran silent in ngspice 45, so the source is checked
let noise_peak_ua = 1e6 * vecmax(abs(@inoise[current]))
print noise_peak_ua
if noise_peak_ua = 0
  echo error: the tank noise source stayed silent
end

let half = v(vdd)[0] / 2
let envelope = abs(v(xdut.tp) - v(xdut.tn))
meas tran peak_final max envelope from=112n to=120n
meas tran peak_before max envelope from=104n to=112n
let reach = 0.9 * peak_final
meas tran t_enable when v(en)=$&half rise=1
meas tran t_reach when envelope=$&reach rise=1

let t90_ns = 1e9 * (t_reach - t_enable)
let amplitude_mv = 1e3 * peak_final
let final_drift_pct = 100 * (peak_final - peak_before) / peak_final
print t90_ns
print amplitude_mv
print final_drift_pct

* a final amplitude that still moves would understate t90, so the run is voided instead
if abs(final_drift_pct) > 1
  echo error: the tank amplitude still moves by $&final_drift_pct % over the last 8 ns and needs a longer run for its final value
end
.endc

.end
