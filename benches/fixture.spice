* digital pin through a kit buffer
.subckt pin_driver a y vdd vss
xbuf a vss vss vdd vdd y sky130_fd_sc_hd__buf_2
.ends pin_driver

* input devices of the next divider, two on each output, each with its own tail
.subckt next_divider outp outn vdd vss
XMP1 dp1 outp sp1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 dp2 outp sp2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 dn1 outn sn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 dn2 outn sn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP1 sp1 vt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP2 sp2 vt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTN1 sn1 vt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTN2 sn2 vt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT vdd vt vss sky130_fd_pr__res_high_po W=0.69 L=20
XMT vt vt vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP1 vdd dp1 vss sky130_fd_pr__res_high_po W=1.41 L=1
XRP2 vdd dp2 vss sky130_fd_pr__res_high_po W=1.41 L=1
XRN1 vdd dn1 vss sky130_fd_pr__res_high_po W=1.41 L=1
XRN2 vdd dn2 vss sky130_fd_pr__res_high_po W=1.41 L=1
Cw_p outp vss 20f
Cw_n outn vss 20f
.ends next_divider

* about the output resistance of a kit buf_2, for pins that hold one level
.param r_pin=400
