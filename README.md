# brudiv

brudiv is an injection-locked divide-by-two for the clock path of a 4.8 Gb/s
optical transceiver on SKY130. It takes the 4.8 GHz PLL oscillator at 400 mVpp
from a 100 ohm source and delivers a locked 2.4 GHz differential CML clock. The
divider is a differential class-C Colpitts oscillator whose tank is trimmed
once at 27 C by a 5-bit MIM bank. The input is injected at the midpoint of the
split Colpitts capacitors, the node that carries the oscillation's second
harmonic and is a virtual ground for the oscillation itself, so the injection
needs no device in the tank.

```
          inj (4.8 GHz, 100 ohm source)
            |
      [brudiv_inj]----cm----+
                            |
 iref -> [brudiv_bias] -> [brudiv_core] = tp/tn = [brudiv_ind]   (lumped 5 nH, Q 10)
            | vbn vg vbi    |        |
 en, inj_en +               | [brudiv_trim] <- d0..d4
                            |
                      [brudiv_buf] -> outp/outn -> next divider
 clk rst_n csb sdi -> [brudiv_ctrl] -> en inj_en d0..d4
```

The core (brudiv_core) and the trim bank (brudiv_trim) are drawn by
klayout.db scripts and are clean in KLayout's and Magic's DRC and in netgen's
LVS. Every row of the divider simulates their extracted netlists, with the
other blocks as hand-written subcircuits.

## Results

Every figure below comes from the `.ci/run` on a fresh clone of commit
06d7341 (2026-12-20) under `taskset -c 0,1`. The rows of the whole divider
simulate the extracted core and trim bank (Magic's capacitance extraction with
each transistor's fingers joined, `make extract`) with the other blocks as
hand-written subcircuits, in ngspice 45 at the corners tt (27 C, 1.8 V), slow
(ss, high R and C, -40 C, 1.62 V) and fast (ff, low R and C, 125 C, 1.98 V).
signoff prints these rows as "met on the schematic" because the bias,
injector, buffer and inductor have no layout. No figure comes from a model,
which is not built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| whole divider with its logic, worst drift at 4.788, 4.800 and 4.812 GHz, typical | at most 0.2 deg/cycle | 0.00009 | tt | met |
| the same at every corner | at most 0.2 deg/cycle | 0.00104 | slow | met |
| window 4.76 and 4.84 GHz with the 27 C code, -40 and 125 C, 1.62 and 1.98 V | at most 0.2 deg/cycle | 0.00066 | slow, 125 C, 1.62 V | met |
| lock range at the worst corner | at least 3.8 % | 3.817 (4.6820 to 4.8642 GHz) | fast | met |
| lock range at typical | at least 5 % | 5.537 (4.6386 to 4.9028 GHz) | tt | met |
| lock range at typical, stretch | at least 7 % | 5.537 | tt | not met (stretch) |
| trim monotonic | 1 | 1 | every corner | met |
| largest trim step | at most 0.7 % | 0.820 (code 15 to 16) | slow | open, out of reach after three attempts |
| trim range each way | at least 8 % | 8.378 | fast | met |
| buffer output | at least 400 mVpp | 886.7 | fast | met |
| start-up to 90 % at slow, 16 mismatch samples | at most 50 ns | 34.13 | slow, sample 9 | met |
| power at typical, reference included | at most 16 mW | 15.05 | tt | met |
| bias within 95 % 10 ns after en (the project's own row) | at most 10 ns | 9.41 | slow | met |
| model against transistors | 15 %, one step | none | | open, model not built |
| logic bench, reset, route and slack | | none | | open, not built |

The lock range at slow is 7.12 % at -40 C (4.5932 to 4.9322 GHz) and 4.99 % at
125 C and 1.62 V with the same code (4.6425 to 4.8801 GHz); every edge is
bracketed to 0.1 %. The production procedure picks code 16 at tt, 6 at slow and
29 at fast.

| Drawn block | Area | Wiring on tp and tn | DRC (KLayout, Magic), LVS | Own row |
|---|---|---|---|---|
| brudiv_core | 2521 µm² | 54.3 and 54.0 fF | clean, match | start-up at slow with the extracted core 26.4 ns (at most 50) |
| brudiv_trim | 5996 µm² | 94.7 and 94.4 fF | clean, match | smallest step of the bank alone 9.57 fF over 16 samples (at least 0) |

Both planted layout faults are caught: the open Colpitts capacitor by LVS of
brudiv_core, and trim bit 4 built from 8 units (in the schematic and the
layout script alike) by the bank's own row. The open rows and the parts not
built yet are listed, with their reasons, in `signoff/pending`. The design
failures met on the way, and the three recorded attempts at the trim ratio, are
in `doc/failures.rst`. The crossed corners are in `doc/crossings.rst`.

### Run time

The fresh-clone `.ci/run` under `taskset -c 0,1` took 36.2 minutes of wall time
and 71.3 CPU-minutes (4229 s user, 49 s system), of which the sign-off of the
divider took 34.1 minutes. Each bench's share was measured with `signoff sim`
on this 8-core machine at commit 06d7341, every corner and sample of the bench
in one call, while the CI run held two other cores:

| Bench | Runs | CPU-minutes |
|---|---|---|
| lockrange | 3 corners, 4 searches of up to 17 lock runs | 28.6 |
| window | 12 points, a procedure and 2 lock runs each | 15.8 |
| trim | 3 corners, 1 µs each | 10.6 |
| divider | 3 corners, a procedure and 3 lock runs with the logic | 10.3 |
| startup | 16 mismatch samples at slow | 4.7 |
| bank (brudiv_trim) | 16 mismatch samples at tt | 1.4 |
| startup (brudiv_core) | slow | 0.6 |
| bias | 3 corners | 0.4 |

`make divider` took 3.6 minutes on one core (`taskset -c 7`) once the logic
and the extraction were built.

## Use

| Command | What it does |
|---|---|
| `make divider` | runs the whole divider with its control logic at the typical corner, prints the lock verdict at 4.788, 4.800 and 4.812 GHz and draws the Lissajous trace into `build/divider_lissajous.png` |
| `make check` | builds the logic, the layouts and their extraction, runs the tests and runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws `build/gds/brudiv_core.gds` and `build/gds/brudiv_trim.gds` |
| `make extract` | extracts both layouts through `signoff extract` and joins each transistor's fingers into one device (`build/pex/`) |
| `make crossings` | runs each block's shortest bench at the crossed corners and writes `doc/crossings.rst` (outside CI) |
| `make blocks` | block runs at typical: vg impedance at 4.8 GHz and the injected differential current I_eff |
| `make plots` | redraws the datasheet's curves from the last sign-off run, and the layout pictures |

`make check` is the test command, and CI runs it through `.ci/run`.

The project needs the `signoff` command, which judges every bench, row and
fault of the configurations in `signoff/` against the specification's limits.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that all that failed is listed in `signoff/pending`, which CI prints.
It also needs ngspice 45 with the Icarus co-simulation shim, Icarus Verilog 13,
Magic and netgen, the SKY130 PDK under `PDK_ROOT`, a Python with the klayout
module in `PYTHON_EXE`, and Python 3.11 with the packages of
`requirements.txt`.

Magic writes every finger of a transistor as a transistor of its own, and
ngspice then ran a free-running start-up of the drawn divider 3.5 times slower
than with the schematic. `make extract` therefore joins each transistor's
fingers into one multi-finger device and keeps every parasitic capacitor, and
`signoff/brudiv.toml` names that netlist as the blocks' extraction. signoff
checks it against the schematic and against Magic's own capacitance before it
simulates it. The analog configurations of the two blocks simulate Magic's
netlist as it is.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the top `brudiv.spice` that joins them, and `leaves.spice` that includes the blocks for a plain deck |
| `layout/` | the klayout.db scripts of brudiv_core and brudiv_trim, and the picture script |
| `rtl/` | `brudiv_ctrl.sv`, the serial register of the trim code and the enables |
| `benches/` | ngspice decks and the plain files that the command benches include: the rig, the pins, the control frame, the tank noise source and the replica devices |
| `brudiv/` | the Lissajous lock measurement, the production trim fit, the command benches, the finger joining of the extraction, the noise source and the crossings run |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossed corners, outside CI |
| `doc/` | datasheet, design review, design failures, crossings and pictures |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
