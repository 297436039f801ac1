.subckt brudiv_bias iref en inj_en vbn vg vbi vdd vss

* enable logic, injb low only while en and inj_en are both high
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 injb inj_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP2 injb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 injb inj_en nand vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 nand en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, 50 uA from iref
XMR0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit of every l = 0.5 mirror
XMR1 nmir iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pmos mirror, 1:4 to the tail leg
* The enable switches sit between vdd and the mirror sources, where they are fully on at every
* corner, because a pmos |vt| of 1.1 V at slow cold left a switch on the drain side starved.
* The diode leg has an always-on copy of one switch, so the mirror ratio keeps the same drop.
XMD0 nsd vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP0 nmir nmir nsd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; wide, so that nmir keeps xmr1 saturated at slow

* tail bias, 200 uA so that the tail gates settle within 10 ns of en
XMSN nst enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMP2 vbn nmir nst vdd sky130_fd_pr__pfet_01v8 L=0.5 W=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
XMRV vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 1/2.5 of a core tail
XMPN vbn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails off with en low

* injector reference, a pmos diode that the injector's load copies 1:24
* The leg sinks 350 uA from vbi through a copy of the iref diode, with its switch on the source
* side, and vbi is held at vdd while the injector is off.
XMIV injon injb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIW injon injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRD vbi vbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 1/24 of the injector load, same length
XMSK vbi iref nsk vss sky130_fd_pr__nfet_01v8 L=0.5 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; 7x the iref diode, so that vbi settles within 2 ns of en
XMSS nsk injon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPU vbi injon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* colpitts gate bias, kept up while en is low so it needs no settling after en
XRG1 vdd vg vss sky130_fd_pr__res_high_po W=0.69 L=29 ; about 50 uA into the replica
XMG vg vg ng vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; colpitts device at 1/7 of its current
XRG2 ng vss vss sky130_fd_pr__res_high_po W=0.69 L=12.5 ; stands for the tail, about 0.3 V
XCG vg vss sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=96 ; 2.1 pF, 16 ohm at 4.8 GHz

* wire estimates
Cw_vbn vbn vss 20f
Cw_vg vg vss 10f
Cw_vbi vbi vss 5f
.ends brudiv_bias
