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
   * - brudiv_core
     - PMOS cross-coupled pair (120 µm each), NMOS common-gate Colpitts pair,
       C1 = 16 units and 2·C2 = 24 units per side, a 22-unit fixed tank
       capacitor, and a 0.5 mA tail on each source
   * - brudiv_trim
     - five binary-weighted bits of 2^k MIM units on each side with an
       nfet_01v8 switch of 6 µm per unit; the switch nodes sit at vdd through
       41 kilohm when the bit is off and are pulled down when it turns on
   * - brudiv_ind
     - lumped 5 nH with 7.5 ohm series loss (Q 10 at 2.4 GHz), outside the
       drawn core
   * - brudiv_inj
     - nfet_01v8 common-source stage, gate AC-coupled through 0.9 pF and biased
       through 18 kilohm from vbi, high-poly load from vdd to cm
   * - brudiv_bias
     - reference diode on iref, PMOS mirror to a 200 µA tail diode (vbn) and to
       the injector reference (vbi), and the Colpitts gate bias vg with 2.1 pF
       of MIM, which stays biased while en is low
   * - brudiv_buf
     - CML pair AC-coupled from the tank and biased from vg, 1.5 mA tail and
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
2 % of amplitude, and the peak-to-peak phase wander divided by 200 is below
0.2 degree per output cycle.

Figures
-------

Every figure below is from the schematic (no block is drawn yet), taken from
the ``signoff run`` of commit 9d40378 inside ``.ci/run`` unless stated
otherwise. The README holds the full table of rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trim code chosen by the procedure
     - 13
     - 1
     - 27
   * - worst lock drift at 4.788, 4.800 and 4.812 GHz (deg/cycle)
     - 0.0030
     - 0.027
     - 0.0011
   * - buffer output (mVpp differential)
     - 866
     - 896
     - 828
   * - supply power locked at 4.800 GHz (mW)
     - 15.06
     - 4.61
     - 20.18
   * - tank DC and trough (V)
     - 1.21 and 0.67
     - 0.82 and 0.40
     - 1.51 and 1.00
   * - Colpitts source DC and peak (V)
     - 0.56 and 0.77
     - 0.37 and 0.51
     - 0.63 and 0.84
   * - free-running frequency at codes 0 and 31 (GHz)
     - 2.588 and 2.183
     - 2.418 and 2.024
     - 2.737 and 2.351
   * - trim ratio from codes 0 and 31
     - 0.0131
     - 0.0138
     - 0.0115
   * - largest trim step (%)
     - 0.680
     - 0.718
     - 0.559
   * - trim range each way (%)
     - 8.49
     - 8.86
     - 7.59
   * - lock range (%)
     - 5.82
     - 1.25 at -40 C, 3.03 at 125 C
     - 4.44

The slow and fast corners of the power row are shown for reference only. The
power limit applies at typical. The trim ratio is ((f0/f31)^2 - 1)/31 with f0
and f31 the free-running frequencies at codes 0 and 31.

.. figure:: divider_lissajous.png

   Output against input at 4.800 GHz, typical corner, over the 200 output
   cycles after 100 ns of settling (divider bench).

.. figure:: trim_curve.png

   Free-running frequency against trim code at the three corners (trim bench).

Both plots are drawn by ``make plots`` from the records of the last signoff run.

