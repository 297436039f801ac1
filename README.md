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

RESULTS_TABLE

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
