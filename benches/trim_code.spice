* a code holds for 30 ns because bit 4 still moves the frequency by 0.01 % at 20 ns after it
* turns on, and the post script rejects a slot that drifts by more than 0.02 % in its last 5 ns
* every pin edge lies half a step off the noise source's 100 ps grid, because an edge on a
* breakpoint stops ngspice with a time step too small
.param t_en=5.05n hold=60n slot=30n edge=100p
.param t_code={t_en + hold}

* enable and injection enable
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
xen en_drive en vddb 0 pin_driver
vinj_en inj_en_level 0 0
rinj_en inj_en_level inj_en {r_pin}

* binary count from code 0, one code a slot after the hold, each pin through a buffer-like
* source resistance, because each pin holds one level for a slot and a kit buffer costs time
vd0 d0_drive 0 pulse(0 {vdd} {t_code} {edge} {edge} {slot - edge} {2 * slot})
vd1 d1_drive 0 pulse(0 {vdd} {t_code + slot} {edge} {edge} {2 * slot - edge} {4 * slot})
vd2 d2_drive 0 pulse(0 {vdd} {t_code + 3 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
vd3 d3_drive 0 pulse(0 {vdd} {t_code + 7 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
vd4 d4_drive 0 pulse(0 {vdd} {t_code + 15 * slot} {edge} {edge} {16 * slot - edge} {32 * slot})
rd0 d0_drive d0 {r_pin}
rd1 d1_drive d1 {r_pin}
rd2 d2_drive d2 {r_pin}
rd3 d3_drive d3 {r_pin}
rd4 d4_drive d4 {r_pin}
