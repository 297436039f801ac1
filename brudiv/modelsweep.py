import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from brudiv import benches, crossings, model
from brudiv.results import list_table
from brudiv.modelbench import block_runs, held_run, procedure, tank_run

CONFIG = "crossings/brudiv.toml"
AMPLITUDES_MVPP = (100, 200, 300, 400, 500, 600, 700, 800)
TEMPERATURES = (-40, 0, 27, 85, 125)
SIGNOFF_POINTS = [(temp, vdd) for temp in (-40, 125) for vdd in (1.62, 1.98)]
PROCESS_CORNERS = ("tt", "slow", "fast")
# hot, the free-running start can take longer than the 60 ns of the sign-off benches
FREE_STOP = 200e-9
CROSSINGS = ("slow_hot", "fast_hot_low_supply", "fast_cold_high_supply", "slow_low_passives", "fast_high_passives")


def _label(value):
    return f"m{-value:g}" if value < 0 else f"{value:g}"


def _margin_key(temp, vdd):
    return f"margin_pct_{_label(temp)}_{vdd:g}".replace(".", "v")


# benches, run through signoff sim on the crossings configuration

def amplitude(point):
    """Model lock range at the corner, with the input from 100 to 800 mVpp."""
    setting = procedure(point)
    print(f"code = {setting.code}")
    tank = tank_run(point, setting.code)
    free, swing = benches.free_run(point, setting.code, stop=FREE_STOP)
    for mvpp in AMPLITUDES_MVPP:
        injection, _ = held_run(point, setting.code, free, swing, mvpp / 2000, name=f"held{mvpp}")
        try:
            print(f"range_pct_{mvpp} = {100 * model.lock_range(tank, injection):.3f}")
        except model.ModelError as error:
            print(f"{mvpp} mVpp: {error}")


def temperature(point):
    """Model lock range at the corner's process and supply, from -40 to 125 C, with the 27 C code."""
    setting = procedure(point)
    print(f"code = {setting.code}")
    for temp in TEMPERATURES:
        tank, free, injection, _ = block_runs(point, setting.code, temp=temp, free_stop=FREE_STOP)
        print(f"range_pct_{_label(temp)} = {100 * model.lock_range(tank, injection):.3f}")


def margin(point):
    """How far the window edges lie inside the model's lock range with the 27 C code."""
    setting = procedure(point)
    print(f"code = {setting.code}")
    points = SIGNOFF_POINTS if point.corner in PROCESS_CORNERS else [(point.temp, point.vdd)]
    for temp, vdd in points:
        tank, free, injection, _ = block_runs(point, setting.code, temp=temp, vdd=vdd, free_stop=FREE_STOP)
        low, high = model.lock(free, tank, injection).margins_pct()
        print(f"{temp:g} C, {vdd:g} V: free running at {free / 1e9:.5f} GHz, margins {low:.3f} % low and {high:.3f} % high")
        print(f"{_margin_key(temp, vdd)} = {min(low, high):.3f}")


COMMANDS = {"amplitude": amplitude, "temperature": temperature, "margin": margin}


# the make target: every bench at its corners, then the record

def _sim(bench, corner, folder, signoff):
    figures, failure = crossings.run(bench, corner, signoff, config=CONFIG, out=folder)
    return ({key: float(value) for key, value in figures.items()} if figures is not None else None), failure


def record(results, revision, output):
    lines = ["Model sweeps", "============", "",
             "The Adler model's lock range and window margin over input amplitude, temperature",
             "and the crossed corners, with its parameters from block runs of the extracted core,",
             "trim and injector at each point and the code of the production procedure at 27 C and 1.8 V.",
             f"This file is written by ``python3 -m brudiv.modelsweep`` (``make model-sweeps``),",
             f"run on {date.today().isoformat()} at commit {revision}. The figures are the model's, not",
             "transistor lock ranges.", ""]

    def table(title, header, rows):
        lines.extend([title, "-" * len(title), "", *list_table(header, rows), ""])

    def cell(figures, key, missing="no bound"):
        return "failed" if figures is None else (f"{figures[key]:.2f}" if key in figures else missing)

    table("Lock range against input amplitude (%)", ["Corner", *(f"{mvpp} mVpp" for mvpp in AMPLITUDES_MVPP)],
          [[corner, *(cell(results["amplitude", corner][0], f"range_pct_{mvpp}") for mvpp in AMPLITUDES_MVPP)]
           for corner in PROCESS_CORNERS])
    table("Lock range against temperature at 400 mVpp (%)", ["Corner", *(f"{temp} C" for temp in TEMPERATURES)],
          [[corner, *(cell(results["temperature", corner][0], f"range_pct_{_label(temp)}") for temp in TEMPERATURES)]
           for corner in PROCESS_CORNERS])
    table("Window margin, the nearer of the two edges (% of the edge)",
          ["Corner", *(f"{temp} C, {vdd} V" for temp, vdd in SIGNOFF_POINTS)],
          [[corner, *(cell(results["margin", corner][0], _margin_key(temp, vdd), "") for temp, vdd in SIGNOFF_POINTS)]
           for corner in PROCESS_CORNERS + CROSSINGS])

    failed = [(bench, corner, failure) for (bench, corner), (figures, failure) in results.items() if figures is None]
    if failed:
        lines.extend(["Failed runs", "-----------", "", "A run that fails gives no figure for any point of its table row.", ""])
        lines.extend(f"- {bench} at {corner}: {failure}" for bench, corner, failure in failed)
        lines.append("")
    output.write_text("\n".join(lines) + "\n")


def plot(results, transistors, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for corner in PROCESS_CORNERS:
        figures = results["amplitude", corner][0] or {}
        shown = [mvpp for mvpp in AMPLITUDES_MVPP if f"range_pct_{mvpp}" in figures]
        line, = axes.plot(shown, [figures[f"range_pct_{mvpp}"] for mvpp in shown], marker=".", label=f"model, {corner}")
        if corner in transistors:
            axes.plot([400], [transistors[corner]], marker="o", linestyle="none", color=line.get_color(),
                      markerfacecolor="none", label=f"transistors, {corner} ({transistors[corner]:.2f} %)")
    axes.set_xlabel("input amplitude (mVpp)")
    axes.set_ylabel("lock range (% of centre)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


EDGE = re.compile(r"^lockrange: (?:(low|high) edge between (\S+) and|the (low|high) edge was not bracketed, it lies beyond (\S+) GHz)", re.M)


def transistor_ranges(spec):
    """The transistors' lock range at each sign-off corner's own temperature and supply, from the lockrange
    logs of a signoff run (at slow the search at -40 C, not the one at 125 C)."""
    found = {}
    for corner in PROCESS_CORNERS:
        path = Path(spec) / "lockrange" / corner / "command.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise SystemExit(f"error: {path}: {error.strerror}")
        edges = {(match[0] or match[2]): float(match[1] or match[3]) for match in EDGE.findall(text)}
        if set(edges) != {"low", "high"}:
            raise SystemExit(f"error: {path} does not give both lock edges of the search at the corner")
        found[corner] = 100 * (edges["high"] - edges["low"]) / ((edges["high"] + edges["low"]) / 2)
    return found


def sweep(args):
    transistors = transistor_ranges(args.runs)
    folder = Path(args.build)
    saved = folder / "results.json"
    if args.replot:
        results = {tuple(key.split(" ")): (figures, failure) for key, (figures, failure) in json.loads(saved.read_text()).items()}
        record(results, args.replot, Path(args.output))
        plot(results, transistors, args.plot)
        return 0
    jobs = [("amplitude", corner) for corner in PROCESS_CORNERS] + [("temperature", corner) for corner in PROCESS_CORNERS]
    jobs += [("margin", corner) for corner in PROCESS_CORNERS + CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(_sim, *job, folder / f"{job[0]}_{job[1]}", args.signoff) for job in jobs}
    results = {job: future.result() for job, future in futures.items()}
    saved.write_text(json.dumps({" ".join(job): result for job, result in results.items()}, indent=1))
    for (bench, corner), (figures, failure) in results.items():
        print(f"{bench} {corner}: " + (" ".join(f"{key}={value:g}" for key, value in figures.items()) if figures else f"failed: {failure}"))
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    record(results, revision, Path(args.output))
    plot(results, transistors, args.plot)
    return 1 if any(figures is None for figures, _ in results.values()) else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 1 and argv[0] in COMMANDS:
        return benches.run_command(COMMANDS, argv[0], "brudiv.modelsweep")
    parser = argparse.ArgumentParser(prog="python3 -m brudiv.modelsweep",
                                     description="Run the model's sweeps at every corner and write their record.")
    parser.add_argument("--output", default="doc/model_sweeps.rst")
    parser.add_argument("--plot", default="doc/lockrange_amplitude.png")
    parser.add_argument("--build", default="build/model_sweeps")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--replot", metavar="REVISION",
                        help="redraw the record and the plot from the saved results of the run at REVISION")
    parser.add_argument("--runs", type=Path, required=True,
                        help="spec folder of a signoff run, whose transistor lock ranges go beside the model")
    return sweep(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
