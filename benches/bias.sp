brudiv bias at enable: en and inj_en rise together, as a frame from the control logic sets them
.include "../cells/leaves.spice"
.include "../cells/brudiv.spice"
.include "fixture.spice"
.include "noise_source.spice"
.include "rig.spice"

.param fin=4.8g amplitude=0.2 t_en=5.05n edge=100p

* both enables through kit buffers, the code held at 16 through a buffer-like source resistance
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
xen en_drive en vddb 0 pin_driver
xinj_en en_drive inj_en vddb 0 pin_driver
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
rd0 code_low d0 {r_pin}
rd1 code_low d1 {r_pin}
rd2 code_low d2 {r_pin}
rd3 code_low d3 {r_pin}
rd4 code_high d4 {r_pin}

.control
save v(vdd) v(en) v(xdut.vbn) v(xdut.vbi) v(xdut.xinj.gi) v(xdut.xinj.gp) @m.xdut.xinj.xmi.msky130_fd_pr__nfet_01v8[id]
tran 5p 30n 0 5p

* each bias against its value 17 to 25 ns after en; vbi and gp, pmos gates, fall from vdd
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
meas tran t_enable when v(en)=$&half rise=1
meas tran vbn_final avg v(xdut.vbn) from=22n to=30n
meas tran vbi_final avg v(xdut.vbi) from=22n to=30n
meas tran gi_final avg v(xdut.xinj.gi) from=22n to=30n
meas tran gp_final avg v(xdut.xinj.gp) from=22n to=30n
meas tran injector_a avg @m.xdut.xinj.xmi.msky130_fd_pr__nfet_01v8[id] from=22n to=30n
let vbn_level = 0.95 * vbn_final
let vbi_level = vbi_final + 0.05 * (supply - vbi_final)
let gi_level = 0.95 * gi_final
let gp_level = gp_final + 0.05 * (supply - gp_final)
meas tran t_vbn when v(xdut.vbn)=$&vbn_level rise=1
meas tran t_vbi when v(xdut.vbi)=$&vbi_level fall=1
meas tran t_gi when v(xdut.xinj.gi)=$&gi_level rise=1
meas tran t_gp when v(xdut.xinj.gp)=$&gp_level fall=1

let vbn_settle_ns = 1e9 * (t_vbn - t_enable)
let injector_settle_ns = 1e9 * (max(max(t_vbi, t_gp), t_gi) - t_enable)
let bias_settle_ns = max(vbn_settle_ns, injector_settle_ns)
let injector_ma = 1e3 * injector_a
let vbn_v = vbn_final
let vbi_v = vbi_final
print vbn_settle_ns
print injector_settle_ns
print bias_settle_ns
print injector_ma
print vbn_v
print vbi_v
.endc

.end
