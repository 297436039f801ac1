Design failures
===============

Each failure met while the first cut was brought up is noted with its cause and
its fix. The runs were schematic simulations at the typical corner unless
stated otherwise.

Tails never enabled
-------------------

The first bias cell passed the reference to vbn through a switch whose gate was
wired to vbn itself, so vbn stayed at 0 V and the core drew no current. The
switch gate now takes en.

Colpitts pair in triode
-----------------------

vg was first made by two stacked diode-connected devices, which gave 1.58 V.
With the tank at 0.8 V the Colpitts sources sat at 0.58 V and the devices were
in triode, so the loss they added stopped the oscillation. vg is now a replica
of the Colpitts device at a seventh of its current, on a resistor that stands
for the tail, which puts vg near 1.18 V and the sources near 0.3 V.

No start-up margin
------------------

With a 20 µm PMOS pair the oscillation grew by about one e-fold in 10 ns, which
needs more than 100 ns to reach full swing from the tank's own noise. The PMOS
pair was widened to 120 µm for its gm per current, and the tails were raised
from 0.35 mA to 0.5 mA each, which gives an e-fold in about 3 ns. The core now
draws 1.0 mA instead of the 0.7 mA of the budget, and the tank swings about
0.4 V single-ended at typical instead of 0.3 V.

Late start at slow
------------------

At the slow corner the oscillation did not begin to grow until about 60 ns
after en. The tail gates (about 2 pF with the buffer tail) were charged through
an NMOS pass switch from the 50 µA reference, and at -40 C and 1.62 V that
switch had barely 0.1 V of overdrive. The tails now take their own 200 µA
diode, fed from the PMOS mirror through a PMOS switch, which settles vbn within
about 10 ns. The start-up at slow then measured 27 to 30 ns over four mismatch
samples.

Buffer load too large
---------------------

A high-poly load of 1.41 µm by 1.6 µm was taken for 300 ohm and measured near
800 ohm, so the buffer swung 2.2 V differential and its outputs sat low. The
load is now 0.8 µm long.

Slow trim settling
------------------

An off trim bit keeps its switch nodes at vdd through 41 kilohm. When the bit
turns on, the switch stays off until those nodes discharge through the same
resistors, which takes about 16 ns on bit 4 and misreads the 10 ns trim slots.
Each switch node now has a small pull-down device driven by the bit.

Logic co-simulation cannot be reset
-----------------------------------

A vvp simulation of the control logic runs once per ngspice process, and a
second transient after reset printed "This VVP simulation has already run and
can not be reused" and hung. The divider bench therefore runs each of its
three input frequencies in its own ngspice process.

Noise source and buffers slow the transient
-------------------------------------------

A trrandom source with a 10 ps step adds a breakpoint every 10 ps, and each of
the seven kit buffers on the digital pins costs about as much simulation time
as the core. A 30 ns run took 0.82 s of CPU per ns. With a 100 ps noise step
and the pins that hold one level sharing one kit buffer, it takes about
0.3 s per ns. The noise current density is kept, so the standard deviation of
the source falls with the square root of the longer step.

Short lock range
----------------

The lock-range rows are missed in every attempt so far. Each attempt below is
a schematic run of the lockrange bench at the typical corner (edges found with
the bench's bounded search, so an edge that was not bracketed is a lower
bound), with I_eff from the blocks bench at the same corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - I_eff
     - Lock range at typical
   * - 1
     - first cut: 20 µm Colpitts pair, 2.5 mA injector whose poly load left
       its drain near 0.85 V
     - 0.195 mA at 0.8 V
     - locked from 4.692 to at least 4.875 GHz, at least 3.8 %
   * - 2
     - 80 µm Colpitts pair, injector load halved
     - 0.268 mA at 0.8 V
     - locked from 4.691 to 4.883 GHz, unlocked at 4.921 GHz, at least 4.0 %
   * - 3
     - as 2, with the injector doubled to 5 mA and its load halved again
     - 0.31 mA at 0.6 V
     - locked from 4.625 to 4.916 GHz, unlocked at 4.606 GHz, about 6.1 %
       with the code of that run

Attempt 3 is the design, and the sign-off run of its final form measured
5.82 % at typical (4.626 to 4.903 GHz, the low edge not bracketed within five
runs, so a lower bound) and 4.44 % at fast. Its power at typical is 15.1 mW, so the buffer
tail was lowered from 1.5 mA to 1.0 mA to keep it under the 16 mW limit.
Lowering the tails to 0.35 mA, which lowers the swing, gave the same I_eff per
volt but took the start-up at slow to 52 to 58 ns, over its 50 ns limit.

At the slow corner (ss, -40 C, 1.62 V) the range is far smaller than I_eff
predicts. The block run gives 0.180 mA there against a tank held at 0.8 V,
three quarters of the typical figure, yet the lockrange bench finds lock only
from 4.770 to 4.830 GHz (1.25 %), and 3.03 % at the same process and supply
at 125 C. The divider bench log shows why the class-C operation suffers there:
the tank sits at 0.82 V and reaches 0.40 V at its trough while the Colpitts
sources sit at 0.37 V, so the Colpitts devices leave saturation at the moment
they conduct. Lock at slow is also marginal in the Lissajous sense. Its drift is
0.05 to 0.08 degree per cycle against 0.003 at typical, and its cycle-to-cycle
phase steps lie near the 2 degree closure tolerance, so the window bench read
4.76 GHz as locked at slow, -40 C and 1.62 V while the lockrange bench read
4.767 GHz as unlocked at the same point. The fix is to move the tank up (a
wider PMOS pair, so its gate-source voltage falls) or the sources down, and it
needs its own lockrange run at slow.

An earlier set of runs had no tank noise at all, because a trrandom source
with a delay gives no output in ngspice 45 when the transient has a maximum
step. Those runs read a lock range of about 1 % at slow from start-up that had
not finished. The noise source now has no delay, and every pin edge of the
command benches sits half a noise step off the trrandom grid, because an edge
on a noise breakpoint stops ngspice with a time step too small.

Injector starved at slow
------------------------

vbi reached the injector through two series nfet_01v8 switches. At slow the
second switch's source rose until its body-affected threshold cut it off, so
after en the injector gate stopped near 0.65 V against the reference's 0.96 V
and the injector drew almost nothing. Every lock run at slow ran with it
starved, which explains the first cut's 1.25 % lock range there, while the
block runs, which start from an operating point, did not show it. The same
window bench read 4.7600 GHz as locked at slow, -40 C and 1.62 V while the
lockrange bench read 4.7607 GHz as not locked. Both runs sat at the edge of
a lock that the starved injector had narrowed to 1.25 %, where the cycle-to-
cycle phase steps lie near the 2 degree closure tolerance, so one record
passed it and the other did not.

The first mend moved the switches to the PMOS mirror's drain side. At slow,
-40 C the pfet_01v8 threshold is about 1.1 V, so a switch whose source sits
at 1.4 V is as weak as the nmos pass was, and the mirror leg gave 106 µA
instead of 200 µA. The same corner also showed the mirror's own diode (8 µm)
needing 1.35 V, which left the reference's nmos mirror in triode and the tail
leg short by a fifth. The switches now sit between vdd and the mirror sources,
where they are fully on, the diode leg has an always-on copy of one switch so
that the ratio keeps the same drop, the diode is 32 µm, and the two legs are
128 µm each. The injector's enable is one switch gated by the NAND of en and
inj_en. The bias bench gives 181 to 209 µA in each leg from slow to fast, and
the injector gate within 95 % of its final value 9.4 ns after en at slow
(schematic).

Trim ratio across the capacitance corners
-----------------------------------------

The trim ratio r (the least significant step over the tank capacitance at
code 0) must lie between 0.0122 and 0.0140 at every corner for the step and
range rows to hold together. A MIM unit moves +18 % and -16 % at the high and
low capacitance corners, but the device and wire capacitance on tp and tn does
not follow it. Small-signal runs put the first cut's ratio at 1.076 and 0.945
times typical at slow and fast; the free-running runs put it at 1.051 and
0.876, because at fast the pair swings into triode at its peaks and its
capacitance grows. The three attempts, each from free-running runs at codes 0
and 31:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - r at tt, slow, fast
     - Step at code 0 at slow, range at fast
   * - 1
     - first cut: 120 µm pair, a 41 kilohm resistor on every switch node
       (schematic)
     - 0.01289, 0.01355, 0.01129
     - 0.67 %, 7.5 %
   * - 2
     - 60 µm pair, switch-node parts scaled with the bit (schematic; the
       drawn core and bank then added about 55 fF of wiring to the tank and
       moved r to 0.01210, 0.01274, 0.01097)
     - 0.01340, 0.01399, 0.01231
     - 0.69 %, 8.1 % (schematic); 0.63 %, 7.3 % (extracted)
   * - 3
     - 120 µm pair again for the lock range, 0.35 mA tails, fixed capacitor
       16 units in two halves, both blocks drawn with less wiring
       (extracted)
     - 0.01439, 0.01517, 0.01284
     - 0.75 % (0.82 % at the worst code in the trim bench), 8.38 % (trim
       bench)

The ratio's spread from slow to fast is 1.16 to 1.18 after extraction in every
attempt, against the 1.147 that both rows allow together. The range row is
kept, and the step row stays open with its best figure. A smaller spread needs
a tank whose non-MIM capacitance is well under 100 fF, which the 120 µm pair
alone exceeds, and the pair cannot shrink without losing lock range.

Drawn trim bank not binary
--------------------------

The first drawing of the bank gave steps from 8.66 to 12.94 fF at typical in
the bank bench, against 9.40 to 10.23 fF in the schematic, so the 15-to-16
carry was 1.37 times the first step. Each switch node carried a wire, a via
stack and a resistor head of fixed size, and the x and y contact strips of
each switch ran side by side. The redraw splits each switch's strips to its
own side, mirrors x and y, and lays a tp or tn plate under the switch-node
wiring so that its fringe ends on the tank, which gave 9.60 to 12.06 fF
(1.26). The rest is fixed load on the small bits (about 2.5 fF a node on bit
0 against 0.64 fF a unit on bit 4), which needs a bank drawn as identical
per-unit tiles.

Trim step with binary carries
-----------------------------

After the three attempts above the step row was taken up again lever by lever.
Every figure below is from the trim bench (``signoff sim signoff/brudiv.toml
trim``) with the extracted core and bank, and from the bank bench
(``signoff sim signoff/brudiv_trim.toml bank``), at the corner named. S is
r0 at slow over the mean ratio at fast, where r0 = (f(0)/f(1))² − 1 and the
mean ratio is ((f(0)/f(31))² − 1)/31. With binary carries the largest step is
the one at code 0, so both rows can hold together only while S is at most
1.160.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lever and change
     - Bank step ratio tt, slow, fast
     - Largest step at slow, range at fast
     - S
   * - 4
     - Binary carries. The bank is drawn as identical per-unit tiles (one
       unit a side, a 4.8 µm switch, a minimum nfet pass device on each node
       with its gate on vdd), and bit k is 2^k tiles.
     - 1.012, 1.012, 1.013 (1.257, 1.266, 1.236 before)
     - 0.762 % at code 0, 8.60 %
     - 1.160
   * - 5
     - Less wiring on tp and tn. The core is redrawn with interdigitated
       pairs and leaner side arrays, which takes tp and tn from 54.3 and 54.0
       to 49.2 and 49.1 fF.
     - as 4
     - most of the saving was tp to sp, which reaches the tank through C1
       and 2·C2 in series, so the tank moved by 0.5 fF and f(16) by 0.02 %
     - 1.160
   * - 6
     - r re-centred with a larger MIM share of C0. Every tank MIM moves to a
       3.12 µm unit and the fixed capacitor to 18 units, so that 2.40 GHz
       stays near code 15 at tt while r falls by 8 %.
     - 1.012, 1.012, 1.013
     - 0.6998 %, 8.050 %
     - 1.150
   * - 7
     - As 6 with the injector of the next section and 4.83 µm of switch a
       tile, which moves r by −0.1 %.
     - see the results
     - 0.6982 %, 8.052 %
     - 1.148

In attempt 4 the tiles leave each switch node with 1.64 fF to ground and
lines, against 2.5 fF on the old bit 0, and the bank's code-0 capacitance at
83.97 fF against 84.88 fF at tt. An off tile's nodes are charged by the pass
device to about vdd − Vt and held there in subthreshold, so the bank loads the
tank with 6.3 µS at code 0 against 62 µS with the old resistors (6.2 µS in the
final bank). A long pfet holder was
rejected because its channel would sit on the node (3.3 fF an off tile).

Attempt 4 made the carries binary but not S. Runs with one change each in the
extracted trim bench's netlist found why. An ideal lossless bank with the bank
bench's exact capacitances gave S = 1.168, so the tiles are not the cause. The
small-signal bank bench alone gives S = 1.120, and the running oscillator
multiplies it by 1.036. At slow the steps read 1.5 % over the small-signal
ones because of the inductor's series loss. At fast they read about 7 % under,
because the PMOS pair is in triode at its peaks and its capacitance grows with
the swing, and the swing at code 0 is the largest of the range (1.56 Vpp at
fast, falling by half to code 31 as the inductor's series loss grows as 1/ω²).
The old bank's 62 µS at code 0 had held that swing 5 % lower. A fixed
18.8 kΩ across the tank brought S to 1.145 in the same runs, at the cost of
53 µS at every code, which the start-up at slow would pay, so it was not
drawn. The larger MIM share of attempt 6 was the lever that moved S, because
C0 then follows the MIM corner more closely. Both rows are met at every corner
with the extracted blocks, the step by 0.25 % of its limit and the range by
0.65 %.

Lock range falling with temperature at fast
-------------------------------------------

The drawn divider locked over only 3.817 % at fast (ff, 125 C, 1.98 V) against
the 3.8 % row, and the model put the lock range at the fast process at 6.11 %
at -40 C and 3.89 % at 125 C. The adler bench at the two temperatures, with
the same code, named the factor:

.. list-table::
   :header-rows: 1

   * - ff, 1.98 V
     - I_inj (mA)
     - Swing (V, differential peak)
     - G (mS)
     - Q
     - η
     - Model range
   * - -40 C
     - 0.395
     - 0.577
     - 1.383
     - 9.31
     - 0.495
     - 6.11 %
   * - 125 C
     - 0.219
     - 0.454
     - 1.468
     - 8.95
     - 0.329
     - 3.89 %

The injected quadrature current falls to 0.555 of its cold value, while the
lower swing alone would have raised η by 1.27. Held-tank runs split the fall
into two parts of about the same size. The injector was biased at a held
current, so its transconductance fell with the mobility (55 to 38 mS at about
7 mA, velocity-saturated, so more current bought little), and the core turned
a smaller share of the current at cm into quadrature injection (0.070 of it
against 0.091 at -40 C). The 120 Ω load also took a quarter of the injector's
4.8 GHz current at every corner.

The trials and the two steps below were run with the second revision's
extracted core and trim (commit 069c473): the model from the adler bench, the
transistor lock range from the lockrange bench, both at fast unless named.
Trials on the model at fast, one change each, starting from 3.89 %: a 1.8 pF
coupling capacitor 4.11 %, a third more injector current 4.13 %, a higher
Colpitts gate bias no change, a PMOS current-source load 4.02 % at three
quarters of the current. The design takes the last two in turn:

1. The load is a 100 µm PMOS current source, which sends 0.92 of the drain's
   4.8 GHz current into the core where the resistor sent 0.76, the injector's
   gate is biased from its own drain through about 4 kΩ, and the coupling
   capacitor is 1.8 pF. Lock range at fast 4.16 % (4.198 % in the model) at
   less supply current than before.
2. The injector's reference takes a share from a constant-gm cell, so its
   current follows the mobility instead of holding still: 5.9 mA at tt,
   4.0 mA at slow and -40 C, 8.7 mA at fast. Lock range at fast 4.217 %
   (model 4.462 %), at tt 6.02 %, at slow 6.97 % at -40 C and 5.33 % at
   125 C and 1.62 V, with 14.945 mW at tt. The cell has a zero-current
   state, so its start-up device gets a bench and a row of its own
   (``bias_startup``).

The transistor range at fast grew less than the model's because the injection's
mean pull moves the centre down as the injection grows. With those blocks the
model's window margin (margin bench of the crossings configuration) reached
0.8 % at every corner and crossing but ff, 125 C, 1.62 V, where it rose from
0.41 % to 0.57 %. With the redrawn core and trim of commit 9a0ea2d the lock
range at fast reads 4.933 % (fresh-clone run, extracted), and ``make
model-sweeps`` puts the narrowest margin it could take at tt, 125 C, 1.62 V
(0.79 %), while at ff, 125 C, 1.62 V the free-running core at code 28 no
longer reaches 90 % of its amplitude within 190 ns, so the model has no margin
there (see the hot start-up above). There the core turns only 0.056 of the cm
current into quadrature injection, and closing the rest from the injector
would need about a quarter more injected current, which its current buys back
only in part at that point.

Extracted netlists simulate slowly
----------------------------------

Magic writes each finger as its own transistor, so the extracted core and
bank held 76 and about 150 BSIM4 instances where the schematic has 6 and 35,
and a free-running run took 39 s against 11 s. The project's own extraction
(``make extract``) takes Magic's netlist from ``signoff extract`` and joins
each transistor's fingers into one multi-finger device, keeping every
capacitor, which brings the run to 17 s. signoff checks that netlist against
the schematic and against Magic's capacitance before it is simulated.

Lock range fell with the narrower pair
--------------------------------------

With the 60 µm pair of attempt 2 above, the lock range at typical fell to
4.67 % (extracted) and 4.53 % (schematic), against 5 %. Lower tails helped
little (4.72 % at 0.4 mA), and neither a higher injector load nor a larger
gate resistor changed it. The 120 µm pair brought it back to 5.61 % at 0.4 mA
and 5.57 % at 0.35 mA (schematic lockrange bench at typical), so the pair's
own gm, modulated by the second harmonic that the injection puts on tp and
tn, carries a large share of the injection.

Replica devices in the power figure
-----------------------------------

The divider bench reads the Colpitts margin and the pair's threshold from lone
copies of the devices, biased after the transient. The pair's copy first took
its source from the divider's supply and added about 2 mA to the power
figure. It now has its own source.

Slow start-up when hot
----------------------

The crossed corners (``make crossings``, ``doc/crossings.rst``) show the
free-running start-up at ss, 125 C and 1.62 V taking 74.5 ns to 90 % of a
279 mV tank amplitude, and at ff, 125 C and 1.98 V with high-resistance,
high-capacitance passives still growing at 100 ns. The 0.35 mA tails leave
little excess gain once the devices' transconductance per current falls at
125 C. The start-up row of the specification is set at slow and -40 C, where
16 mismatch samples start within 26.6 to 34.1 ns, and the lock runs at 125 C
lock within their 100 ns of settling because the injection seeds the
oscillation. More tail current shortens the hot start-up, and the three
attempts below show what it costs in the present design.

With the tile bank, the re-centred trim and the new injector (commit
9a0ea2d), the start-up bench at ss, 125 C, 1.62 V and at ff, 125 C, 1.98 V with
high passives still grows by 4.0 % and 19 % over the last 8 ns of its 100 ns
run, so both are slower than before, while 16 samples at slow and -40 C start
within 27.7 to 31.6 ns. The model's sweep also found that at ff, 125 C and
1.62 V the free-running core at the fast corner's code 28 does not reach 90 %
of its amplitude within 190 ns, while the start-up bench at the same point with
code 16 reaches it in 40.4 ns. The window bench locks at that point, because
the injection seeds the oscillation. The on tiles of the high codes load the
tank more than the old bank's bits did (159 µS against 130 µS at code 31 at tt
in the bank bench), which is the likely cause. It was not run apart, and a
wider switch would cost the trim range at fast (6 µm a tile gave 8.24 % with
the 3.2 µm unit).

Adler model three times short
-----------------------------

The first cut's held-tank run gave an injected current of 0.233 mA with the
tank held at 0.8 V differential peak, and I_eff·ωL/V_diff then predicted a lock
range of 2.2 % where the transistors locked over 5.8 % at typical. The factor
was found in the definition of I_eff and V_diff, with the drawn core and trim
extracted, at typical, code 16. The tank was held at a sine of 2.4 GHz and the
injection phase was turned through eight steps of 45 degrees.

- The injected current depends on the phase between the injection and the
  oscillation. Its magnitude ran from 0.190 mA to 0.388 mA over the turn, and
  the first cut had read it at one phase only. A divide-by-two adds the
  injection by mixing with the core's switching, so the current holds a part
  that turns with the injection phase (0.289 mA), a smaller part that turns
  against it (0.050 mA) and a constant part. What sets the lock edges is the
  quadrature current that the divider can reach at some phase, the first
  harmonic of the quadrature part over the turn (0.339 mA), against 0.190 mA at
  the one phase that was read. That is a factor of 1.78.
- The tank was held at 0.8 V, while the free-running tank swings 0.52 V
  differential peak at code 16. The injected current hardly follows the swing
  (0.386 mA half peak to peak at 0.8 V, 0.328 mA at 0.52 V), so the lock range
  falls almost as 1/V_diff. That is a factor of 1.54.
- Adler's full form adds 1/sqrt(1 - η²), with η = 0.45 a factor of 1.12.

The model now holds the tank at the swing measured in a free-running run at the
same code, turns the injection phase, and takes η as that first harmonic over
the tank's loss current G·V_diff, with G and Q from a small-signal run of the
disabled divider (Q 9.06, G 1.42 mS at typical). No factor is fitted. The
constant part of the quadrature current (0.041 mA, capacitive) also moves the
lock range's centre down by about 0.3 %, which the model keeps as a centre
shift of -η_pull/2Q.

Hot start-up, three attempts
----------------------------

Three variants of brudiv_core were run against the crossed corners where the
free-running start-up misses 50 ns. Each was simulated with ``signoff sim``
on the crossings configuration (start-up bench, schematic core) and with the
model's own check (``adler`` bench, schematic core, at tt, and at fast for the
first and third); the first was
also drawn, extracted and run through the divider, window and trim benches at
every corner and the lockrange bench at slow and fast (its search at tt was
stopped once the window had failed). The schematic core as it stands starts within
52.6 ns at ss, 125 C, 1.62 V (74.5 ns extracted) and within 52.6 ns at ff,
125 C, 1.98 V with high passives, and the model gives 5.66 % at tt.

1. Tails of 0.4 mA (W 64 µm, 8 fingers). The hot start-up fell to 38.2 ns
   and 37.0 ns and the model's range at tt to 5.45 %. Drawn and extracted,
   the core passed DRC and LVS, and the divider, trim and every window point
   at tt and slow held, with the Colpitts margin at slow down from 0.122 V to
   0.100 V. At fast the larger swing lowered the tank frequency, the
   procedure chose code 30 in place of 29, and the window bench lost lock at
   4.84 GHz at 125 C and 1.62 V (the lock range there was 4.666 to
   4.848 GHz at 125 C and 1.98 V). The model's sweep had already named that
   point as the window's narrowest (0.41 % of margin with 0.35 mA tails).
2. Tails of 0.45 mA (W 72 µm, 9 fingers). The hot start-up at ss, 125 C,
   1.62 V fell to 31.2 ns,
   but the model's range at tt fell to 5.28 % and the swing grew further, so
   the high window edge at fast is lost as in the first attempt. It was not
   drawn.
3. Feedback C1 : 2·C2 of 20 : 20 units in place of 16 : 24, for more loop
   gain at the same current. The hot start-up fell only to 48.5 ns and
   47.0 ns on the schematic, about 8 %, which leaves the extracted core near
   69 ns. The model's range was 5.70 % at tt and 4.05 % at fast.

The start-up row of the specification applies at slow and -40 C, where it is
met, and at the hot crossings the start-up is bounded by the window at fast,
which needs the 0.35 mA tails. The core keeps them, and the hot start-up stays
listed in ``signoff/pending`` as out of reach.

Hot start-up, three more attempts
---------------------------------

Three variables that the first attempts left alone were run in a scratch copy,
each with the changed devices scaled in the extracted netlist and in its
schematic alike, so the wiring of a wider device is not included. The start-up
ran on the crossings configuration (16 samples of the code-16 bench, and the
trimmed start-up at each process's own code) and the trim bench at slow and
fast. The unchanged copy gave the recorded 38.5 and 69.1 ns and a largest step
of 0.69972 %.

.. list-table::
   :header-rows: 1

   * - Variant
     - Own code at slow_hot, fast_hot_low_supply, fast_high_passives (ns)
     - Code 16 at 70 ns, slow_hot and fast_high_passives (median swing)
     - Largest step at slow
     - Range at fast
     - S
   * - as drawn
     - 38.5, 69.1, 40.0
     - 118 and 75 mV, not settled
     - 0.6997 %
     - 8.06 %
     - 1.149
   * - trim switches twice as wide
     - 37.8, 55.7, 38.5
     - 262 and 168 mV, not settled
     - 0.6153 %
     - 7.25 %
     - 1.134
   * - Colpitts pair 120 µm
     - 37.3, 64.6, 37.9
     - 139 and 106 mV, not settled
     - 0.6866 %
     - 7.94 %
     - 1.148
   * - PMOS pair 160 µm
     - 35.1, 52.3, 35.1
     - 232 and 205 mV, not settled
     - 0.6823 %
     - 7.72 %
     - 1.177

Each fails the trim's range at fast, and none settles the code-16 bench within
its 70 ns. The wider switches are the useful lever. Their lower on-tile loss
doubles the code-16 swing at 70 ns and brings code 28 at ff to 55.7 ns, and the
spread S falls to 1.134. Their off-state capacitance lowers f(0) at slow from
2.4754 to 2.4292 GHz, which cuts the trim ratio by 12 %. A bank that takes
that back needs about 12 % more capacitance swing a tile at the same total,
larger tiles against a smaller fixed capacitor. Scaled from the ratios above,
with S at 1.134, it would hold the step at slow near 0.684 % and the range at
fast at 8 %. That means
redrawing the bank's unit and the core's fixed capacitor, and it has not been
done. The wider PMOS pair is fastest at its own code (code 25 in place of 28
at ff), but its capacitance on tp and tn raises S over the 1.160 at which the
two trim rows can hold together.

The inductance (5 nH) was not run. At 6 nH with Q 10 every tank capacitor
shrinks to 5/6 while the devices' and the wiring's capacitance stays, so the
non-MIM share of C0 grows by about a sixth, the trim ratio falls by 3 to 4 %
and S rises, the change that took the wider PMOS pair over its limit.

The variables that set the hot start-up, and what moved each: the tail current
(0.4 and 0.45 mA, and its temperature law in design review X1 and X2), the
Colpitts ratio (20 : 20), the trim switches' width, the Colpitts and PMOS pair
widths (the attempts above), the inductance (estimated, not run), and the
trim's unit cell and tiling together with the fixed capacitor (the redrawn
bank that the wider switches need, not built). The Colpitts gate bias vg was
not moved.

Model centre on the wrong side
------------------------------

The first model run at typical put the lock range's centre 0.31 % above twice
the free-running frequency, while the transistors' centre lay 0.60 % below it.
The held-tank current had been taken as the current that the divider draws from
the holding source, but the centre shift was written for the current that it
delivers, so a capacitive mean current raised the frequency. The shift is now
-η_pull/2Q for the drawn current, and the model's centre at typical lies 0.30 %
below twice the free-running frequency.

Model sweep not settled when hot
--------------------------------

The model's sweep at ff, 125 C, 1.62 V (the fast corner's window point and the
fast_hot_low_supply crossing) stopped with the free-running tank still below
90 % of its amplitude at 50 ns, because the hot start-up is slow there. The
sweep's block runs now let the free-running run last 200 ns. The sign-off
benches keep their 60 ns, within which every corner settles.

Sign-off over its CPU budget
----------------------------

The fresh-clone sign-off of commit 9a0ea2d on two cores took 155.3
CPU-minutes and 86.5 minutes of wall time, against the 120 CPU-minutes of the
budget and the 71.9 CPU-minutes of the second revision's run. The injector's
self-bias loop and the constant-gm cell were suspected of forcing the time
step. They do not. A 100 ns run of the trim bench at tt took 21826 time points
with the third revision's injector and bias and 21826 with the second
revision's, none of them rejected, 2.84 Newton iterations a point in both, and
40.6 s against 37.7 s of CPU (the new bias has ten more transistors). Every
run is held at the 5 ps maximum step that the decks set, so the step, not the
circuit, sets the count of time points, and the rise from 297 to 430 s seen
before was mostly the machine's load. The levers taken, in order:

- Lock runs, the procedure and the start-up run at 10 ps. The trapezoidal rule
  then runs the tank 0.12 % slow (2.39879 against 2.39584 GHz at tt), which
  the procedure at the same step trims out. The lock range at tt moved from
  6.163 to 6.108 % (a tenth of its margin is 0.11 %) and the slowest start-up
  of two samples at slow from 28.865 to 28.887 ns. The trim bench stays at
  5 ps, because 10 ps moved its largest step at tt from 0.66808 to 0.66629 %,
  more than a tenth of the 0.002 % margin that the step has at slow. Free runs
  and held-tank runs, which read a frequency or a current on their own, also
  stay at 5 ps.
- Fewer runs in the lock-edge search (see "Adler fit misplaces the lock
  edges"), which has not worked out.
- The model bench sweeps only the five codes about the model's own code, 210 ns
  in place of the trim bench's 1 µs, and reports a bound when 2.40 GHz lies
  outside them.
- The code pins of the trim bench and the model's sweep go through the
  buffer-like 400 ohm of the pins that hold one level, in place of five kit
  buffers. The trim bench at slow took 4.7 minutes against 6.8 with the kit
  buffers (and the buffer cell at its earlier 1 mA, which moved the step by
  0.0005 %), and its largest step at slow moved from 0.69983 to 0.69972 %.
- The start-up run ends at 70 ns in place of 100 ns. The slowest of two
  samples at slow moved from 28.887 to 28.876 ns.
- Every drawn block's own configuration simulates its joined-finger
  extraction.
- Lock runs let ngspice bypass a device whose terminal voltages have not moved
  since its last evaluation (``option bypass=1``). A lock run spends about 70 %
  of its time loading the devices, at 3.0 Newton iterations a point with no
  point rejected, and the bias alone holds 31 of the 78 transistors of a lock
  deck: with the bias replaced by fixed sources the load time fell by about a
  third. With bypass a lock run at tt took 38.0 s against 42.7 s, run beside
  each other on two cores, its supply current moved by 0.1 % and its locked
  phase by 0.1 degree, the window bench at slow printed the same four drifts,
  and the lock range at tt found its edges (4.6165 and 4.8923 GHz) inside the
  brackets of the run before. Frequencies read on their own keep every
  evaluation, because bypass moved the trim bench's largest step at slow from
  0.699717 to 0.70412 %.

The fresh-clone run of commit d381658 on two cores took 98.5 CPU-minutes and
53.1 minutes of wall time, and that of commit ed3f4e6, with the same
simulations and the same figures, 89.6 CPU-minutes and 48.9 minutes, against
the 90 of the budget. The machine alone moves the figure by a tenth, so the
budget is not held with margin. In the second run lockrange took 30.8, trim
14.0, window 10.8, the model 10.4 and divider 9.1 CPU-minutes. The
step of the lock runs cannot grow further: 12 ps would move the lock range by
an estimated 0.08 % (the 0.055 % of 10 ps scaled by the square of the step),
more than a tenth of the 0.66 % of margin left at slow and hot.

With the lock runs bypassing still devices, the fresh-clone run of commit
12a5921 took 86.4 CPU-minutes and 46.3 minutes of wall time on two cores,
within the budget. Its figures moved only within the lock-edge search's
brackets: the lock range at fast read 4.517 % against 4.598 %, with its low
edge bracketed between 4.6484 and 4.6537 GHz against 4.6491 and 4.6515 GHz
before, and the model's agreement at tt went from 1.91 % to 0.06 % because
the transistors' range at tt read 5.801 % against 5.696 %.

Adler fit misplaces the lock edges
----------------------------------

The lock-range search fitted the half range and the path's phase to three locks
within 0.4 % of the centre and started each edge's search at the fit's edge.
With the complementary injector at tt the fit put the edges at 4.6417 and
4.9416 GHz, while the search found them at 4.6082 and 4.8985 GHz (10 ps runs).
The range is not centred on twice the free-running frequency, which that fit
assumes, so the search stepped 0.4 % at a time from a start 0.7 % and 0.9 %
off, and took 12 edge runs and 15 lock runs in all. A run that slips beats at
sqrt(D² − H²) at the output, which tells how far beyond the edge it lies, so a
first revision of the search probed just inside the edge that a slipping run's
beat gave with the fit's half range. In the 8-core run of commit 15006b9 it
took 40 edge runs over the four searches, but its guesses fell short: at slow a
run 0.25 % beyond the edge beat as fast as Adler's law puts a run 0.7 %
beyond it, and one search ran out of its seven runs with a 0.28 % bracket.

The fit now takes its points 1 % either side of the centre and fits the
centre's offset as a third unknown, which put the edges at tt and slow within
0.3 % (at tt a centre 1.0 % below twice the free-running frequency), though
0.9 % wide at fast. Each search brackets the predicted edge with a run each
side, steps outwards or inwards, each step twice the last, until it has a
bracket, then probes the edge that the beats of two slipping runs give (their
hyperbola needs no half range), confirms it with one run outside, and halves
otherwise. With an Adler divider whose prediction is up to 1.2 % off, the
search brackets each edge to 0.1 % within its seven runs
(``tests/test_benches.py``). In the fresh-clone run of commit d381658 it took
45 edge runs over the four searches, five more than the first revision: the
beats near the low edges do not follow the hyperbola either, and each guess
that falls short costs its confirming run. The edge search still takes the
largest share of the sign-off's CPU time.

Injector gate slow to settle once held off
------------------------------------------

With injection off the complementary injector's NMOS gate is held at vss, where
the third revision let it float near its threshold. At en it then had to charge
from 0 V through the 4 kΩ self-bias resistor into 1.25 pF, and the bias row read
13.2 ns at slow against its 10 ns. A 2 kΩ resistor and a 0.8 pF coupling
capacitor brought it to 9.0 ns on the schematic, and the drawn injector with its
wider off switches to 10.25 ns. The last part is vbi, which must slew the PMOS
gate's coupling capacitor through its bias resistor from vdd. The PMOS coupling
capacitor went from 24 to 16 units and vbi's reference from about 240 to 320 µA
at tt (its diode scaled with it, so the injector's current stays), and the row
reads 8.16 ns at slow and 8.58 ns at the slow, hot crossing (extracted
injector).

Injection off still pulled the tank
-----------------------------------

The first complementary injector held its gates off with 2 µm switches. Through
the coupling capacitors (about 40 Ω at 4.8 GHz) behind the 100 Ω source, a
switch of about 1 kΩ hardly lowers the gate swing, which reached cm through each
device's gate-drain capacitance and through the NMOS gate's bias resistor. The
free-running tank with the input present moved by 0.080 % at fast (code 28) and
0.029 % at tt (code 15) against the input absent, a residual injection about
4 % of the lock's. Switches of about 20 Ω (40 µm NMOS, 80 µm PMOS) hold the
shift to 0.020 % and 0.010 % (schematic injector), for 1.8 % less model lock
range at fast. A shunt of the input to vss while off did about as well
(0.017 %) but loads the PLL's output during the trim.

Injector probe lost in the extracted netlist
--------------------------------------------

The benches read the injector's current from its device, named as in the
schematic. Magic's netlist numbers its devices instead, so once the injector
was drawn ngspice read a device it could not find as 0 A, and the divider bench
at tt printed an injector current of 0 with no error. The joined-finger netlist
now takes each device's name from the schematic where its nets and model match
exactly one schematic device, and a zero injector current with injection on
stops the bench.

Window margin lost on the high side when hot
--------------------------------------------

The model's sweep of the complementary injector (``make model-sweeps`` at
commit 4a0dc4a) gives a window margin at every corner and crossing, now also
at ff, 125 C, 1.62 V, where the input no longer pulls the free tank. It falls
short of the design's 0.8 % at 125 C and 1.62 V: 0.62 % at tt and 0.59 % at
ff, against 0.79 % at tt in the third revision. At every point the nearer edge
is the high one (at tt and 125 C, 1.62 V, 2.27 % low and 0.62 % high), so the
lock range is not too narrow but sits low. Two things put it there. The drive
pulls the locked tank, so the lock range's centre lies about 0.9 % below twice
the trimmed free-running frequency (the transistors' edges at tt, and the
three-point fit's centre offset of -1.0 %), while the injector's own on and off
states move the free-running frequency by only 0.05 % at tt and 0.03 % at fast.
The tank then falls 0.6 % from 27 to 125 C at the same code. The narrower
range of the lower current (5.8 % in the model at tt against 6.45 %) leaves
less room for both. One attempt was made at the lever of current: an injector
reference diode of 4.2 µm in place of 4.9 µm, about 17 % more injector current
and 11 mW at tt, raised the margin only to 0.67 % at tt and 0.62 % at ff
(model, extracted injector), because the pull grows with the drive.

Two more attempts were run on the model's margin bench at 125 C and 1.62 V
(crossings tt_hot_low_supply and fast_hot_low_supply), in a scratch copy with
the extracted core edited as its schematic. For the Colpitts ratio the unit
capacitors were reconnected in the extracted netlist, so their wiring stays
that of the drawn core. The unchanged copy gave the recorded 0.623 % and
0.591 %.

2. The Colpitts ratio C1 : 2C2 at 18 : 22 units in place of 16 : 24 (feedback
   0.45). The injected quadrature current rose about 9 %, its mean (the pull)
   stayed at 0.021 mA, and the tank fell about 0.04 % less when hot. The
   margin read 0.921 % at tt but 0.403 % at ff, where the procedure's code now
   lands 0.21 % below 2.40 GHz. At 14 : 26 it read 0.380 % at ff. With 18 : 22
   the trim at slow kept its largest step at 0.6926 % and its range at
   9.07 %.
3. The cross-coupled PMOS pair at 100 µm in place of 120 µm, for a smaller
   temperature coefficient. The tank fell about 0.05 % less from 27 to 125 C,
   but the injected current fell by 13 to 19 %. The margin read 0.869 % at tt
   and 0.436 % at ff, and the trim's largest step at slow rose to 0.7087 %,
   over its limit.

Where 2.40 GHz falls between two codes moves each figure by up to 0.28 %,
because one code moves the tank by 0.57 % at tt and 0.48 % at ff. Scaled to a
code that lands on 2.40 GHz, the high margin at ff is 0.52 % as drawn, 0.615 %
with 18 : 22 and 0.51 % with the narrower pair, and at tt (whose code lands
0.19 % low) 0.81 % as drawn. No attempt closes the gap at ff, so none was
taken.

The tank's fall of 0.64 % from 27 C, 1.8 V to 125 C, 1.62 V at ff and code 28
(free runs of 150 ns, extracted netlists) is 0.51 % of temperature and 0.18 %
of supply. The kit's MIM capacitor has no temperature coefficient and the
inductor model is fixed. Junction areas set to zero remove 0.09 % of the fall
(PMOS pair 0.047 %, Colpitts devices 0.031 %, trim switches 0.014 %). The rest
is gate and channel capacitance, with the swing falling from 486 to 298 mV,
and about 0.3 % of it comes with the PMOS pair.

The variables that set the margin, and what moved each:

- injector current: attempt 1 (17 % more);
- Colpitts feedback ratio: attempt 2 (18 : 22 and 14 : 26);
- PMOS pair width: attempt 3 (100 µm);
- Colpitts device width: a run at 60 µm left the hot fall at 0.635 %;
- tail current: held on iref at 0.35 mA (design review X1, X2); 0.4 mA lost
  the window at fast in the hot start-up's first attempt, and tails of 35 µm
  did not start at 27 C;
- Colpitts gate bias vg and the injector's split between its NMOS and PMOS:
  not moved;
- inductance (5 nH): not moved, because with the tank capacitance it sets the
  trim ratio r and its spread S, which hold the trim rows within 1.2 % of each
  other, and the start-up's loop gain scales with it;
- trim unit cell and the bank's tiling: not moved, because they set the step,
  and five bits with 8 % of range each way need a step of at least 0.52 %, so
  the code can land up to 0.26 % away at any design;
- the trim target: fixed by the specification's procedure at the code nearest
  2.40 GHz.

The model's low and high margins at every corner point show that a lock centre
0.21 % to 0.98 % higher would hold 0.8 % everywhere (1.19 % at a shift of
0.6 %). A capacitance switched onto the tank while injection is off would do
it within the procedure, but one tile on (12.5 fF in the bank bench at tt)
adds about 1.5 % to the capacitance that the trim is measured with, against the
1.2 % that S leaves between the step and range rows, so it would need the fixed
capacitor retuned below one unit. The window row itself holds at all twelve points on the transistors.

Trim step read small by the schedule
------------------------------------

The trim bench held code 0 until 65 ns and then stepped one code every 30 ns in
one transient, reading each code over the last 5 ns of its slot. The
free-running frequency still rises after en, by about 150 ppm between 60 and
90 ns at slow, because vg settles with a time constant of about 20 ns once the
oscillation has built up and the off tiles' nodes keep charging in
subthreshold (0.91 V at 30 ns, 1.04 V at 200 ns on bit 0 at slow). Code 1 was
read 30 ns after code 0, so every step came out about 0.015 % small: the
sign-off run of 1cd0af4 gave 0.6997 % at slow, where codes 0 and 1 held on
their own and read over the same window give 0.7143 %. The slot's settling
check (0.02 % between the halves of its last 5 ns) cannot see a rise of about
16 ppm in 5 ns.

Each code now runs on its own from the start, held on its pins, and the post
script fails unless every code is read at the same time after en. With the
rig's 60 ns of noise as the seed, code 31 at fast needed about 75 ns to settle
and the noise jittered the steps by ±0.002 % until it stopped, so 32 runs of
80 ns a corner took 2.9 times the old bench's CPU time. One differential kick
of 0.25 pC across the tank 6 ns after en settles every code within 35 ns, and
the figures read 40 to 45 ns after en lie within 0.0007 % of those read 75 to
80 ns after a noise start (0.7140 against 0.7147 % at slow, range at fast
8.0605 against 8.0623 %). KLU factors the netlist about a fifth faster than
the default solver, and the bench now takes 182 CPU-seconds a corner. The step
keeps rising slowly after that, to 0.7150 % 99 ns after en at slow, as the
off tiles' nodes charge further.

Trim ratio spread, read at one time
-----------------------------------

Read at one time after en, the largest step at slow is 0.714 % and the range
at fast 8.06 %, so S is 1.173 against the 1.160 at which both rows can hold.
The attempts below were run in scratch copies with the changed devices scaled
in the extracted netlists and their schematics alike (the wiring of a larger
device is not included), on a bench that holds codes 0, 1, 14 to 17 and 31
from the start with the rig's noise as the seed and reads them 70 to 75 ns
after en. Each candidate that met the trim rows was then run for the
free-running start-up at its own code at ff, 125 C, 1.62 V (``trimmed_startup``
of the crossings) and for the model's window margin there (``margin``), the two
listed misses that a change may not worsen by more than a tenth (69.1 ns and
0.59 %). The unchanged copy gave 0.7147 %, 8.062 %, S 1.174, 69.09 ns at code
28 and 0.591 %.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Step at slow, range at fast, S
     - Start-up at ff, 125 C, 1.62 V; margin there
   * - 1a
     - Inductance 4.4 nH (Q 10 kept) with every tank MIM scaled: C1 18 and
       C2 27 units, fixed capacitor 2 × 11 units, bank unit 3.27 µm
     - 0.6847 %, 8.138 %, 1.112 (both rows met)
     - code 29 does not start: 1.1 mV after 200 ns; 0.594 %
   * - 1b
     - 4.5 nH, switches twice as wide, unit 3.38 µm, fixed 2 × 10
     - 0.6865 %, 8.078 %, 1.125 (both rows met)
     - 120.2 ns at code 28
   * - 1c
     - 4.9 nH with a Colpitts pair of 120 µm, unit 3.16 µm
     - 0.7176 %, 8.124 %, 1.168
     - 77.1 ns; 0.455 %
   * - 2a
     - The bias's iref and PMOS mirrors at L = 1 µm, for a tail current
       flatter over supply (the tails rose 9.9 % from 1.62 to 1.98 V at tt)
     - 0.7144 %, 8.109 %, 1.166
     - 79.6 ns (the larger mirror gates slow vbn at en)
   * - 2b
     - vg fed by a mirrored current in place of its resistor from vdd, and
       the iref mirror at L = 1 µm
     - 0.7146 %, 8.092 %, 1.169
     - not run (row missed)
   * - 2c
     - 18.8 kΩ across the tank, alone and with 2b
     - 0.7133 %, 8.141 %, 1.158; 0.7135 %, 8.181 %, 1.152
     - 90.5 ns; 89.2 ns
   * - 3a
     - Trim switches twice as wide, unit and fixed capacitor unchanged
     - 0.6297 %, 7.252 %, 1.169
     - not run (range missed)
   * - 3b
     - Switches 2.5 and 3 times as wide with units of 3.4 and 3.5 µm, fixed
       2 × 8
     - 0.7541 %, 8.459 %, 1.171; 0.7596 %, 8.569 %, 1.162
     - not run (ratio not centred)
   * - 4a
     - A 60 kΩ res_xhigh_po (W 0.35, L 8.2 µm) from each tile's x and y to
       d_kb, beside the pass devices, bank unit 3.09 µm, 5.02 nH for the
       landing at ff; resistors as kit devices outside the drawn bank
     - 0.6962 %, 8.079 %, 1.141 (both rows met)
     - 69.9 ns; 0.71 %
   * - 4b
     - 4a drawn: a resistor column between tile bodies, the plates bridged
       over it (bank 3501 µm²), extracted, at 5 nH
     - 0.6602 %, 7.575 %, 1.165; unit 3.2 µm: 0.7067 %, 8.079 %, 1.158;
       with it 44, 40 and 30 kΩ: S 1.153, 1.152 and 1.151
     - 87.6 ns at code 25 with 40 kΩ (2.40 GHz landing 3 codes low);
       the others not run (rows missed)

Two probes that are not circuits show where S comes from. The core's tails
8 % narrower at the fast corner alone gave a range of 8.206 % there (S about
1.150), and the reference current 8 % lower at fast alone gave 8.196 %: the
PMOS pair runs into triode at the peaks of code 0's 1.5 Vpp at ff, 125 C,
1.98 V, and its capacitance grows with the swing, so the fast corner's mean
ratio lies 10 % below tt's and the slow corner's only 4.5 % above it. Every
change that lowers S lowers the swing at fast or raises the MIM share of the
tank, and each of them also lowers the loop gain at ff, 125 C, 1.62 V, where
the free-running start-up at code 28 is already the slowest point of the
design. Attempts 1a and 1b meet both trim rows and are left out for the
start-up.

Attempt 4 lowers S without that cost. The resistors damp the codes with many
off tiles, so code 0 swings less at fast while code 28 at ff, 125 C, 1.62 V
keeps its loop gain, and they hold an off tile's nodes at vdd, so the step no
longer moves after en (0.6961 % at slow from 34 to 99 ns after en, against
0.7131 to 0.7150 % with the pass devices alone). Ideal resistors from each
node to d_kb of 100 kΩ and 50 kΩ a tile gave S 1.154 and 1.135, with the
start-up at 71.4 and 74.3 ns. Drawn, each tile's nodes gained 1.3 fF and tp and tn
21 fF. A femtofarad to ground on every tile node alone raised S by about 1.1 %
on the screen, while the 21 fF on the tank moved it by 0.1 %, so the drawn
resistors' heads, bodies and wiring take back the gain. No drawn attempt meets
the step row without worsening a listed miss by more than a tenth, so the
design is unchanged and the row stays in ``signoff/pending`` with its figure.
The lever left is a tile whose resistors add well under a femtofarad to its
nodes.

The variables that set S, and what moved each:

- inductance: 1a to 1c (4.4 to 4.9 nH), the strongest lever, about 0.1 of S
  per nH with the tank scaled;
- fixed capacitor and Colpitts capacitors C1 and C2: scaled with the
  inductance in 1a to 1c, which holds 2.40 GHz near code 15 at tt;
- bank unit cell and its tiling: 1a, 1b, 3b (3.16 to 3.5 µm, still 2^k tiles
  of one unit); the unit sets r but hardly S;
- trim switch width: 1b, 3a, 3b (0.4 % of S for each doubling);
- the off tiles' holding and loss: 4a, 4b, and the 100 and 50 kΩ screens;
- capacitance to ground on the tile nodes: 4b, and the screen of 1.3 fF a
  node (S 1.156 from 1.141);
- tail current and its supply dependence: 2a, 2b, and the probes above;
- tank loss: 2c;
- Colpitts pair width: 1c (120 µm, margin 0.455 %);
- PMOS pair width: 160 µm raised S to 1.19 to 1.22 with 4.4 and 4.6 nH,
  and 100 µm cost the window margin (attempt 3 of the window margin);
- Colpitts gate bias vg: its replica current 32 % higher and 27 % lower
  moved S by 0.2 % at most and the start-up to 67.6 and 72.0 ns;
- the buffer's input load (about 31 fF a side, a tenth MIM): estimated at
  0.3 % of the tank, not run;
- the inductor's Q: set by the specification.
