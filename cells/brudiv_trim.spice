.subckt brudiv_trim tp tn d0 d1 d2 d3 d4 vdd vss

* Pin c1 of the mim cell is the met3 bottom plate. It is placed on the tank side so that its
* substrate load adds to the fixed tank capacitance and not to the switch node.
* m scales the capacitance while mult only scales the mismatch term, so arrays set both.
* Every part on a switch node (switch, pull-down, bias resistor area, wire) grows with the
* bit's units, so the node's own capacitance stays a fixed share of the bit and the carries
* stay binary. The bias resistors keep 20 to 80 kohm, far above the reactance of their bit.

* bit 0, 1 unit
XC0P x0 tp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=1 mult=1 ; one cell per unit, the edge term cancels in the trim ratio
XC0N y0 tn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=1 mult=1
XS0 x0 d0 y0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 6 um per unit, on-bit q near 50
XR0X x0 d0b vss sky130_fd_pr__res_high_po W=0.35 L=40 ; 41 kohm, holds an off switch's nodes high
XR0Y y0 d0b vss sky130_fd_pr__res_high_po W=0.35 L=40
XP0X x0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turn-on pull-down, the resistor alone takes 16 ns on bit 4
XP0Y y0 d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0P d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, loaded by the bias resistors only
XI0N d0b d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
XC1P x1 tp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=2 mult=2
XC1N y1 tn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=2 mult=2
XS1 x1 d1 y1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XR1X x1 d1b vss sky130_fd_pr__res_high_po W=0.35 L=80
XR1Y y1 d1b vss sky130_fd_pr__res_high_po W=0.35 L=80
XP1X x1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1Y y1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1P d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N d1b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
XC2P x2 tp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=4 mult=4
XC2N y2 tn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=4 mult=4
XS2 x2 d2 y2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XR2X x2 d2b vss sky130_fd_pr__res_high_po W=0.69 L=80
XR2Y y2 d2b vss sky130_fd_pr__res_high_po W=0.69 L=80
XP2X x2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2Y y2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2P d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N d2b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, 8 units
XC3P x3 tp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=8 mult=8
XC3N y3 tn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=8 mult=8
XS3 x3 d3 y3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XR3X x3 d3b vss sky130_fd_pr__res_high_po W=0.69 L=160
XR3Y y3 d3b vss sky130_fd_pr__res_high_po W=0.69 L=160
XP3X x3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XP3Y y3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XI3P d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3N d3b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, 16 units
XC4P x4 tp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=16 mult=16
XC4N y4 tn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=16 mult=16
XS4 x4 d4 y4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9
XR4X x4 d4b vss sky130_fd_pr__res_high_po W=1.41 L=160
XR4Y y4 d4b vss sky130_fd_pr__res_high_po W=1.41 L=160
XP4X x4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
XP4Y y4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
XI4P d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI4N d4b d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends brudiv_trim
