.subckt brudiv_core tp tn cm vg vbn vdd vss

* cross-coupled pmos pair, interdigitated in one n-well at vdd
XMP1 tp tn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; 120 um, the pair's gm at 2x the cm injection sets much of the lock range
XMP2 tn tp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

* common-gate colpitts pair, common centroid in three diffusions a half with sources at every end
XMN1 tp vg sp vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=15.95 pd=84.64 ps=116.38 ; low vov for a short conduction angle, i_eff 1.4x that of 20 um
XMN2 tn vg sn vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=15.95 pd=84.64 ps=116.38

* tails, interdigitated on shared sources
XMT1 sp vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 ; 0.35 mA each, 1.75x the bias diode, for a lower swing and a wider lock
XMT2 sn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* colpitts capacitors, unit mim cells
XC1P tp sp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=16 mult=16 ; c1 342 fF
XC1N tn sn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=16 mult=16
XC2P sp cm sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=24 mult=24 ; 2 c2 513 fF, feedback c1/(c1+2c2) = 0.4
XC2N sn cm sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=24 mult=24

* fixed tank capacitor, in two halves facing opposite ways so that tp and tn carry the same
* bottom-plate load
XCFP tp tn sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=9 mult=9 ; 18 units, the trim ratio set between the step and range limits with 2.40 GHz near code 15 at tt
XCFN tn tp sky130_fd_pr__cap_mim_m3_1 W=3.12 L=3.12 m=9 mult=9
.ends brudiv_core
