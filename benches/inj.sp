brudiv_inj alone, its 4.8 GHz current into a fixed load that stands for the core's cm node

xdut inj cm vbi injb injon vdd 0 brudiv_inj
vdd vdd 0 {vdd}

* 400 mVpp from 100 ohm, injection on
vsrc src 0 sin(0 0.2 4.8g)
rsrc src inj 100
vinjb injb 0 0
vinjon injon 0 {vdd}

* injector reference: a copy of the bias cell's pmos diode, sunk by its tt current
XMRD vbi vbi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.9 nf=1 ad=1.421 as=1.421 pd=10.38 ps=10.38
iref vbi 0 320u

* the core's cm node: the two 2*C2 arrays in parallel to the Colpitts sources
vsense cm load 0
rload load mid 10
cload mid 0 1p

.control
set num_threads=1
save i(vsense) i(vdd) v(vbi)
tran 5p 20n 0 5p

* first harmonic over the last 48 cycles
let omega = 2 * pi * 4.8g
let in_phase = i(vsense) * cos(omega * time)
let quadrature = i(vsense) * sin(omega * time)
meas tran sum_in_phase integ in_phase from=10n to=20n
meas tran sum_quadrature integ quadrature from=10n to=20n
meas tran supply avg i(vdd) from=10n to=20n
meas tran bias avg v(vbi) from=10n to=20n

let inj_current_ma = 1e3 * 2 / 10n * sqrt(sum_in_phase^2 + sum_quadrature^2)
let supply_ma = -1e3 * supply
let vbi_v = bias
print inj_current_ma
print supply_ma
print vbi_v
.endc
.end
