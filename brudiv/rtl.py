import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "brudiv_ctrl.sv", ROOT / "benches" / "brudiv_ctrl_check.sv")
TOPS = ("brudiv_ctrl_check", "brudiv_ctrl_reset")
IMAGE = "brudiv_ctrl_check.vvp"
SUMMARY = re.compile(r"(\w+): (\d+) checks \(minimum (\d+)\), (\d+) failures, (\d+) unknown bits")
# the benches stop themselves by cycle count, well within this
TIMEOUT = 600


class BenchError(RuntimeError):
    pass


def parse(output):
    """Failures and unknown bits summed over the summary line of each top module."""
    found = {}
    for line in output.splitlines():
        top = line.split(":", 1)[0]
        if top not in TOPS:
            continue
        match = SUMMARY.fullmatch(line.strip())
        if not match:
            raise BenchError(f"summary line not understood: {line.strip()}")
        if top in found:
            raise BenchError(f"two summary lines from {top}")
        checks, minimum, failures, unknowns = (int(value) for value in match.groups()[1:])
        if checks < minimum:
            raise BenchError(f"{top} ran {checks} checks, fewer than {minimum}")
        found[top] = failures, unknowns
    missing = [top for top in TOPS if top not in found]
    if missing:
        raise BenchError(f"no summary line from {', '.join(missing)}")
    return sum(value[0] for value in found.values()), sum(value[1] for value in found.values())


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    output = done.stdout + done.stderr
    (folder / f"{command[0]}.log").write_text(output)
    if done.returncode:
        raise BenchError(f"{command[0]} exited with {done.returncode}\n{output.strip()}")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for source in SOURCES:
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        tops = [option for top in TOPS for option in ("-s", top)]
        run(["iverilog", "-g2012", "-Wall", *tops, "-o", IMAGE, *map(str, SOURCES)], folder)
        output = run(["vvp", "-n", IMAGE], folder)
        failures, unknowns = parse(output)
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
