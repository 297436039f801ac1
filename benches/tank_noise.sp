brudiv differential tank noise at the operating point
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"

xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv
vdd vdd 0 {vdd}
iref vdd iref 50u

* injection off, termination kept
vsrc src 0 dc 0
rsrc src inj 100
xload outp outn vdd 0 next_divider

* unit test current across the tank
itest xdut.tn xdut.tp dc 0 ac 1

* enabled, injection off, code 13
ven en_drive 0 {vdd}
vinj_en inj_en_drive 0 0
vd0 d0_drive 0 {vdd}
vd1 d1_drive 0 0
vd2 d2_drive 0 {vdd}
vd3 d3_drive 0 {vdd}
vd4 d4_drive 0 0
xen en_drive en vdd 0 pin_driver
xinj_en inj_en_drive inj_en vdd 0 pin_driver
xd0 d0_drive d0 vdd 0 pin_driver
xd1 d1_drive d1 vdd 0 pin_driver
xd2 d2_drive d2 vdd 0 pin_driver
xd3 d3_drive d3 vdd 0 pin_driver
xd4 d4_drive d4 vdd 0 pin_driver

* ngspice refuses a noise analysis under klu, so the sparse solver is named in case an init file picks klu
.options sparse

.control
ac lin 21 2.3g 2.5g
let ztank = v(xdut.tp) - v(xdut.tn)
let ztank_mag = mag(ztank)
let gtank_ms = 1e3 * real(1 / ztank)
print frequency ztank_mag gtank_ms
meas ac ztank_ohm find ztank_mag at=2.4g
meas ac gtank_ms find gtank_ms at=2.4g

noise v(xdut.tp, xdut.tn) itest lin 1 2.4g 2.4g
setplot noise1
let tank_noise_nv = 1e9 * onoise_spectrum
let noise_current_pa = tank_noise_nv / (1e-3 * ac1.ztank_ohm)
let noise_current_direct_pa = 1e12 * inoise_spectrum
print tank_noise_nv
print noise_current_pa
print noise_current_direct_pa
.endc

.end
