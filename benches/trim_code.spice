.include "fixture.spice"

* the rig's tank seed is one differential kick just after the bias has settled, in place of the
* 60 ns of noise, so that every code reaches its full swing within about 30 ns of en and is read
* once no seed acts on the tank any more
.subckt tank_noise p n
ikick n p pwl(0 0 {t_kick} 0 {t_kick + 50p} 1m {t_kick + 250p} 1m {t_kick + 300p} 0)
.ends tank_noise

.include "rig.spice"
.include "pins.spice"
.include "lock_code.spice"

* Every code is held on its pins from the start and runs on its own from en, and each record
* ends t_read after en, where the post script reads its last 5 ns. The free-running frequency
* still rises by about 0.015 % between 60 and 90 ns after en as vg and the off tiles' nodes
* settle, so codes read one after another in a single run would take that rise into each step.
* By 45 ns each step moves by less than 0.001 % over a doubling of the time after en.
.param fin=4.8g amplitude=0 inj_on=0 t_en=1.05n edge=100p t_kick=7.05n t_read=45n
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.csparam t_stop={t_en + t_read}

* 32 runs a corner: KLU factors this netlist about a fifth faster than the default solver
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.tp) v(xdut.tn)

let code = 0
while code <= last_code
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  alterparam bit4 = $&bit4
  reset
  tran 5p $&t_stop 0 5p

  * the code and en are read back at the pins, so the post script needs no copy of the schedule
  * each pin is thresholded on its own because the switch gates pick up the tank swing
  let tank = v(xdut.tp) - v(xdut.tn)
  let half = v(vdd) / 2
  let pins = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
  let enabled = v(en) gt half
  set name = "$&code"
  wrdata trim_tank_{$name}.txt tank pins enabled
  let code = code + 1
end
.endc
