* pair, extracted by Magic
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.1 as=0.6 ps=4.8 w=2 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
Cw0 a b 1.5e-15
Cw1 a vss 2e-16
.ends pair
