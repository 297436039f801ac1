.subckt brudiv_bias iref en inj_en vbn vg vbi vdd vss

* enable inverters
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP injb inj_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN injb inj_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode, 50 uA from iref
XMR0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; unit of every l = 0.5 mirror

* pmos mirror, one leg for the tails and one for the injector reference
XMR1 nmir iref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP0 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* tail bias, 200 uA so that the tail gates settle within 10 ns of en
XMP2 nten nmir vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMSN nten enb vbn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRV vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; 1/2.5 of a core tail
XMPN vbn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tails off with en low

* injector reference, 200 uA so that the injector gate settles within 10 ns of en
* The switches sit on the mirror's current side, where their sources stay near vdd, because an
* nmos pass of the diode node cut off at slow and starved the injector.
XMP1 nsw nmir vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMSI1 nsw enb nsi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSI2 nsi injb vbi vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 vbi vbi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 1/25 of the injector, same length
XMPI1 vbi enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI2 vbi injb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
