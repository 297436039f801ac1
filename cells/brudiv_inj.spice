.subckt brudiv_inj inj cm vbi injb injon vdd vss

* nmos gate, ac coupled and self biased from the drain
XCC inj gi sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=56 mult=56 ; 1.25 pF, about 8x the gate
XRF cm gi vss sky130_fd_pr__res_high_po W=0.35 L=3 ; about 4 kohm, so the injector sits at vds = vgs

* pmos gate, ac coupled and biased from vbi
XCP inj gp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=40 mult=40 ; 0.9 pF
XRP vbi gp vss sky130_fd_pr__res_high_po W=0.35 L=1 ; r c within 1.5 ns

* complementary injector, both devices drive cm from one current
XMI cm gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=13.2 as=14.65 pd=85.28 ps=95.86
XML cm gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=12 ad=9.9 as=11.35 pd=63.96 ps=74.54 ; 14x the reference diode

* injection off: both gates held off, so the input reaches cm only through overlap capacitance
XSN gi injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62
XSP gp injon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.62 as=0.62 pd=4.62 ps=4.62

.ends brudiv_inj
