.subckt brudiv inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd vss
xbias iref en inj_en vbn vg vbi injb injon vdd vss brudiv_bias
xcore tp tn cm vg vbn vdd vss brudiv_core
xind tp tn brudiv_ind
xtrim tp tn d0 d1 d2 d3 d4 vdd vss brudiv_trim
xinj inj cm vbi injb injon vdd vss brudiv_inj
xbuf tp tn outp outn vbn vg vdd vss brudiv_buf

* top-level wire estimates
Cw_tp tp vss 10f
Cw_tn tn vss 10f
.ends brudiv
