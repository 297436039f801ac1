.subckt brudiv_ind tp tn

* lumped tank inductor, q 10 at 2.4 GHz
L1 tp mid 5n
R1 mid tn 7.5 ; series loss for q = 75.4 / 7.5
.ends brudiv_ind
