.subckt brudiv_inj inj cm vbi vdd vss

* ac coupling and gate bias
XCC inj gi sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=40 ; 0.9 pF, 10x the gate
XRB vbi gi vss sky130_fd_pr__res_high_po W=0.35 L=1.1 ; about 1 kohm, 1 ns with the coupling capacitor, so the gate follows vbi after en

* common-source injector, 5 mA
XMI cm gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; 22.6x the reference, twice the planned current for lock range
XRL vdd cm vss sky130_fd_pr__res_high_po W=5.73 L=0.9 ; about 120 ohm, so the injector drain stays above its gate at slow

* wire estimates
Cw_gi gi vss 5f
Cw_cm cm vss 10f
.ends brudiv_inj
