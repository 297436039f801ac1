.subckt brudiv_trim tp tn d0 d1 d2 d3 d4 vdd vss

* Bit k is 2^k identical tiles with their nodes joined: one unit from tp to x, a switch from x
* to y, one unit from y to tn, and a pass device on each of x and y. Every part on a switch
* node, its wiring included, comes with the tile, so the carries stay binary.
* Pin c1 of the mim cell is the met3 bottom plate, on the tank side, so that its substrate load
* adds to the fixed tank capacitance and not to the switch node.
* m scales the capacitance while mult only scales the mismatch term, so arrays set both.
* The pass devices have their gates on vdd and their drains on d_kb. They pull an on bit's nodes
* to ground, and charge an off bit's nodes to about vdd - Vt, where they are held by the
* device in subthreshold. That holder loads the tank far less than a resistor or a long pfet
* of the same settling time, whose channel or body capacitance would sit on the node.

* bit 0, 1 tile
XC0P x0 tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=1 mult=1 ; one cell per unit, the edge term cancels in the trim ratio
XC0N y0 tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=1 mult=1
XS0 x0 d0 y0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.83 nf=3 ad=1.0304 as=1.0304 pd=7.728 ps=7.728 ; 4.83 um a tile, limited by its off-state capacitance at code 0 (on-tile q near 35)
XH0X d0b vdd x0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46 ; minimum width, still pulls an on tile's nodes down in about 0.1 ns
XH0Y d0b vdd y0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XI0P d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2604 as=0.2604 pd=2.3 ps=2.3 ; charges the pass drains of the bit's tiles, widened on the two largest bits
XI0N d0b d0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

* bit 1, 2 tiles
XC1P x1 tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=2 mult=2
XC1N y1 tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=2 mult=2
XS1 x1 d1 y1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=9.66 nf=6 ad=2.0608 as=2.0608 pd=15.456 ps=15.456
XH1X d1b vdd x1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1386 as=0.2604 pd=1.5 ps=2.92
XH1Y d1b vdd y1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 ad=0.1386 as=0.2604 pd=1.5 ps=2.92
XI1P d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XI1N d1b d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

* bit 2, 4 tiles
XC2P x2 tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=4 mult=4
XC2N y2 tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=4 mult=4
XS2 x2 d2 y2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=19.32 nf=12 ad=4.1216 as=4.1216 pd=30.912 ps=30.912
XH2X d2b vdd x2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.2772 as=0.5208 pd=3 ps=5.84
XH2Y d2b vdd y2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=4 ad=0.2772 as=0.5208 pd=3 ps=5.84
XI2P d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2604 as=0.2604 pd=2.3 ps=2.3
XI2N d2b d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1302 as=0.1302 pd=1.46 ps=1.46

* bit 3, 8 tiles
XC3P x3 tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=8 mult=8
XC3N y3 tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=8 mult=8
XS3 x3 d3 y3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=38.64 nf=24 ad=8.2432 as=8.2432 pd=61.824 ps=61.824
XH3X d3b vdd x3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.5544 as=1.0416 pd=6 ps=11.68
XH3Y d3b vdd y3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 nf=8 ad=0.5544 as=1.0416 pd=6 ps=11.68
XI3P d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.5208 as=0.5208 pd=3.98 ps=3.98
XI3N d3b d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2604 as=0.2604 pd=2.3 ps=2.3

* bit 4, 16 tiles
XC4P x4 tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=16 mult=16
XC4N y4 tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=16 mult=16
XS4 x4 d4 y4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=77.28 nf=48 ad=16.4864 as=16.4864 pd=123.648 ps=123.648
XH4X d4b vdd x4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16 ad=1.1088 as=2.0832 pd=12 ps=23.36
XH4Y d4b vdd y4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16 ad=1.1088 as=2.0832 pd=12 ps=23.36
XI4P d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=1.0416 as=1.0416 pd=7.34 ps=7.34
XI4N d4b d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.5208 as=0.5208 pd=3.98 ps=3.98

.ends brudiv_trim
