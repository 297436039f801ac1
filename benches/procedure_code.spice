* d4 steps at t_switch, which takes the procedure from code 8 to code 24
vd4 d4_drive 0 pwl(0 {vdd * bit4} {t_switch} {vdd * bit4} {t_switch + edge} {vdd * bit4_late})
xd4 d4_drive d4 vddb 0 pin_driver
