.subckt brudiv_inj inj cm vbi injb injon vdd vss

* nmos gate, ac coupled and self biased from the drain
XCC inj gi sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=36 mult=36 ; 0.8 pF, about 7x the gate
XRF cm gi vss sky130_fd_pr__res_high_po W=0.35 L=1 ; about 2 kohm, so that gi settles within 10 ns of en at slow

* pmos gate, ac coupled and biased from vbi
XCP inj gp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=16 mult=16 ; 0.37 pF, no more, because vbi must slew this plate within 10 ns of en at slow
XRP vbi gp vss sky130_fd_pr__res_high_po W=0.35 L=1 ; about 2 kohm, r c near 1 ns

* complementary injector, both devices drive cm from one current
XMI cm gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=72 nf=16 ad=11.88 as=13.185 pd=77.28 ps=86.86
XML cm gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=54 nf=12 ad=8.91 as=10.215 pd=57.96 ps=67.54 ; 13x the reference diode, about 3.2 mA at tt

* injection off: both gates held off, so the input reaches cm only through overlap capacitance;
* each switch is about 20 ohm against the 140 ohm of the source and coupling capacitor, which
* holds the free tank within 0.02 % of its frequency without the input
XSN gi injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=8.05 as=6.6 pd=53.22 ps=42.64 ; strong, so that the input it meets through the coupling capacitor is held off
XSP gp injon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=8.05 as=6.6 pd=53.22 ps=42.64

.ends brudiv_inj
