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

## Results

The figures below come from the `signoff run` inside `.ci/run` on a fresh clone of
commit 9d40378 (2026-12-20). Every figure is from the schematic: hand-written
subcircuits with junction areas and estimated wire loads, simulated in ngspice 45
at the corners tt (27 C, 1.8 V), slow (ss, high R and C, -40 C, 1.62 V) and fast
(ff, low R and C, 125 C, 1.98 V). No block is drawn yet, so no figure is from an
extracted layout, and no figure is from the model, which is not built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| whole divider with its logic, worst drift at 4.788, 4.800 and 4.812 GHz, typical | at most 0.2 deg/cycle | 0.0030 | tt | met |
| the same at every corner | at most 0.2 deg/cycle | 0.027 | slow | met |
| window 4.76 and 4.84 GHz with the 27 C code, -40 and 125 C, 1.62 and 1.98 V | at most 0.2 deg/cycle | 0.080 | slow, -40 C, 1.62 V | met |
| lock range at typical | at least 5 % | 5.82 (4.626 to 4.903 GHz) | tt | met |
| lock range at the worst corner | at least 3.8 % | 1.25 (4.770 to 4.830 GHz) | slow, -40 C | open |
| lock range at typical, stretch | at least 7 % | 5.82 | tt | not met (stretch) |
| trim monotonic | 1 | 1 | every corner | met |
| largest trim step | at most 0.7 % | 0.718 | slow | open |
| trim range each way | at least 8 % | 7.59 | fast | open |
| buffer output | at least 400 mVpp | 828 | fast | met |
| start-up to 90 % at slow, 16 mismatch samples | at most 50 ns | 22.8 | slow | met |
| power at typical, reference included | at most 16 mW | 15.06 | tt | met |
| model against transistors | 15 %, one step | none | | open, model not built |
| logic bench, reset, route and slack | | none | | open, not built |

The open rows and the parts not built yet are listed, with their reasons, in
`signoff/pending`. The design failures met on the way, and the three recorded
attempts at the lock range, are in `doc/failures.rst`.

Block runs (`make blocks`, schematic, on the cells of commit 9d40378): vg stays within
14.2 ohm of AC ground at 4.8 GHz at tt (12.2 ohm at slow), and the injection
produces an I_eff of 0.233 mA at tt and 0.180 mA at slow against a tank held at
0.8 V differential peak.

Run time, measured on this 8-core machine with every core busy: one lock run of
the divider bench (about 275 ns of transient, with the logic in co-simulation)
took about 4.2 minutes on one core, a window lock run (about 190 ns) about
2.1 minutes, and the whole `.ci/run` took 69 minutes of wall time and 261 minutes of CPU time
(the spec check alone 63 minutes, the planted trim fault 6 minutes). That is
far above the 60 CPU-minute target of the plan, mostly because every kit
buffer on a digital pin costs about as much simulation time as the core, and
the slow corner searches its lock range twice. On a 2-core machine the same run
would need more than two hours.

## Use

| Command | What it does |
|---|---|
| `make divider` | runs the whole divider with its control logic at the typical corner, prints the lock verdict at 4.788, 4.800 and 4.812 GHz and draws the Lissajous trace into `build/divider_lissajous.png` |
| `make check` | builds the logic, runs the tests and runs `signoff run` on every configuration in `signoff/` |
| `make blocks` | block runs at typical: vg impedance at 4.8 GHz and the injected differential current I_eff |

`make check` is the test command, and CI runs it through `.ci/run`.

The project needs the `signoff` command, which judges every bench, row and
fault of `signoff/brudiv.toml` against the specification's limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which CI prints. It also needs
ngspice 45 with the Icarus co-simulation shim, Icarus Verilog 13, the SKY130
PDK under `PDK_ROOT`, and Python 3.11 with the packages of `requirements.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `brudiv.spice` that joins them |
| `rtl/` | `brudiv_ctrl.sv`, the serial register of the trim code and the enables |
| `benches/` | ngspice decks, the bench fixture and the co-simulation wrapper of the logic |
| `brudiv/` | the Lissajous lock measurement, the production trim fit and the command benches |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | datasheet, design review and design failures |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
