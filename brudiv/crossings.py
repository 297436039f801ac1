import argparse
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

from brudiv.results import list_table

CONFIG = "crossings/brudiv.toml"
CORNERS = ("slow_hot", "fast_hot_low_supply", "fast_cold_high_supply", "slow_low_passives", "fast_high_passives")
HOT_CORNERS = ("tt_hot_low_supply", "slow_hot", "fast_hot_low_supply")
# the shortest bench of each block, with the figures that judge it and its crossings
BENCHES = {
    "startup": ("brudiv_core, brudiv_trim, brudiv_buf", ("t90_ns", "amplitude_mv", "swing_mvpp"), CORNERS),
    "bank": ("brudiv_trim", ("min_step_ff", "step_ratio", "code0_ff", "code31_ff", "code0_us"), CORNERS),
    "bias": ("brudiv_bias, brudiv_inj", ("bias_settle_ns", "injector_ma", "vbn_v"), CORNERS),
    "bias_startup": ("brudiv_bias", ("cell_start_ua",), CORNERS),
    "blocks": ("brudiv_inj, brudiv_bias", ("zvg_ohm", "ieff_ma"), CORNERS),
    "trimmed_startup": ("brudiv_core, brudiv_trim, brudiv_buf",
                        ("t90_ns", "code", "amplitude_mv", "final_drift_pct"), HOT_CORNERS),
}
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan)")
TRIMMED_STARTUP = ("Free-running start-up from en at 125 C and 1.62 V, injection off and no input, at the",
                   "code that the production procedure picks for the process at 27 C and 1.8 V. t90_ns is",
                   "the time from en to 90 % of the final differential peak (amplitude_mv), taken as the",
                   "largest one in the last 8 ns of a 200 ns run. A run whose peak moves by more than 1 %",
                   "against the 8 ns before (final_drift_pct) is shown as not settled, with what it reached.")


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


def cells(bench, keys, figures, failure):
    """One row's cells; a start-up that has not settled shows no time."""
    if figures is None:
        return [f"failed: {failure}"] + [""] * (len(keys) - 1)
    if bench == "trimmed_startup":
        if figures.get("settled") not in ("0", "1"):
            return [f"failed: settled = {figures.get('settled', 'none')}, not 0 or 1"] + [""] * (len(keys) - 1)
        if figures["settled"] == "0":
            figures = {key: value for key, value in figures.items() if key != "t90_ns"} | {"t90_ns": "not settled"}
        elif "t90_ns" not in figures:
            return ["failed: settled without a t90_ns"] + [""] * (len(keys) - 1)
    return [figures.get(key, "none") for key in keys]


def table(results, revision, benches=BENCHES):
    lines = ["Crossed corners", "===============", "",
             "Each block's shortest bench was run once at the crossings of process, supply,",
             "temperature and passives that the specification's ranges allow, beyond the three",
             f"sign-off corners, by ``make crossings`` on {date.today().isoformat()} at commit {revision}.",
             "The drawn core, trim bank and injector are simulated as extracted, the other blocks as schematics.",
             "This file is written by ``python3 -m brudiv.crossings``.", ""]
    for bench, (blocks, keys, corners) in benches.items():
        title = f"{bench} ({blocks})"
        rows = [[corner, *cells(bench, keys, *results[bench, corner])] for corner in corners]
        about = list(TRIMMED_STARTUP) + [""] if bench == "trimmed_startup" else []
        lines += [title, "-" * len(title), "", *about, *list_table(["Crossing", *keys], rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brudiv.crossings",
                                     description="Run each block's shortest bench at every crossing and write the table.")
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    results = {}
    for bench, (_, _, corners) in BENCHES.items():
        for corner in corners:
            results[bench, corner] = run(bench, corner, args.signoff)
            figures, failure = results[bench, corner]
            print(f"{bench} {corner}: " + (" ".join(f"{key}={value}" for key, value in figures.items()) if figures else f"failed: {failure}"))
    args.output.write_text(table(results, revision) + "\n")
    failed = [(bench, corner) for (bench, corner), result in results.items()
              if cells(bench, BENCHES[bench][1], *result)[0].startswith(("failed", "not settled"))]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
