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

The block run of the injection path gave an injected differential current
(I_eff) of 0.19 mA against a tank swing of 0.8 V differential peak, which by
Adler's bound is a full lock range near 1.8 %. The plan expected 0.5 to
0.75 mA. Doubling C2, raising C1 to 2·C2 or doubling the injector did not move
I_eff, because the injector's poly load leaves its drain near 0.85 V at typical
and the injector works in triode. The lock-range rows stay open with their
measured figures.
