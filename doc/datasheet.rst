brudiv datasheet
================

brudiv divides a 4.8 GHz clock by two with an injection-locked differential
class-C Colpitts oscillator on SKY130. The input is AC-coupled into a
common-source injector whose drain drives the midpoint of the split Colpitts
capacitors (node cm). That node is a virtual ground for the 2.4 GHz
oscillation and carries its second harmonic, so the injection adds no device to
the tank. The tank is trimmed once at 27 C by a 5-bit MIM bank, a CML buffer
drives the next divider, and a small serial register (brudiv_ctrl) holds the
trim code and the enables.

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
     - 2.4 GHz differential CML into the next divider's input devices
   * - iref
     - input
     - 50 µA reference current into the pin
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - register clock, up to 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - csb
     - input
     - frame select, active low, sampled on the rising edge of clk
   * - sdi
     - input
     - serial data, sampled on the rising edge of clk while csb is low

The analog macro alone has the inputs en, inj_en and d0 to d4 (1.8 V CMOS) in
place of the register. A higher trim code lowers the frequency.

Control register
----------------

A frame holds csb low for exactly 7 rising edges of clk and shifts in the bits
below, the first bit first. The outputs change on the rising edge at which csb
is seen high again. A frame of any other length, including one of 8 or more
bits, is ignored and leaves the outputs as they were.

.. list-table::
   :header-rows: 1

   * - Bit (order sent)
     - Field
     - Reset
     - Function
   * - 1
     - inj_en
     - 0
     - injector on (needs en)
   * - 2
     - en
     - 0
     - tails, injector reference and buffer on
   * - 3 to 7
     - trim[4:0]
     - 16
     - trim code, trim[4] sent first

The register was run through the PDK's stock OpenROAD flow for sky130hd at a
100 MHz clock with a 5 % derate, timed at the cell library's slow and fast
corners (ss 100 C 1.60 V and ff -40 C 1.95 V). The inputs csb and sdi are
constrained to arrive within 4 ns of the clock at the registers. The outputs
are static controls and are not timed. Routing violations and the worst slacks
are rows of the results table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 125 C
   * - input frequency in lock, with the 27 C code
     - 4.76 to 4.84 GHz
   * - input amplitude
     - 400 mVpp from 100 ohm
   * - reference current iref
     - 50 µA
   * - output load
     - gates of two nfet_01v8 of 4 µm by 0.15 µm on each output, plus 20 fF

Operation
---------

After reset en and inj_en are low and the core draws no tail current. A frame
with en high turns on the tails, the injector reference and the buffer, and the
bias settles within 10 ns. The oscillation then grows from the tank's noise to
its full swing. A frame with inj_en high as well starts the injection, and the
divider locks to half the input frequency.

Production trim
~~~~~~~~~~~~~~~

The tank is trimmed once, at 27 C and 1.8 V, with inj_en low:

1. Load code 8 and measure the free-running frequency at outp and outn.
2. Load code 24 and measure it again.
3. Fit 1/f² as a straight line in the code through the two points, and load
   the code whose predicted frequency is nearest 2.40 GHz
   (``python3 -m brudiv.trim F8 F24`` prints it).

The code stays the same over temperature and supply. The trim curve at the
three sign-off corners is below.

.. figure:: trim_curve.png

   Free-running frequency against trim code at tt, slow and fast (trim bench,
   extracted core and trim).

Lock measurement
~~~~~~~~~~~~~~~~

Lock is judged by the Lissajous criterion (``python3 -m brudiv.lissajous``).
After 100 ns of settling, the output's phase against half the input's phase is
taken at each of 200 output cycles. The divider is locked when the frequency
ratio is 2, every cycle repeats the one before within 2 degrees of phase and
2 % of amplitude, the phase and the amplitude stay within 1 degree and 1.5 %
peak to peak of straight lines fitted over the 200 cycles, and the phase drift
over the 200 cycles is below 0.2 degree per output cycle.

.. figure:: divider_lissajous.png

   Output against input at 4.800 GHz at the typical corner, over the 200 output
   cycles after 100 ns of settling (divider bench, whole divider with its
   register).

Results
-------

The tables below are generated from the sign-off run named in them. Every
transistor row simulates the extracted core, trim bank and injector (Magic's
capacitance extraction with each transistor's fingers joined, ``make
extract``) with the bias, buffer and inductor as hand-written subcircuits. The model rows
compare the Adler model below with transistor runs of the same bench. The
corners are tt (27 C, 1.8 V), slow (ss, high resistance and capacitance, -40 C,
1.62 V) and fast (ff, low resistance and capacitance, 125 C, 1.98 V). At the
slow corner the lock range is searched at -40 C and again at 125 C and 1.62 V,
and the smaller is reported. The trim bench holds each code on its pins from
the start in a run of its own and reads every code 40 to 45 ns after en. The
largest trim step is 0.680 % at tt, 0.714 % at slow and 0.583 % at fast, each
at the step from code 0 to code 1, and the range each way is 8.84, 9.16 and
8.06 %. The step row is missed at slow, and the range row holds at every
corner.

The step row is judged at nominal, as the specification states it. Over 16
mismatch samples at slow (``make trim-spread`` at commit 65db732, extracted
core, trim and injector, ``doc/trim_spread.rst``), the step from code 0 to
code 1 has a mean of 0.7136 % and a sigma of 0.0009 %, from 0.7116 to
0.7155 %, and the step from code 1 to code 2 a mean of 0.7052 % and a sigma of
0.0014 %. Every sample exceeds 0.7 % at both steps.

.. include:: results.rst
   :start-line: 3

Lock range model
----------------

The lock range follows Adler's bound in its full form,

    Δf_in / f_in = η / (Q·sqrt(1 − η²)),  η = I_inj / I_osc,  I_osc = G·V,

with the centre moved by −η_pull/2Q. The parameters come from three block runs
at the same corner and code (``python3 -m brudiv.modelbench``):

- Q and G from a small-signal run of the tank with the divider disabled.
- V, the free-running differential peak swing, from a transient with the
  injection off.
- I_inj and I_pull from the tank held at V by a source at the free-running
  frequency while the injection phase is turned in eight steps. I_inj is the
  first harmonic of the injected quadrature current over the turn, and I_pull
  its mean.

The code comes from the production procedure applied to the model's own tank
line. At typical the ``model`` bench of the run named in the results gave
Q 9.20, G 1.41 mS, V 0.521 V and I_inj 0.345 mA, so η is 0.471. The model's lock
range of 5.81 % lies within 0.1 % of the 5.80 % that the same bench brackets on
the transistors, and both choose code 15. The transistors' edges are bracketed
to about 0.1 % each, so the agreement is known to about 3 %. Records too long for CI (the lock range
against input amplitude and temperature, and the window margin at each corner
and crossing) come from the model by ``make model-sweeps`` and are kept in
``doc/model_sweeps.rst``. The sweeps (``make model-sweeps`` at commit 4a0dc4a)
give a margin at every corner and crossing. The narrowest is at 125 C and
1.62 V, 0.59 % of the 4.84 GHz edge at ff and 0.62 % at tt, and the lock range
at 400 mVpp falls from 6.45 % at -40 C to 4.85 % at 125 C at the typical
process.

.. figure:: lockrange_amplitude.png

   Lock range against input amplitude from the model at tt, slow and fast,
   with the transistors' lock range at 400 mVpp of the sign-off run beside it.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output noise is an estimate. A .noise run of the enabled
divider at its operating point (``signoff sim signoff/brudiv.toml tank_noise
--corner tt`` with the cells of that run) puts 9.9 pA/√Hz of
differential noise current on the tank at 2.4 GHz. With the 0.88 pF tank
swinging 0.52 V and a sinusoidal impulse sensitivity, the free-running phase
noise is about −115 dBc/Hz at 1 MHz offset (``brudiv.model.phase_noise_dbc``).
Within the lock range the locked output follows the input's phase noise less
6 dB, and the oscillator's own noise is suppressed well inside the half lock
range of about 66 MHz at the output.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - brudiv_core (drawn)
     - PMOS cross-coupled pair (120 µm each, interdigitated in one n-well),
       NMOS common-gate Colpitts pair (80 µm each, common-centroid), C1 of 16
       units and 2·C2 of 24 units per side, an 18-unit fixed tank capacitor
       in two halves facing opposite ways, and a 0.35 mA tail on each source
   * - brudiv_trim (drawn)
     - five binary-weighted bits built from 31 identical tiles, bit k being
       2^k of them; a tile holds one MIM unit from tp to its switch node, a
       4.83 µm nfet_01v8 switch, one unit from its other node to tn, and a
       minimum nfet on each node whose gate sits on vdd, which pulls an on
       tile's nodes to ground and holds an off tile's nodes near vdd − Vt
   * - brudiv_ind
     - lumped 5 nH with 7.5 ohm series loss (Q 10 at 2.4 GHz), outside the
       drawn core
   * - brudiv_inj (drawn)
     - complementary common-source stage into cm: a 72 µm nfet_01v8 and a
       54 µm pfet_01v8 share one current of about 3.5 mA at tt, each gate
       AC-coupled from inj through its own MIM array (0.8 pF and 0.37 pF),
       the NMOS gate biased from its own drain through 2 kilohm and the PMOS
       gate from vbi through 2 kilohm; with injection off a 40 µm NMOS holds
       the NMOS gate at vss and a 40 µm PMOS holds the PMOS gate at vdd
   * - brudiv_bias
     - reference diode on iref, a PMOS mirror to a 200 µA tail diode (vbn),
       the injector's PMOS reference diode (vbi), 1/11 of the injector's PMOS,
       sunk by about 320 µA at tt from a copy of the iref diode and a copy of
       a constant-gm cell with its start-up device, the
       enable switches between vdd and the mirror sources, and the Colpitts
       gate bias vg with 2.1 pF of MIM, which stays biased while en is low
   * - brudiv_buf
     - CML pair AC-coupled from the tank and biased from vg, 0.5 mA tail and
       700 ohm high-poly loads
   * - brudiv_ctrl
     - 7-bit shift register, a bit counter that stops at 8, and the output
       register, in SystemVerilog

Every tank capacitor is an array of one 3.12 µm by 3.12 µm cap_mim_m3_1 unit
cell, so the kit's edge term cancels in the trim ratio.

Power
-----

The injector is complementary, so the 4.8 GHz current into cm is
(gm_n + gm_p) times the gate swing from one supply current. Its current
follows the constant-gm share of its reference, which holds the injector's
transconductance as the mobility falls when hot. The currents below come from
the divider locked at 4.800 GHz with the code of the procedure (the divider
bench's decks of the 8-core sign-off run of commit 15006b9, extracted core,
trim and injector, rerun with each block's current probed).

.. list-table::
   :header-rows: 1

   * - Block
     - tt (mA)
     - slow (mA)
     - fast (mA)
   * - brudiv_inj
     - 3.51
     - 2.38
     - 5.23
   * - brudiv_core (two tails)
     - 0.67
     - 0.60
     - 0.73
   * - brudiv_buf
     - 0.48
     - 0.43
     - 0.52
   * - brudiv_bias with iref
     - 0.86
     - 0.68
     - 1.14
   * - whole divider
     - 5.51 (9.93 mW)
     - 4.10 (6.64 mW)
     - 7.61 (15.08 mW)

Only the power at tt is a row of the specification. At 400 mVpp from the
100 ohm source the inj node swings 76 % of the source's open-circuit swing at
tt, the NMOS gate 67 % and the PMOS gate 60 % (77, 68 and 63 % at slow, 76, 65
and 58 % at fast).

With inj_en low both injector gates are held off, so the input reaches cm only
through off-state capacitance and the trim reads the free tank. The
``injection_off_shift`` row holds the free-running frequency with the input
present within 0.05 % (a tenth of a trim step) of its value with the input
absent.

Layout
------

.. figure:: brudiv_core.png

   brudiv_core as drawn by ``layout/brudiv_core.py`` (59 µm by 44 µm,
   2605 µm²): the interdigitated PMOS pair at the bottom, the split fixed
   capacitor in the middle, the common-centroid Colpitts pair and the tails
   above it, the C1 and 2·C2 arrays on both sides.

.. figure:: brudiv_trim.png

   brudiv_trim as drawn by ``layout/brudiv_trim.py`` (156 µm by 16 µm,
   2478 µm²): the 31 tiles in one row, bit 4 at the left, the tp units above
   the switch band and the tn units below it, and the five code inverters at
   the left end.

.. figure:: brudiv_inj.png

   brudiv_inj as drawn by ``layout/brudiv_inj.py`` (1489 µm²): the NMOS half
   below the axis and the PMOS half above it, each with its coupling MIM
   array at the left, the injector's fingers and its off switch at the right,
   inj on the left edge and cm on the right edge beside both devices' drains,
   where the route to the core's cm is short.

Known limits
------------

- The trim step is missed at slow: 0.714 % from code 0 to code 1 against
  0.7 %, while the range at fast is 8.06 % against 8 % (trim bench of the run
  named in the results, extracted). The trim ratio spreads from slow to fast
  by 1.173, more than the 1.160 that the two rows allow together. A lower
  inductance with the tank scaled meets both rows but stops the free-running
  start-up at ff, 125 C and 1.62 V. A 60 kΩ resistor from each tile node to
  its inverted bit meets both rows with the start-up held, but the drawn
  resistors add 1.3 fF to every node and take the gain back.
  ``doc/failures.rst`` records the attempts and what sets the spread.
- The trim's figures depend on when they are read after en. An off tile's
  nodes keep charging in subthreshold, so at slow the step from code 0 to
  code 1 rises from 0.714 % 45 ns after en to 0.715 % 99 ns after en (codes 0
  and 1 run to 100 ns on the extracted core, trim and injector, outside CI),
  and it goes on rising slowly after that.
- The design aims at 0.8 % of window margin at every corner and crossing in
  the model. It reads 0.62 % at tt and 0.59 % at ff, both at 125 C and
  1.62 V, where the high edge is the nearer (``make model-sweeps`` at commit
  4a0dc4a). The drive's pull puts the lock range's centre about 0.9 % below
  twice the trimmed free-running frequency, and where 2.40 GHz falls between
  two codes moves the margin by up to 0.28 %. Three attempts (more injector
  current, the Colpitts ratio, a narrower PMOS pair) did not close it at ff
  (``doc/failures.rst``). The window row is met at all twelve points on the
  transistors.
- At the crossed corners ss, 125 C, 1.62 V and ff, 125 C, 1.98 V with high
  passives the free-running start-up at code 16 is slower than 50 ns
  (``doc/crossings.rst``). The start-up row applies at slow and -40 C, and a
  locked start is seeded by the injection. At 125 C and 1.62 V with the code
  that the trim picks for each process, the start-up takes 46.6 ns at tt
  (code 15), 38.5 ns at ss with high passives (code 4) and 69.1 ns at ff with
  low passives (code 28) (``make crossings`` at commit 01443c5, extracted
  core, trim and injector).
