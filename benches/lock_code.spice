* d4 held for the whole run
vd4 d4_level 0 {vdd * bit4}
rd4 d4_level d4 {r_pin}
