import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import numpy as np

from brudiv.results import list_table

CONFIG = "crossings/brudiv.toml"
BENCH = "trim_spread"
CORNER = "slow"
STEPS = ("step_0_to_1_pct", "step_1_to_2_pct")
DRAWN = ("brudiv_core", "brudiv_trim", "brudiv_inj")
STEP_LIMIT_PCT = 0.7


class SpreadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    steps: tuple


def read_sample(folder):
    """The seed and both steps of one sample's run folder."""
    folder = Path(folder)
    number = re.fullmatch(rf"{CORNER}_sample_(\d+)", folder.name)
    if not number:
        raise SpreadError(f"{folder}: not a sample folder of the {CORNER} corner")
    try:
        deck, log = (folder / "run.sp").read_text(), (folder / "post.log").read_text()
    except OSError as error:
        raise SpreadError(f"{folder}: {error.strerror} ({error.filename})") from None

    seeds = set(re.findall(r"(?m)^\.option\s+seed=(\d+)", deck))
    if len(seeds) != 1:
        raise SpreadError(f"{folder / 'run.sp'}: {len(seeds)} distinct seeds, not one")
    steps = []
    for name in STEPS:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise SpreadError(f"{folder / 'post.log'}: {len(found)} lines of {name}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise SpreadError(f"{folder / 'post.log'}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value):
            raise SpreadError(f"{folder / 'post.log'}: {name} = {found[0]} is not finite")
        steps.append(value)
    return Sample(int(number.group(1)), int(seeds.pop()), tuple(steps))


def read_samples(bench_folder, count):
    folders = sorted(Path(bench_folder).glob(f"{CORNER}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    numbers = [int(path.name.rsplit("_", 1)[1]) for path in folders]
    if numbers != list(range(1, count + 1)):
        raise SpreadError(f"{bench_folder} holds samples {numbers}, not 1 to {count}")
    samples = [read_sample(folder) for folder in folders]
    if len({sample.seed for sample in samples}) != count:
        raise SpreadError(f"{bench_folder}: two samples share a seed")
    return samples


def statistics(values):
    """Mean, sample sigma, min and max; one value has no sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise SpreadError(f"{values.size} samples give no spread")
    # samples that all agree mean that the mismatch models did not act
    if np.ptp(values) == 0:
        raise SpreadError(f"all {values.size} samples give {values[0]:g}, so mismatch did not act")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def drawn_blocks(stdout):
    """signoff names the blocks it simulated as schematics; the drawn ones must not be among them."""
    lines = [line for line in stdout.splitlines() if line.startswith("Not a sign-off. Schematic of ")]
    if len(lines) != 1:
        raise SpreadError("signoff did not say which blocks it simulated as schematics")
    schematic = lines[0].split("Schematic of ", 1)[1].split(";")[0]
    named = {name.strip() for name in schematic.split(",")}
    missed = [name for name in DRAWN if name in named]
    if missed:
        raise SpreadError(f"{', '.join(missed)} ran as schematics: run 'make extract' first")


def record(samples, revision, day, command):
    lines = ["Trim step spread at slow", "========================", "",
             "The free-running frequency at trim codes 0, 1 and 2 was simulated at the slow corner",
             "(ss, high resistance and capacitance, -40 C, 1.62 V) with injection off, once for each",
             f"of {len(samples)} mismatch samples with the seeds shown, on the extracted core, trim bank",
             "and injector.",
             "Each code is held on its pins from the start in a run of its own, started by one kick across",
             "the tank, and read 40 to 45 ns after en, where it passes the trim bench's settling checks.",
             f"The steps are given as a share of the lower code's frequency. The run was made by ``{command}`` on {day} at",
             f"commit {revision}, and this file is written by it.", ""]
    rows = [[str(sample.number), str(sample.seed), *(f"{step:.4f}" for step in sample.steps)] for sample in samples]
    lines += list_table(["Sample", "Seed", "Step 0 to 1 (%)", "Step 1 to 2 (%)"], rows) + [""]
    summary = [statistics([sample.steps[index] for sample in samples]) for index in range(len(STEPS))]
    rows = [[label, *(f"{figures[key]:.4f}" for figures in summary)]
            for label, key in (("Mean", "mean"), ("Sigma", "sigma"), ("Min", "min"), ("Max", "max"))]
    rows.append([f"Samples above {STEP_LIMIT_PCT:g} %",
                 *(str(sum(sample.steps[index] > STEP_LIMIT_PCT for sample in samples)) for index in range(len(STEPS)))])
    lines += list_table(["Statistic", "Step 0 to 1 (%)", "Step 1 to 2 (%)"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brudiv.trimspread",
                                     description="Trim codes 0 to 2 at slow over mismatch samples, and their record.")
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=Path("build/trim_spread"))
    parser.add_argument("--output", type=Path, default=Path("doc/trim_spread.rst"))
    parser.add_argument("--signoff", default="signoff")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    revision = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              capture_output=True, text=True).stdout.strip() or "unknown"
    command = [args.signoff, "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", str(args.out)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="")
    try:
        if done.returncode:
            raise SpreadError(f"signoff sim exited with {done.returncode}: {done.stderr.strip()}")
        drawn_blocks(done.stdout)
        samples = read_samples(args.out / "spec" / BENCH, args.samples)
        text = record(samples, revision, date.today().isoformat(), " ".join(["python3 -m brudiv.trimspread", *argv]))
    except SpreadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
