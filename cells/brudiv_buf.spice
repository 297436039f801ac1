.subckt brudiv_buf tp tn outp outn vbn vg vdd vss

* ac coupling from the tank
XCCP tp gp sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=8 ; 180 fF against 35 fF of gate
XCCN tn gn sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=8
XRBP vg gp vss sky130_fd_pr__res_high_po W=0.35 L=20
XRBN vg gn vss sky130_fd_pr__res_high_po W=0.35 L=20

* cml pair, 0.5 mA tail
XM1 outn gp cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 outp gn cs vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT cs vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=13.05 pd=82.9 ps=93.25 ; 2.5x the bias diode
XRLP vdd outp vss sky130_fd_pr__res_high_po W=1.41 L=1.85 ; about 700 ohm, 0.7 Vpp differential
XRLN vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=1.85

* wire estimates
Cw_gp gp vss 3f
Cw_gn gn vss 3f
Cw_cs cs vss 5f
Cw_op outp vss 10f
Cw_on outn vss 10f
.ends brudiv_buf
