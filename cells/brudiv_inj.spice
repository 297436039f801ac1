.subckt brudiv_inj inj cm vbi vdd vss

* ac coupling and self bias
XCC inj gi sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=80 ; 1.8 pF, 7x the gate, for 8 % more gate swing than 0.9 pF
XRF cm gi vss sky130_fd_pr__res_high_po W=0.35 L=3 ; about 4 kohm from the drain, so the injector sits at vds = vgs; 1.5 kohm loses 4 % of the gate swing to miller feedback

* common-source injector on a current-source load
XMI cm gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; its current is set by xml, not by a mirror of its gate
XML cm vbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; 24x the reference diode; it takes 0.1 of the drain current at 4.8 GHz where a 120 ohm load took 0.25

* wire estimates
Cw_gi gi vss 5f
Cw_cm cm vss 10f
.ends brudiv_inj
