Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
again by a second reading of the plan and the specification. Each finding below
names the case that fails, how severe it is, the fix taken and the test or run
that covers it. A run that is not built yet is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no capacitor on the Colpitts gate bias, the 4.8 GHz common mode on
       the sources drags vg through the gate capacitance, and most of the
       injection is lost.
     - high
     - vg carries 2.1 pF of MIM (16 ohm at 4.8 GHz) and is biased from its own
       resistor branch, which stays on while en is low, so it needs no
       settling after en.
     - ``blocks`` bench (vg impedance at 4.8 GHz); ``startup`` row at slow
       with 16 mismatch samples
   * - R2
     - A fixed-length lock run holds fewer than 200 output cycles after
       100 ns at a low lock edge, so the edge search errors out or clamps.
     - high
     - Each lock run lasts 100 ns plus 210 output periods at the lower of
       f_in/2 and the free-running frequency, less 3 %. A short record is an
       error that stops the bench, never an unlocked reading.
     - ``tests/test_lissajous.py`` (truncated record fails); ``lockrange``
       bench prints both edges
   * - R3
     - A free-running core within 1.33 MHz of 2.400 GHz drifts less than
       0.2 degree per cycle, so a dead injector can pass at 4.800 GHz.
     - medium
     - The divider bench locks at 4.788, 4.800 and 4.812 GHz and reports the
       worst drift.
     - ``divider`` bench; a test with a free-running pair 0.8 MHz from f/2,
       which passes alone at 4.800 GHz and fails as the worst of three
   * - R4
     - The schematic is exactly symmetric and every control acts in common
       mode, so the core starts only from round-off and benches measure a
       growing or silent oscillation.
     - high
     - Every bench that runs the core adds the same seeded differential noise
       current (trrandom) across the tank, sized by the ``tank_noise`` bench.
       The trim bench instead starts each code with one differential kick.
       Every lock and procedure window is rejected below 90 % of the final
       amplitude.
     - every bench of the core
   * - R5
     - The MIM edge term moves a small unit cell more than a large plate, so
       the trim ratio moves about 7 % over the capacitance corners.
     - high
     - Every tank capacitor (fixed, C1, 2·C2 and the trim units) is an array
       of one 3.2 µm unit cell, and the ratio is set with the switch node's
       own capacitance counted.
     - ``trim`` rows at tt, slow and fast on the schematic
   * - R6
     - With 1 mA a side the core would swing 0.8 V, and at slow the Colpitts
       sources would conduct backwards.
     - medium
     - The swing is set by the tail current and the class-C conduction, and
       the divider bench prints the tank and source voltages of its run.
     - ``divider`` bench log at slow (tank_dc, tank_min, source_dc,
       source_max); ``window`` bench at both supplies
   * - R7
     - The lock-range budget used the lossless injection ceiling.
     - high
     - The budget is written in the 2.4 GHz differential current that the
       injection produces (I_eff), measured in a block run.
     - ``blocks`` bench (I_eff); ``lockrange`` rows at every corner
   * - R8
     - Adler's simple form differs from its full form by 20 % at the
       planned injection ratio.
     - medium
     - The model uses the full form, with η the injected quadrature current
       over the tank's loss current G·V_diff at the free-running swing.
     - ``model`` bench at tt (``model_range``)
   * - R9
     - The sign-off run did not fit CI.
     - high
     - Lock edges are predicted from the lock phase slope at the centre and
       bracketed by at most five runs each. Runs at fixed inputs share one
       ngspice process with alterparam and reset.
     - CPU time of the whole sign-off run, recorded in the README
   * - R10
     - The injector fault was aimed at a long bench that would fail on a clean
       copy while the lock range was short.
     - medium
     - The injector fault is caught by the model's own check at tt
       (``adler`` bench, a few block runs), whose bar of 4.7 % is 85 % of the
       clean model's 5.58 %.
     - ``model_lockrange`` row and its ``[[fault]]``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The drift figure is a peak-to-peak wander over 200 cycles, so an
       output with a second tone 120 MHz away at 0.26 of its amplitude swings
       ±15 degrees every 20 cycles and still reads 0.15 degree per cycle.
     - high
     - Each cycle must repeat the one before within 2 degrees of phase and
       2 % of amplitude. Where it does not, the drift is raised to the worst
       step, which is always above the bar.
     - ``tests/test_lissajous.py`` (the 120 MHz case reads as not locked)
   * - S2
     - The window and lock-range rows bind the extracted divider, but the
       benches simulate the hand-written core and trim.
     - high
     - Both blocks are drawn, and ``signoff/brudiv.toml`` names their
       layouts and extracted netlists, so every row of the divider simulates
       them. A missing or mismatched netlist stops the run.
     - every bench of ``signoff/brudiv.toml``; ``make extract``
   * - S3
     - Lock range is never searched at slow process and 125 C, where the
       injector's transconductance is lowest.
     - medium
     - At the slow process corner the lockrange bench also searches at 125 C
       and 1.62 V with the same 27 C code, and reports the smaller range.
     - ``lockrange`` bench at slow

Third review
------------

The second revision of the plan was read again with the first cut's measured
figures beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Only part of the tank capacitance is MIM, so the trim ratio follows
       the capacitance corner (0.0138 at slow, 0.0115 at fast against 0.0131)
       and the step and range rows cannot both hold.
     - high
     - Switch-node parts scaled with the bit, the tank's non-MIM capacitance
       cut in the layouts, the ratio measured at slow and fast. After three
       attempts the ratio still spreads by 1.16 to 1.18 from slow to fast,
       against 1.147, so the range row is kept and the step row stays open
       (``doc/failures.rst``).
     - ``trim`` rows at tt, slow and fast
   * - T2
     - A cross-coupled device at peak current has Vsd − Vdsat = \|Vt\| − 2A, so
       the 50 mV rule cannot bind the pair.
     - high
     - The rule binds the Colpitts pair at its conduction peak. The divider
       bench prints that margin and the pair's \|Vt\| − 2A from lone copies of
       the devices biased at the core's own peak voltages.
     - ``divider`` bench at every corner (``colpitts_margin_v``,
       ``pair_vt_minus_2a_v``)
   * - T3
     - The lock-range form I_eff·ωL/V_diff predicts 2.2 % where the
       transistors lock over 5.8 %.
     - high
     - The factor was found at typical in the definitions of I_eff and
       V_diff (``doc/failures.rst``). The injected current was read at one
       injection phase (1.78 times short of its reach over the phase) and
       the tank was held at 0.8 V where it swings 0.52 V (1.54). The model
       holds the tank at its measured swing and turns the phase, with no
       fitted factor.
     - ``model`` bench at tt (``model_range``, ``model_code``); the injector
       fault
   * - T4
     - Once the trim has its layout key, a schematic patch of bit 4 reaches
       no simulation.
     - medium
     - The fault patches the schematic and the layout script alike and is
       aimed at ``bank_monotonic`` of the drawn bank.
     - ``[[fault]]`` of ``signoff/brudiv_trim.toml``
   * - T5
     - One locked phase cannot give the lock edges, so the first cut's search
       ended on an unbracketed edge.
     - medium
     - The bench measures the free-running frequency, locks at three inputs
       0.4 % apart, fits the path phase and half range, then brackets each
       edge to 0.1 % in at most seven runs. An edge left unbracketed is
       printed as a bound.
     - ``lockrange`` bench at every corner; ``tests/test_benches.py``

Found in the first cut's runs
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Two series nfet_01v8 switches cut the injector's bias off at slow, so
       every lock run there ran with the injector starved.
     - high
     - The enable switches sit between vdd and the PMOS mirror sources, with
       an always-on copy in the diode leg. The lock benches print the
       injector's current.
     - ``bias_at_enable`` row (bias bench) at every corner; crossings;
       ``injector_ma`` of the divider, window and lockrange benches
   * - B2
     - The ss process picked code 1 before any layout capacitance was added.
     - high
     - The fixed capacitor was set with the extracted wiring counted.
     - the code printed by every bench at every corner
   * - B3
     - The window and lockrange benches disagreed at slow, -40 C and
       1.62 V.
     - medium
     - The cause was B1 (``doc/failures.rst``). With the bias mended, both
       benches read that point well inside the lock range.
     - ``window`` and ``lockrange`` benches at slow
   * - B4
     - The sign-off run took 261 CPU-minutes, more than CI's two hours on 2
       cores.
     - high
     - A 5 ps step, tank noise for the first 60 ns only, static pins through
       a source resistance, shorter procedure slots, the Adler-fitted edge
       search, and extracted netlists with their fingers joined.
     - the CPU table of the README

Found in the drawn divider's runs
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The trim step was left out of reach with the carries at 1.26 times a
       step. At slow the steps were 0.704 % at code 0 but 0.809 % and
       0.820 % at the 7-to-8 and 15-to-16 carries, so the carries alone
       cost the row.
     - high
     - The bank is drawn as identical per-unit tiles, so every part on a
       switch node comes with the unit. The levers taken after that, and
       their figures, are in ``doc/failures.rst``.
     - ``trim_step`` and ``trim_range`` at every corner; the bank bench's
       ``step_ratio`` at tt, slow and fast
   * - U2
     - The lock range at fast cleared its 3.8 % row by 0.017 %, and the
       window's narrowest margin was 0.41 % of the edge at ff, 125 C,
       1.62 V. Both fell with temperature at the fast process.
     - medium
     - The model's block runs named the injected quadrature current as the
       factor. The injector now works into a PMOS current-source load and
       takes a constant-gm share in its reference, so its current rises when
       hot. The lock range at fast (lockrange bench, extracted) rose from
       3.82 to 4.22 % with the blocks of the second revision and reads
       4.93 % with the redrawn core and trim bank in the fresh-clone run of
       commit 9a0ea2d.
     - ``lockrange_worst`` at fast; the model's sweeps
   * - U3
     - The divider bench ran the production procedure at the corner's own
       temperature and supply, so its rows ran a code that the 27 C trim
       would not pick.
     - medium
     - The divider bench trims at 27 C and 1.8 V and prints the
       procedure's temperature.
     - ``divider`` bench at every corner (``procedure_temp_c``)
   * - U4
     - The datasheet said that the largest trim step missed 0.7 % at every
       corner, while the same run gave 0.652 % at fast.
     - low
     - The datasheet's trim sentences give the run's figures corner by
       corner.
     - ``doc/datasheet.rst`` and the generated results
   * - U5
     - The cross-coupled and Colpitts pairs were drawn as mirrored halves,
       so a gradient across the core became a pair offset.
     - low
     - The PMOS pair is interdigitated (abbaabbaabba a half, mirrored), the
       Colpitts pair is common-centroid (aabbbbaa a half) and the tails are
       interdigitated (abba a half).
     - LVS of ``brudiv_core``; ``startup`` row at slow over 16 mismatch
       samples

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At 3.5 nH the core does not start at slow: the small-signal loop gain
       of about 1.4 at slow and -40 C and 1.15 at the hot crossing scales
       with QωL and falls to about 1.0 and 0.8.
     - high
     - The inductance stays at 5 nH.
     - ``startup`` row at slow over 16 samples; the hot crossing in
       ``doc/crossings.rst``
   * - V2
     - Restoring that loop gain with a larger core lowers the impedance at
       cm against the injector's load, so η falls and the lock-range rows
       fail; a larger current at the same width grows the swing and lost
       the 4.84 GHz edge at fast.
     - high
     - The core's current stays. The fast corner's margin comes from the
       injector (U2).
     - ``lockrange`` at every corner; ``power`` at tt
   * - V3
     - A lower inductance alone cannot bring the trim ratio's spread under
       the 1.147 that the step and range rows allow together.
     - high
     - The step's composition is the last lever. The kit's vpp cells move
       with the capacitance corner and cannot serve as its non-MIM part.
     - ``trim_step`` and ``trim_range`` at slow and fast
   * - V4
     - Identical tiles that each carry bit 0's fixed load widen the spread.
     - high
     - Each tile's switch node carries 1.6 fF to ground and lines against
       the 2.5 fF of the old bit 0, and the bank's code-0 capacitance is no
       higher than before (83.5 against 84.9 fF at tt).
     - the bank bench at tt and both capacitance corners; trim rows
   * - V5
     - Tiles copying bit 0's 41 kΩ holders would add about 0.2 mS of loss at
       the low codes and slow the start-up to about 50 ns.
     - medium
     - An off tile's nodes are held by a minimum nfet in subthreshold, so
       the bank's loss at code 0 falls from 62 to 6.2 µS at tt.
     - ``startup`` row at slow over 16 samples; the bank bench's
       conductance at code 0

Found in the runs of the third revision
---------------------------------------

These findings were read from the logs and netlists of the third revision
(commit 1abca0f): the fresh-clone sign-off, free-running start-ups at 125 C and
1.62 V at several codes, the model's free run at ff, 125 C, 1.62 V with the input
present and absent, and the trim bench at slow over four mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Free-running at 125 C and 1.62 V, the start-up slows as the code rises,
       because the on tiles' switch loss lowers the loop gain. At ss, code 4
       reached 90 % in 40.3 ns and code 16 in 83.2 ns, and at code 28 the
       core did not oscillate. At tt code 15 took 49.2 ns and at ff code 28
       took 73.4 ns. The start-up row at slow and -40 C is met.
     - medium
     - The core must oscillate at every window point at the code that the
       procedure picks for its process, and that start-up time is printed at
       125 C and 1.62 V. The tails stay on iref (X1).
     - ``make crossings`` (``trimmed_startup``, the hot start-up at each
       process's own code); ``startup`` row at slow over 16 samples
   * - W2
     - The fresh-clone sign-off of commit 9a0ea2d took 155.3 CPU-minutes. A
       2-core machine that runs the benches 1.4 times slower would need about
       110 of CI's 120 minutes, with three blocks and the macro still to be
       extracted.
     - high
     - The whole sign-off, with every block drawn and the macro's row, must
       take at most 90 CPU-minutes. Every extracted netlist has its fingers
       joined, and the macro row runs at 4.800 GHz only.
     - the fresh-clone CI run on two cores; the CPU table of the README
   * - W3
     - The trim step at slow is 0.6982 % at nominal against the 0.7 % row.
       Four mismatch samples gave 0.6974 to 0.7000 % (sigma 0.0011 %), so a
       few dies in a hundred at slow would exceed the row at code 0.
     - low
     - The row is judged at nominal, as the specification states it. The
       spread is measured outside CI, and the step's composition is the
       lever that would close it.
     - ``make trim-spread`` (codes 0 to 2 at slow over 16 samples,
       ``doc/trim_spread.rst``)
   * - W4
     - With inj_en low and the 4.8 GHz input present, the injector still
       reached cm. Its NMOS gate, AC-coupled from inj and biased from cm,
       conducted on the input's peaks, and its Cgd fed the input through. At
       ff, 125 C, 1.62 V and code 28 the free tank was pulled by ±0.15 % in
       frequency and ±7 % in envelope at the 44 ns difference period, and the
       model's free run there never settled. At tt, 27 C and code 15 the tank
       locked to half the input from 0.105 % away with injection off.
     - medium
     - inj_en low holds both injector gates off (the NMOS gate at vss, the
       PMOS gate at vdd), so the input reaches cm only through off-state
       capacitance. At the code nearest 2.40 GHz at every corner, the
       free-running frequency with the input present must stay within 0.05 %
       (a tenth of a step) of its value with the input absent, and the
       amplitude must settle as it does without the input.
     - the ``injection_off_shift`` row (the ``lockrange`` bench's
       free-running shift with the input present and absent at inj_en low,
       at every corner and at slow also hot); ``make model-sweeps``

Review of the fourth revision
-----------------------------

The plan of the fourth revision (a core tail that rises with temperature for
the hot start-up, a complementary injector for power, the CPU budget and the
macro) was checked by hand calculation against the third revision's measured
figures and the kit's model files, and the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A constant-gm share in the core tails follows the cell's current, which
       is 0.62, 0.99 and 1.43 of its typical value at slow and -40 C, at ss
       and 125 C, and at ff and 125 C. Half the tail on that share would slow
       the slowest of 16 start-ups from 31.6 to about 46 ns and give nothing
       at ss and 125 C, while code 28 at ff and 125 C would need at least
       0.4 mA, the tail current that lost the window there.
     - high
     - The tails stay on iref. The hot budget applies at the code that each
       process picks, and the other levers (lower loss in the on tiles, a
       wider pair) are judged against the trim ratio's spread first.
     - ``startup`` row at slow over 16 samples; ``make crossings``
       (``trimmed_startup``)
   * - X2
     - The trim range at fast (8.052 %) moves by 0.85 of any relative change
       in the mean trim ratio, so 0.76 % less ratio spends its margin. The
       pair is in triode at its peaks there (\|Vt\| − 2A = −0.19 V), and 5 %
       more swing at code 0 costs about 1.3 % of ratio, so a tail share above
       about 0.1 fails the range row.
     - high
     - Every change to the tail, the pair or the swing is judged against
       ``trim_range`` at fast, beside the lock range and the window.
     - ``trim_step`` and ``trim_range`` at fast
   * - X3
     - The power plan counted only the new PMOS gate at inj. The NMOS gate
       presents about 185 fF with its Miller term and the PMOS about 90 fF
       more, so both gates see about 0.79 of the 100 Ω source instead of
       0.89, which costs about 13 % of the lock range at fast (4.93 to about
       4.3 %). Two thirds of the injector current then gives 11.4 mW, not 11,
       and a PMOS gate behind 4 kΩ and 0.8 pF would settle about 16 ns after
       en without any row seeing it.
     - medium
     - The injector is sized on the total capacitance at inj, with the lock
       range at fast as the constraint, and the buffer can give up a quarter
       of its current. The PMOS gate's network settles within 1.5 ns and is
       part of the bias-at-enable row.
     - ``lockrange`` bench at fast; ``power`` row at tt;
       ``bias_at_enable`` row
   * - X4
     - A macro row at typical on Magic's netlist, with every finger a device,
       would take about 16 CPU-minutes (2.3 times the joined netlist), and
       five extracted blocks add 5 to 15 % to most benches. Separate budgets
       of 90 and 10 CPU-minutes would not hold (110 to 125 estimated).
     - medium
     - One budget of 90 CPU-minutes covers every drawn block and the macro's
       row. Every extracted netlist has its fingers joined, and the macro row
       runs at 4.800 GHz with the typical code.
     - the fresh-clone CI run on two cores; the CPU table of the README
   * - X5
     - The kit's mismatch term gives a 3.12 µm unit a sigma of 0.90 %, so the
       code-0 step (one tile) would vary by 0.64 % of itself and one sample in
       three at slow would exceed 0.7 %. Four samples measured far less
       (sigma 0.0011 % of frequency, 0.16 % of the step), which still leaves
       only 1.6 sigma to the row.
     - low
     - As for W3, the row is judged at nominal and the spread is measured
       outside CI.
     - ``make trim-spread`` (``doc/trim_spread.rst``)

Found in the runs of the fourth revision
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The trim bench read the codes in turn while the tank still drifted,
       so each step read 0.015 % small.
     - high
     - Each code runs alone, read at one time after en.
     - ``trim_step`` at every corner
