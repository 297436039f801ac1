.subckt brudiv_bias iref en inj_en vbn vg vbi injb injon vdd vss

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

* injector reference, a pmos diode that the injector's load copies 11:1
* About 320 uA at tt is sunk from vbi by a copy of the iref diode and a larger copy of the
* constant-gm cell, through one switch on the source side, and vbi is held at vdd while the
* injector is off. The current is that high because vbi must also slew the pmos injector's
* coupling capacitor through its bias resistor within 10 ns of en.
XMIV injon injb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIW injon injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRD vbi vbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.9 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38 ; 1/11 of the injector load, same length
XMSK vbi iref nsk vss sky130_fd_pr__nfet_01v8 L=0.5 W=19 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16 ; 2.4x the iref diode
XMSC vbi gm1 nsk vss sky130_fd_pr__nfet_01v8 L=0.5 W=17.6 nf=2 ad=2.552 as=5.104 pd=18.18 ps=36.36 ; 4.4x the cell's diode
XMSS nsk injon vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMPU vbi injon vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* constant-gm cell, about 70 uA a branch at tt
* Its current rises about 60 % from -40 to 125 C, so the injector's gm falls less when hot, where
* the core converts less of the cm current into quadrature injection.
XMCS ncs injb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMC3 pg pg ncs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; wide, so that xmc2 stays saturated at slow cold
XMC4 gm1 pg ncs vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMC1 gm1 gm1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, so that gm1 settles within a few ns
XMC2 pg gm1 ncs2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 4x xmc1
XRC ncs2 vss vss sky130_fd_pr__res_high_po W=0.69 L=2.5 ; about 1.7 kohm sets the cell's gm

* cell start-up: while gm1 is low, xmu3 pulls the pmos gates down, and once the cell runs xmu2
* turns it off
XMU1 sx vss ncs vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few uA, weak against xmu2
XMU2 sx gm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMU3 pg sx vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; to vss, because a pmos and an nmos diode in series need 2 V at slow cold
XMU4 pg injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pmos gates low while off, so the cell starts from above at en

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
