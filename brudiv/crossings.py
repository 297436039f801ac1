import argparse
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

from brudiv.results import list_table

CONFIG = "crossings/brudiv.toml"
CORNERS = ("slow_hot", "fast_hot_low_supply", "fast_cold_high_supply", "slow_low_passives", "fast_high_passives")
# the shortest bench of each block, with the figures that judge it
BENCHES = {
    "startup": ("brudiv_core, brudiv_trim, brudiv_buf", ("t90_ns", "amplitude_mv", "swing_mvpp")),
    "bank": ("brudiv_trim", ("min_step_ff", "step_ratio", "code0_ff", "code31_ff", "code0_us")),
    "bias": ("brudiv_bias, brudiv_inj", ("bias_settle_ns", "injector_ma", "vbn_v")),
    "bias_startup": ("brudiv_bias", ("cell_start_ua",)),
    "blocks": ("brudiv_inj, brudiv_bias", ("zvg_ohm", "ieff_ma")),
}
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan)")


def run(bench, corner, signoff="signoff", config=CONFIG, out=None):
    """One bench at one crossing; returns its figures, or the first line of its failure."""
    command = [signoff, "sim", config, bench, "--corner", corner, "--samples", "0"]
    done = subprocess.run(command + (["--out", str(out)] if out else []), capture_output=True, text=True)
    first = (done.stdout.splitlines() or [""])[0]
    prefix = f"{bench} {corner}:"
    if done.returncode or not first.startswith(prefix):
        reason = (done.stdout + done.stderr).strip().splitlines()
        return None, reason[0] if reason else f"exit code {done.returncode}"
    return dict(FIGURE.findall(first[len(prefix):])), ""


def table(results, revision):
    lines = ["Crossed corners", "===============", "",
             "Each block's shortest bench was run once at the crossings of process, supply,",
             "temperature and passives that the specification's ranges allow, beyond the three",
             f"sign-off corners, by ``make crossings`` on {date.today().isoformat()} at commit {revision}.",
             "The drawn core and trim bank are simulated as extracted, the other blocks as schematics.",
             "This file is written by ``python3 -m brudiv.crossings``.", ""]
    for bench, (blocks, keys) in BENCHES.items():
        title = f"{bench} ({blocks})"
        rows = []
        for corner in CORNERS:
            figures, failure = results[bench, corner]
            cells = [figures.get(key, "none") for key in keys] if figures else [f"failed: {failure}"] + [""] * (len(keys) - 1)
            rows.append([corner, *cells])
        lines += [title, "-" * len(title), "", *list_table(["Crossing", *keys], rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brudiv.crossings",
                                     description="Run each block's shortest bench at every crossing and write the table.")
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    results = {}
    for bench in BENCHES:
        for corner in CORNERS:
            results[bench, corner] = run(bench, corner, args.signoff)
            figures, failure = results[bench, corner]
            print(f"{bench} {corner}: " + (" ".join(f"{key}={value}" for key, value in figures.items()) if figures else f"failed: {failure}"))
    args.output.write_text(table(results, revision) + "\n")
    failed = [key for key, (figures, _) in results.items() if figures is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
