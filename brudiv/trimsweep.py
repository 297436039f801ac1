import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brudiv.lissajous import FINAL_CYCLES, RecordError, amplitudes, frequency, read_record
from brudiv.trim import HIGHEST_CODE, LOWEST_CODE, PLAUSIBLE

RECORD = "trim_tank_{code}.txt"
TANK = "tank"
CODE = "code"
PINS = "pins"
ENABLED = "enabled"
WINDOW = 5e-9
SETTLED = 0.9
DRIFT_PCT = 0.02  # about a thirtieth of a trim step
MIN_SWING = 0.05
CODE_TOLERANCE = 0.1
MIN_HOLD = 1e-9
READ_MATCH = 20e-12  # a few time steps


@dataclass(frozen=True)
class Slot:
    code: int
    start: float
    stop: float
    frequency: float
    swing: float


@dataclass(frozen=True)
class Sweep:
    slots: list

    @property
    def frequencies(self):
        return np.array([slot.frequency for slot in self.slots])

    @property
    def monotonic(self):
        return bool(np.all(np.diff(self.frequencies) < 0))

    @property
    def steps_pct(self):
        frequencies = self.frequencies
        return 100 * (frequencies[:-1] - frequencies[1:]) / frequencies[:-1]

    @property
    def step_max_pct(self):
        return float(np.abs(self.steps_pct).max())

    @property
    def step_min_pct(self):
        return float(np.abs(self.steps_pct).min())

    @property
    def ratio(self):
        """r, the mean step over the tank at code 0: f(0)^2 / f(31)^2 = 1 + 31 r."""
        first, last = self.frequencies[0], self.frequencies[-1]
        return float(((first / last) ** 2 - 1) / (HIGHEST_CODE - LOWEST_CODE))

    @property
    def range_each_way_pct(self):
        first, last = self.frequencies[0], self.frequencies[-1]
        return float(100 * (first - last) / (first + last))


# code schedule

def holds(time, code):
    """(code, start, stop) of every steady code, with the short glitches of skewed pin edges left out."""
    nearest = np.rint(code)
    steady = np.abs(code - nearest) <= CODE_TOLERANCE
    label = np.where(steady, nearest, np.nan)

    # runs of one steady code
    change = np.flatnonzero(~((label[1:] == label[:-1]) | (np.isnan(label[1:]) & np.isnan(label[:-1])))) + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [len(time)])) - 1

    found = []
    for first, last in zip(starts, stops):
        if np.isnan(label[first]) or time[last] - time[first] < MIN_HOLD:
            continue
        value = int(label[first])
        if found and found[-1][0] == value:
            found[-1] = (value, found[-1][1], float(time[last]))
        else:
            found.append((value, float(time[first]), float(time[last])))
    return found


def _schedule(time, code, expected):
    found = holds(time, code)
    seen = [value for value, _, _ in found]
    if seen != list(expected):
        shown = " ".join(str(value) for value in seen) or "none"
        raise RecordError(
            f"the record holds the codes {shown}, not {expected[0]} to {expected[-1]} in turn"
        )
    return found


# measurement

def _slot(value, time, tank, start, stop):
    """Free-running frequency and swing of one code over the last WINDOW before stop."""
    if stop - start < WINDOW:
        raise RecordError(
            f"code {value} is held for {1e9 * (stop - start):.3g} ns, "
            f"under the {1e9 * WINDOW:g} ns window"
        )
    _, swing = amplitudes(time, tank, stop - WINDOW, stop)
    final = swing[-FINAL_CYCLES:].mean()
    if final < MIN_SWING:
        raise RecordError(
            f"code {value} ends its slot with a tank swing of {1e3 * final:.3g} mVpp, under "
            f"{1e3 * MIN_SWING:g} mVpp, so the oscillator is not running"
        )
    if swing.min() < SETTLED * final or swing.max() > final / SETTLED:
        raise RecordError(
            f"code {value} never settled: its tank swing spans {1e3 * swing.min():.4g} to "
            f"{1e3 * swing.max():.4g} mVpp in the last {1e9 * WINDOW:g} ns of its slot, "
            f"outside {100 * SETTLED:g} to {100 / SETTLED:.0f} % of the {1e3 * final:.4g} mVpp it ends with"
        )
    measured = frequency(time, tank, stop - WINDOW, stop)
    low, high = PLAUSIBLE
    if not low <= measured <= high:
        raise RecordError(
            f"code {value} runs at {measured / 1e9:.4g} GHz, outside {low / 1e9:g} to "
            f"{high / 1e9:g} GHz (check the tank column and the time unit)"
        )

    # frequency drift across the window
    halves = [frequency(time, tank, stop - WINDOW, stop - WINDOW / 2),
              frequency(time, tank, stop - WINDOW / 2, stop)]
    drift = 100 * abs(halves[1] - halves[0]) / measured
    if drift > DRIFT_PCT:
        raise RecordError(
            f"code {value} never settled: its frequency moves by {drift:.3g} % between the "
            f"halves of the last {1e9 * WINDOW:g} ns of its slot, more than {DRIFT_PCT:g} %"
        )
    return Slot(value, start, stop, measured, float(final))


def measure(time, tank, code, codes=range(LOWEST_CODE, HIGHEST_CODE + 1)):
    """Codes in turn in one record, each read over the last WINDOW of its slot."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    code = np.asarray(code, dtype=float)
    return Sweep([_slot(value, time, tank, start, stop) for value, start, stop in _schedule(time, code, codes)])


def enable_time(time, enabled):
    """The first rise of the enable column."""
    rises = np.flatnonzero((enabled[:-1] < 0.5) & (enabled[1:] >= 0.5))
    if not rises.size:
        raise RecordError("en never rises")
    return float(time[rises[0] + 1])


def measure_held(records):
    """Codes each held in a record of its own from the start, read over the last WINDOW of each.

    records holds (code, time, tank, pins, enabled) in code order. Every record must end at the
    same time after en, so that a frequency still moving after en moves every code alike.
    """
    slots, reads = [], []
    for value, time, tank, pins, enabled in records:
        time, tank, pins, enabled = (np.asarray(column, dtype=float) for column in (time, tank, pins, enabled))
        wrong = np.flatnonzero(np.abs(pins - value) > CODE_TOLERANCE)
        if wrong.size:
            raise RecordError(
                f"the record of code {value} holds code {pins[wrong[0]]:.3g} on its pins at "
                f"{1e9 * time[wrong[0]]:.4g} ns"
            )
        try:
            start = enable_time(time, enabled)
        except RecordError:
            raise RecordError(f"en never rises in the record of code {value}") from None
        slots.append(_slot(value, time, tank, start, float(time[-1])))
        reads.append(time[-1] - start)
    if not slots:
        raise RecordError("no records")
    if max(reads) - min(reads) > READ_MATCH:
        first, last = int(np.argmin(reads)), int(np.argmax(reads))
        raise RecordError(
            f"code {slots[first].code} is read {1e9 * reads[first]:.4g} ns after en and code "
            f"{slots[last].code} {1e9 * reads[last]:.4g} ns after it, not at one time"
        )
    return Sweep(slots)


def read_held(folder, codes):
    """The records of codes from a run folder of the trim bench, in code order."""
    records = []
    for value in codes:
        path = Path(folder) / RECORD.format(code=value)
        time, tank, pins = read_record(path, TANK, PINS)
        _, _, enabled = read_record(path, TANK, ENABLED)
        records.append((value, time, tank, pins, enabled))
    return records


# report

def report(sweep):
    lines = ["code  frequency (GHz)  step (%)  swing (mVpp)"]
    steps = [None, *sweep.steps_pct]
    for slot, step in zip(sweep.slots, steps):
        shown = "" if step is None else f"{step:.3f}"
        lines.append(f"{slot.code:>4}  {slot.frequency / 1e9:>15.6f}  {shown:>8}  {1e3 * slot.swing:>12.1f}")
    lines += [
        f"monotonic = {int(sweep.monotonic)}",
        f"step_max_pct = {sweep.step_max_pct:.6g}",
        f"step_min_pct = {sweep.step_min_pct:.6g}",
        f"trim_ratio = {sweep.ratio:.6g}",
        f"range_each_way_pct = {sweep.range_each_way_pct:.6g}",
        f"f_code0_ghz = {sweep.frequencies[0] / 1e9:.6g}",
        f"f_code31_ghz = {sweep.frequencies[-1] / 1e9:.6g}",
    ]
    return "\n".join(lines)


def step_report(sweep):
    """The table and each step by name, for a record of the lowest codes only."""
    lines = report(sweep).splitlines()[:len(sweep.slots) + 1]
    for slot, step in zip(sweep.slots, sweep.steps_pct):
        lines.append(f"step_{slot.code}_to_{slot.code + 1}_pct = {step:.6g}")
    return "\n".join(lines)


def plot(sweeps, labels, path):
    """Free-running frequency against code, one curve a record, into a PNG file."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    for sweep, label in zip(sweeps, labels):
        axes.plot([slot.code for slot in sweep.slots], sweep.frequencies / 1e9, marker=".", label=label)
    axes.axhline(2.4, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m brudiv.trimsweep",
        description="Free-running frequency of every trim code from the trim bench's run folders, "
                    "one wrdata record a code.",
    )
    parser.add_argument("folders", nargs="*", help="run folders (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="draw frequency against code for every folder into this PNG")
    parser.add_argument("--labels", help="comma-separated curve labels for --plot (default: the folder names)")
    parser.add_argument("--last", type=int, default=HIGHEST_CODE,
                        help="the last code that the folders hold; below 31 only the steps are printed")
    args = parser.parse_args(argv)
    if not LOWEST_CODE < args.last <= HIGHEST_CODE:
        parser.error(f"--last {args.last} lies outside {LOWEST_CODE + 1} to {HIGHEST_CODE}")

    if args.folders:
        folders = [Path(folder) for folder in args.folders]
    elif os.environ.get("SIGNOFF_DIR"):
        folders = [Path(os.environ["SIGNOFF_DIR"])]
    else:
        print("error: give the run folder, or set SIGNOFF_DIR to it", file=sys.stderr)
        return 2
    labels = args.labels.split(",") if args.labels else [folder.name for folder in folders]
    if len(labels) != len(folders):
        print(f"error: {len(labels)} labels for {len(folders)} folders", file=sys.stderr)
        return 2

    sweeps = []
    for folder in folders:
        try:
            sweeps.append(measure_held(read_held(folder, range(LOWEST_CODE, args.last + 1))))
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(report(sweeps[-1]) if args.last == HIGHEST_CODE else step_report(sweeps[-1]))
    if args.plot:
        plot(sweeps, labels, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
