* en rises through a kit buffer, and the pins that hold one level are driven through a
* buffer-like source resistance, because a kit buffer costs as much time as the core
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
xen en_drive en vddb 0 pin_driver
vinj_en inj_en_level 0 {vdd * inj_on}
rinj_en inj_en_level inj_en {r_pin}
vd0 d0_level 0 {vdd * bit0}
rd0 d0_level d0 {r_pin}
vd1 d1_level 0 {vdd * bit1}
rd1 d1_level d1 {r_pin}
vd2 d2_level 0 {vdd * bit2}
rd2 d2_level d2 {r_pin}
vd3 d3_level 0 {vdd * bit3}
rd3 d3_level d3 {r_pin}
