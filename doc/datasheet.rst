brudiv datasheet
================

brudiv divides a 4.8 GHz clock by two with an injection-locked differential
class-C Colpitts oscillator. The input is AC-coupled into a common-source
injector whose drain drives the midpoint of the split Colpitts capacitors
(node cm). That node is a virtual ground for the 2.4 GHz oscillation and
carries its second harmonic, so the injection adds no device to the tank. The
tank is trimmed once at 27 C by a 5-bit MIM bank, and a CML buffer drives the
next divider.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inj
     - input
     - 4.76 to 4.84 GHz, 400 mVpp from a 100 ohm source, AC-coupled inside
   * - outp, outn
     - output
     - 2.4 GHz differential CML into the next divider
   * - iref
     - input
     - 50 µA reference current into the pin
   * - en, inj_en
     - input
     - 1.8 V CMOS oscillator enable and injection enable
   * - d0 to d4
     - input
     - 1.8 V CMOS trim code, d4 the most significant; a higher code lowers the
       frequency
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The control register brudiv_ctrl drives en, inj_en and d0 to d4 from a serial
frame. A frame holds csb low for exactly 7 clk cycles (clk up to 100 MHz) and
shifts in inj_en, en and trim[4:0], most significant bit first. The outputs
change on the clk edge at which csb is seen high again, and a frame of any other
length is ignored. An asynchronous reset (rst_n low) gives en = 0, inj_en = 0
and trim = 16.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - brudiv_core (drawn)
     - PMOS cross-coupled pair (120 µm each, each in its own n-well), NMOS
       common-gate Colpitts pair (80 µm each), C1 = 16 units and 2·C2 =
       24 units per side, a 16-unit fixed tank capacitor in two halves facing
       opposite ways, and a 0.35 mA tail on each source
   * - brudiv_trim (drawn)
     - five binary-weighted bits of 2^k MIM units on each side with an
       nfet_01v8 switch of 6 µm per unit; an off bit's switch nodes sit at vdd
       through a high-poly resistor whose area grows with the bit, and a
       pull-down that also grows with the bit discharges them when it turns on
   * - brudiv_ind
     - lumped 5 nH with 7.5 ohm series loss (Q 10 at 2.4 GHz), outside the
       drawn core
   * - brudiv_inj
     - nfet_01v8 common-source stage of about 6 mA, gate AC-coupled through
       0.9 pF and biased through 1 kilohm from vbi, 120 ohm high-poly load from
       vdd to cm
   * - brudiv_bias
     - reference diode on iref, a PMOS mirror to a 200 µA tail diode (vbn) and
       a 250 µA injector reference (vbi) with the enable switches between vdd
       and the mirror sources, and the Colpitts gate bias vg with 2.1 pF of
       MIM, which stays biased while en is low
   * - brudiv_buf
     - CML pair AC-coupled from the tank and biased from vg, 1.0 mA tail and
       high-poly loads

Every tank capacitor is an array of one 3.2 µm by 3.2 µm cap_mim_m3_1 unit
cell, so the kit's edge term cancels in the trim ratio.

Operation
---------

After power-up the register holds en low. A frame with en high turns on the
tail mirror, and the oscillation grows from the tank's noise to its full swing.
For production trim, the free-running frequency is measured with inj_en low at
codes 8 and 24, at 27 C and 1.8 V. The inverse square of the frequency is
fitted as a line in the code, and the code nearest 2.40 GHz is loaded
(``python3 -m brudiv.trim F8 F24``). With inj_en high, the divider locks to
half the input frequency.

Lock is judged by the Lissajous criterion (``python3 -m brudiv.lissajous``).
After 100 ns of settling, the output's phase against half the input's phase is
taken at each of 200 output cycles. The divider is locked when the frequency
ratio is 2, every cycle repeats the one before within 2 degrees of phase and
2 % of amplitude, the phase and the amplitude stay within 1 degree and 1.5 %
peak to peak of straight lines fitted over the 200 cycles, and the
peak-to-peak phase wander divided by 200 is below 0.2 degree per output
cycle.

Figures
-------

Every figure below comes from the ``.ci/run`` on a fresh clone of commit
06d7341, whose rows simulate the extracted core and trim bank with the other
blocks as schematics. The README holds the full table of rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trim code chosen by the procedure
     - 16
     - 6
     - 29
   * - worst lock drift at 4.788, 4.800 and 4.812 GHz (deg/cycle)
     - 0.00009
     - 0.00104
     - 0.00007
   * - buffer output (mVpp differential)
     - 914.9
     - 895.7
     - 886.7
   * - supply power locked at 4.800 GHz (mW)
     - 15.05
     - 12.03
     - 19.35
   * - injector current locked at 4.800 GHz (mA)
     - 6.18
     - 5.44
     - 7.40
   * - bias within 95 % after en (ns, bias bench)
     - 8.0
     - 9.4
     - 6.8
   * - tank DC and trough (V)
     - 1.17 and 0.76
     - 0.84 and 0.42
     - 1.53 and 1.16
   * - Colpitts source DC and trough (V)
     - 0.54 and 0.27
     - 0.45 and 0.17
     - 0.63 and 0.39
   * - Colpitts Vds − Vdsat at its conduction peak (V)
     - 0.35
     - 0.12
     - 0.61
   * - pair |Vt| − 2A (V)
     - 0.07
     - 0.29
     - −0.17
   * - free-running frequency at codes 0 and 31 (GHz)
     - 2.665 and 2.216
     - 2.508 and 2.068
     - 2.808 and 2.374
   * - trim ratio from codes 0 and 31
     - 0.0144
     - 0.0152
     - 0.0129
   * - largest trim step (%)
     - 0.764
     - 0.820
     - 0.652
   * - trim range each way (%)
     - 9.20
     - 9.61
     - 8.38
   * - lock range (%)
     - 5.54
     - 7.12 at -40 C, 4.99 at 125 C and 1.62 V
     - 3.82

The slow and fast corners of the power row are shown for reference only. The
power limit applies at typical. The trim ratio is ((f0/f31)^2 - 1)/31 with f0
and f31 the free-running frequencies at codes 0 and 31. At fast the pair
enters triode at the tank's peaks (|Vt| − 2A below zero), which limits the
swing there.

.. figure:: divider_lissajous.png

   Output against input at 4.800 GHz, typical corner, over the 200 output
   cycles after 100 ns of settling (divider bench).

.. figure:: trim_curve.png

   Free-running frequency against trim code at the three corners (trim bench).

Both plots are drawn by ``make plots`` from the records of the last signoff run.

.. figure:: brudiv_core.png

   brudiv_core as drawn by ``layout/brudiv_core.py`` (59 µm by 43 µm): the
   PMOS pair at the bottom, the split fixed capacitor in the middle, the
   Colpitts pair and tails above it, the C1 and 2·C2 arrays on both sides.

.. figure:: brudiv_trim.png

   brudiv_trim as drawn by ``layout/brudiv_trim.py``: one bit a row, bit 4 at
   the top, the tp and tn arrays mirrored about the switch column, and the
   bias resistors at the sides.

