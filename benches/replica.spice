* lone copies of a colpitts device and a pair device, biased after the transient at the
* core's own peak voltages to read their saturation voltage and threshold at the corner
XRN rn_d rn_g rn_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
vrn_d rn_d 0 0.8
vrn_g rn_g 0 1.2
vrn_s rn_s 0 0.4
XRP rp_d rp_g rp_s rp_s sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
vrp_d rp_d 0 0.8
vrp_g rp_g 0 0.8
* own supply, so that the replica's current stays out of the divider's power
vrp_s rp_s 0 {vdd}
