import argparse
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMIT = 0.2
RATIO_TOLERANCE = 0.05
PHASE_STEP_LIMIT = 2.0
AMPLITUDE_STEP_LIMIT = 0.02
PHASE_BAND_LIMIT = 1.0
AMPLITUDE_BAND_LIMIT = 0.015
INPUT_TOLERANCE = 0.05
OUTPUT_TOLERANCE = 0.25
HYSTERESIS = 0.05
MIN_ROWS = 8
MIN_SAMPLES_PER_INPUT_CYCLE = 8
MIN_SAMPLES_PER_CYCLE = 4
FINAL_CYCLES = 5

_NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
_ROW = re.compile(r"\s*{0}(?:\s+{0})*\s*".format(_NUMBER.pattern))


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Lock:
    ratio: float
    phase_deg: float
    drift_deg_per_cycle: float
    wander_deg_per_cycle: float
    locked: bool
    closed: bool
    worst_phase_step_deg: float
    worst_amplitude_step: float
    phase_band_deg: float
    amplitude_band: float
    f_in_measured: float
    f_out_measured: float
    cycles: int
    t_start: float
    t_stop: float

    def verdict(self):
        if self.locked:
            return "locked"
        reasons = []
        if abs(self.ratio - 2) > RATIO_TOLERANCE:
            reasons.append(f"ratio {self.ratio:.3f}")
        if not self.closed:
            steps = (f"phase step {self.worst_phase_step_deg:.2f} deg, "
                     f"amplitude step {100 * self.worst_amplitude_step:.1f} %")
            band = (f"phase band {self.phase_band_deg:.2f} deg, "
                    f"amplitude band {100 * self.amplitude_band:.2f} %")
            steps_open = (self.worst_phase_step_deg > PHASE_STEP_LIMIT
                          or self.worst_amplitude_step > AMPLITUDE_STEP_LIMIT)
            band_open = self.phase_band_deg > PHASE_BAND_LIMIT or self.amplitude_band > AMPLITUDE_BAND_LIMIT
            figures = []
            if steps_open or not band_open:
                figures.append(steps)
            if band_open:
                figures.append(band)
            reasons.append(f"trace does not close ({', '.join(figures)})")
        if self.drift_deg_per_cycle >= LIMIT:
            reasons.append(f"drift {self.drift_deg_per_cycle:.3f} deg/cycle")
        return "not locked: " + ", ".join(reasons)


# record reader

def read_record(path, input_name=None, output_name=None):
    """Read an ngspice wrdata record. Returns (time, input, output)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except UnicodeDecodeError:
        raise RecordError(f"{path}: not a text record") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    header_line, header = lines[0]
    names = header.split()
    if _NUMBER.fullmatch(names[0]) or _not_finite(names[0]):
        raise RecordError(
            f"{path}, line {header_line}: no header of vector names "
            "(write the record with set wr_vecnames)"
        )
    if names[0].lower() != "time":
        raise RecordError(f"{path}, line {header_line}: first column is {names[0]!r}, not time")
    if any(name.lower() == "time" for name in names[1:]):
        raise RecordError(
            f"{path}, line {header_line}: time is repeated between the vectors "
            "(write the record with set wr_singlescale)"
        )
    where = f"{path}, line {header_line}"
    input_column = _column(names, input_name, 1, "input", where)
    output_column = _column(names, output_name, 2, "output", where)
    if input_column == output_column:
        raise RecordError(f"{where}: input and output both select {names[input_column]!r}")

    width = len(names)
    tokens = []
    numbers = []
    for number, line in lines[1:]:
        values = line.split()
        if len(values) != width or not _ROW.fullmatch(line):
            raise RecordError(f"{path}, line {number}: {_unparsed(values, width)}")
        tokens.extend(values)
        numbers.append(number)

    data = np.array(tokens, dtype=float).reshape(-1, width)
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise RecordError(f"{path}, line {numbers[np.argmax(bad)]}: value out of floating-point range")

    time = data[:, 0]
    step = np.diff(time)
    backward = np.flatnonzero(step < 0)
    if backward.size:
        row = backward[0] + 1
        raise RecordError(
            f"{path}, line {numbers[row]}: time {time[row]:.9g} goes back from "
            f"{time[row - 1]:.9g} on line {numbers[row - 1]}"
        )

    # ngspice writes a breakpoint twice with the same time, and only the first row is kept
    keep = np.ones(len(time), dtype=bool)
    keep[1:] = step > 0
    data = data[keep]
    if len(data) < MIN_ROWS:
        raise RecordError(f"{path}: {len(data)} time points, at least {MIN_ROWS} needed")
    return data[:, 0].copy(), data[:, input_column].copy(), data[:, output_column].copy()


def _column(names, name, default, role, where):
    if name is None:
        if default >= len(names):
            raise RecordError(
                f"{where}: {len(names)} columns, the {role} is column {default + 1} by default"
            )
        return default
    matches = [index for index, candidate in enumerate(names) if candidate.lower() == name.lower()]
    if not matches:
        raise RecordError(f"{where}: no {role} column {name!r} among {' '.join(names)}")
    if len(matches) > 1:
        raise RecordError(f"{where}: {role} column {name!r} appears {len(matches)} times")
    if matches[0] == 0:
        raise RecordError(f"{where}: the {role} cannot be the time column")
    return matches[0]


def _not_finite(token):
    return token.lower().lstrip("+-") in ("nan", "inf", "infinity")


def _unparsed(values, width):
    for token in values:
        if _not_finite(token):
            return f"{token!r} is not a finite number"
        if not _NUMBER.fullmatch(token):
            return f"{token!r} is not a number"
    return f"{len(values)} values, the header names {width} columns"


# waveform checks

def _validate(time, *signals, names=("signal",)):
    try:
        time = np.asarray(time, dtype=float)
        signals = [np.asarray(signal, dtype=float) for signal in signals]
    except (TypeError, ValueError) as error:
        raise RecordError(f"waveform is not numeric ({error})") from None
    if time.ndim != 1:
        raise RecordError("time must be one-dimensional")
    for name, signal in zip(names, signals):
        if signal.shape != time.shape:
            raise RecordError(f"{name} has {signal.size} samples, time has {time.size}")

    for name, values in zip(("time",) + tuple(names), [time] + signals):
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise RecordError(f"{name} is not finite at sample {bad[0]}")

    step = np.diff(time)
    backward = np.flatnonzero(step < 0)
    if backward.size:
        row = backward[0] + 1
        raise RecordError(f"time goes back at sample {row} ({time[row]:.9g} after {time[row - 1]:.9g})")
    keep = np.ones(len(time), dtype=bool)
    keep[1:] = step > 0
    if keep.sum() < MIN_ROWS:
        raise RecordError(f"{keep.sum()} time points, at least {MIN_ROWS} needed")
    return [time[keep]] + [signal[keep] for signal in signals]


def _inside(time, t_from, t_to):
    return slice(np.searchsorted(time, t_from, "left"), np.searchsorted(time, t_to, "right"))


def _mean(time, signal):
    return np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / (2 * (time[-1] - time[0]))


def _threshold(time, signal, t_from, t_to, name):
    part = _inside(time, t_from, t_to)
    t, y = time[part], signal[part]
    if len(t) < 3:
        raise RecordError(f"{name} has {len(t)} samples between {t_from:.6g} and {t_to:.6g}")
    swing = np.ptp(y)
    if not swing > 0:
        raise RecordError(f"{name} is flat between {t_from:.6g} and {t_to:.6g}")
    return _mean(t, y), HYSTERESIS * swing


def _rising(time, signal, level, band):
    state = np.zeros(len(signal), dtype=np.int8)
    state[signal > level + band] = 1
    state[signal < level - band] = -1
    marked = np.flatnonzero(state)
    kinds = state[marked]
    up = np.flatnonzero((kinds[:-1] < 0) & (kinds[1:] > 0))
    if not up.size:
        return np.empty(0)

    # the last crossing of the level before the signal clears the band is the edge
    high = marked[up + 1]
    segments = np.flatnonzero((signal[:-1] <= level) & (signal[1:] > level))
    n = segments[np.searchsorted(segments, high, "left") - 1]
    return time[n] + (level - signal[n]) * (time[n + 1] - time[n]) / (signal[n + 1] - signal[n])


def _crossings(time, signal, t_from, t_to, name):
    level, band = _threshold(time, signal, t_from, t_to, name)
    part = _inside(time, t_from, t_to)
    return _rising(time[part], signal[part], level, band)


def _cycle_amplitudes(time, signal, crossings):
    starts = np.searchsorted(time, crossings, "left")
    sparse = np.flatnonzero(np.diff(starts) < MIN_SAMPLES_PER_CYCLE)
    if sparse.size:
        raise RecordError(
            f"the cycle from {crossings[sparse[0]]:.9g} holds fewer than "
            f"{MIN_SAMPLES_PER_CYCLE} samples"
        )
    high = np.maximum.reduceat(signal, starts)[:-1]
    low = np.minimum.reduceat(signal, starts)[:-1]
    return (crossings[:-1] + crossings[1:]) / 2, high - low


# helpers for the benches

def frequency(time, signal, t_from, t_to):
    """Mean frequency from the rising crossings between t_from and t_to."""
    time, signal = _validate(time, signal)
    crossings = _crossings(time, signal, t_from, t_to, "signal")
    if len(crossings) < 3:
        raise RecordError(
            f"{len(crossings)} rising crossings between {t_from:.6g} and {t_to:.6g}, at least 3 needed"
        )
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def amplitudes(time, signal, t_from, t_to):
    """Peak-to-peak value of every full cycle between t_from and t_to, with its mid-time."""
    time, signal = _validate(time, signal)
    crossings = _crossings(time, signal, t_from, t_to, "signal")
    if len(crossings) < 2:
        raise RecordError(f"no full cycle between {t_from:.6g} and {t_to:.6g}")
    return _cycle_amplitudes(time, signal, crossings)


def settled(time, signal, t_check, fraction=0.9):
    """True when the cycle around t_check has reached fraction of the final amplitude."""
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction {fraction} must lie in (0, 1]")
    time, signal = _validate(time, signal)
    if not time[0] <= t_check <= time[-1]:
        raise RecordError(f"t_check {t_check:.6g} lies outside the record ({time[0]:.6g} to {time[-1]:.6g})")
    crossings = _crossings(time, signal, time[0], time[-1], "signal")
    if len(crossings) < FINAL_CYCLES + 2:
        raise RecordError(f"{max(len(crossings) - 1, 0)} full cycles, at least {FINAL_CYCLES + 1} needed")
    if t_check >= crossings[-1]:
        raise RecordError(f"t_check {t_check:.6g} lies after the last full cycle")
    if t_check < crossings[0]:
        return False

    _, peak_to_peak = _cycle_amplitudes(time, signal, crossings)
    final = peak_to_peak[-FINAL_CYCLES:].mean()
    cycle = np.searchsorted(crossings, t_check, "right") - 1
    return bool(peak_to_peak[cycle] >= fraction * final)


def worst(values, limit, key=None):
    """Worst item against a limit of kind "max" (largest is worst) or "min" (smallest is worst)."""
    if limit not in ("max", "min"):
        raise ValueError(f"limit must be 'max' or 'min', not {limit!r}")
    items = list(values)
    if not items:
        raise ValueError("no values to compare")
    if isinstance(key, str):
        key = operator.attrgetter(key)
    figures = [float(key(item) if key else item) for item in items]
    if any(math.isnan(figure) for figure in figures):
        raise ValueError(f"NaN among the values {figures}")
    pick = max if limit == "max" else min
    return items[pick(range(len(items)), key=figures.__getitem__)]


# lock measurement

def measure(time, input, output, f_in, settle=100e-9, cycles=200, start=None):
    """Lissajous lock of output (about f_in/2) against the injected input (about f_in)."""
    if not (math.isfinite(f_in) and f_in > 0):
        raise ValueError(f"f_in {f_in} must be a positive frequency")
    if not (math.isfinite(settle) and settle >= 0):
        raise ValueError(f"settle {settle} must be a time of zero or more")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles {cycles} must be an integer of 2 or more")
    cycles = int(cycles)
    time, input, output = _validate(time, input, output, names=("input", "output"))

    if start is None:
        start = time[0]
    if not time[0] <= start <= time[-1]:
        raise RecordError(f"start {start:.6g} lies outside the record ({time[0]:.6g} to {time[-1]:.6g})")
    begin = start + settle
    period = 2 / f_in
    need = begin + (cycles + 2) * period
    if time[-1] < need:
        raise RecordError(
            f"record ends at {time[-1]:.6g}, but {cycles} output cycles after {begin:.6g} "
            f"need it to reach {need:.6g}"
        )
    part = _inside(time, begin, need)
    density = (part.stop - part.start) / ((need - begin) * f_in)
    if density < MIN_SAMPLES_PER_INPUT_CYCLE:
        raise RecordError(
            f"{density:.3g} samples per input cycle after {begin:.6g}, at least "
            f"{MIN_SAMPLES_PER_INPUT_CYCLE} needed (check the time unit and the time step)"
        )

    # first pass on a span that covers the window even at the slowest output allowed
    reach = min(time[-1], begin + (cycles + 3) * period / (1 - OUTPUT_TOLERANCE))
    input_edges = _crossings(time, input, begin, reach, "input")
    output_edges = _crossings(time, output, begin, reach, "output")
    _check_frequencies(input_edges, output_edges, f_in)
    first = _window(input_edges, output_edges, cycles, begin)

    # second pass with each level taken over the whole-cycle window
    t_start, t_stop = output_edges[first], output_edges[first + cycles]
    span = _inside(time, begin, reach)
    levels = [_threshold(time, signal, t_start, t_stop, name)
              for signal, name in ((input, "input"), (output, "output"))]
    input_edges = _rising(time[span], input[span], *levels[0])
    output_edges = _rising(time[span], output[span], *levels[1])
    _check_frequencies(input_edges, output_edges, f_in)
    first = _window(input_edges, output_edges, cycles, begin)

    edges = output_edges[first:first + cycles + 1]
    t_start, t_stop = edges[0], edges[-1]
    input_phase = np.interp(edges, input_edges, 360.0 * np.arange(len(input_edges)))
    theta = 360.0 * np.arange(cycles + 1) - input_phase / 2

    input_cycles = (input_phase[-1] - input_phase[0]) / 360
    f_in_measured = input_cycles / (t_stop - t_start)
    f_out_measured = cycles / (t_stop - t_start)
    _check_frequency("input", f_in_measured, f_in, INPUT_TOLERANCE)
    _check_frequency("output", f_out_measured, f_in / 2, OUTPUT_TOLERANCE)
    ratio = input_cycles / cycles

    # half the input phase is defined modulo 180 deg
    mean = theta.mean()
    phase = 90 - (90 - mean) % 180

    # closure from cycle to cycle and about the fitted trend
    worst_phase_step = float(np.abs(np.diff(theta)).max())
    _, swing = _cycle_amplitudes(time, output, edges)
    worst_amplitude_step = float((np.abs(np.diff(swing)) / swing[:-1]).max())
    phase_band = _band(theta)
    amplitude_band = _band(swing) / float(swing.mean())
    closed = (
        worst_phase_step <= PHASE_STEP_LIMIT
        and worst_amplitude_step <= AMPLITUDE_STEP_LIMIT
        and phase_band <= PHASE_BAND_LIMIT
        and amplitude_band <= AMPLITUDE_BAND_LIMIT
    )

    # a relative amplitude error d widens the trace as much as a phase error of d radians
    wander = float(np.ptp(theta)) / cycles
    drift = wander
    if not closed:
        drift = max(wander, worst_phase_step, math.degrees(worst_amplitude_step),
                    phase_band, math.degrees(amplitude_band))

    locked = abs(ratio - 2) <= RATIO_TOLERANCE and closed and drift < LIMIT
    return Lock(
        ratio=float(ratio),
        phase_deg=float(phase),
        drift_deg_per_cycle=float(drift),
        wander_deg_per_cycle=wander,
        locked=bool(locked),
        closed=bool(closed),
        worst_phase_step_deg=worst_phase_step,
        worst_amplitude_step=worst_amplitude_step,
        phase_band_deg=phase_band,
        amplitude_band=amplitude_band,
        f_in_measured=float(f_in_measured),
        f_out_measured=float(f_out_measured),
        cycles=cycles,
        t_start=float(t_start),
        t_stop=float(t_stop),
    )


# a steady drift and a slow settling tail lie on the fitted line and leave no band
def _band(values):
    index = np.arange(len(values))
    trend = np.polyval(np.polyfit(index, values, 1), index)
    return float(np.ptp(values - trend))


def _check_frequencies(input_edges, output_edges, f_in):
    for name, edges, nominal, tolerance in (
        ("input", input_edges, f_in, INPUT_TOLERANCE),
        ("output", output_edges, f_in / 2, OUTPUT_TOLERANCE),
    ):
        if len(edges) < 3:
            raise RecordError(
                f"{name} has {len(edges)} rising crossings where about "
                f"{nominal:.4g} Hz is expected (check the traces and the time unit)"
            )
        _check_frequency(name, (len(edges) - 1) / (edges[-1] - edges[0]), nominal, tolerance)


def _check_frequency(name, measured, nominal, tolerance):
    if abs(measured / nominal - 1) > tolerance:
        raise RecordError(
            f"{name} runs at {measured:.6g} Hz, more than {100 * tolerance:g} % from "
            f"{nominal:.6g} Hz (check the traces, f_in and the time unit)"
        )


def _window(input_edges, output_edges, cycles, begin):
    first = int(np.searchsorted(output_edges, max(begin, input_edges[0]), "left"))
    last = first + cycles
    if last >= len(output_edges) or output_edges[last] > input_edges[-1]:
        found = max(min(len(output_edges), last + 1) - first - 1, 0)
        raise RecordError(
            f"record holds {found} output cycles after {begin:.6g} with the input "
            f"around them, {cycles} needed"
        )
    return first


# plot and command line

def plot(time, input, output, lock, path):
    """Draw the Lissajous trace over the measured window into a PNG file."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    part = _inside(np.asarray(time), lock.t_start, lock.t_stop)
    figure, axes = plt.subplots(figsize=(4, 4), dpi=100)
    axes.plot(np.asarray(input)[part], np.asarray(output)[part], linewidth=0.3)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("output (V)")
    axes.set_title(lock.verdict(), fontsize=9, wrap=True)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def report(lock):
    return "\n".join((
        f"window     {lock.t_start:.6g} to {lock.t_stop:.6g} s, {lock.cycles} output cycles",
        f"f_in       {lock.f_in_measured / 1e9:.6f} GHz",
        f"f_out      {lock.f_out_measured / 1e9:.6f} GHz",
        f"ratio      {lock.ratio:.4f}",
        f"phase      {lock.phase_deg:.2f} deg",
        f"wander     {lock.wander_deg_per_cycle:.4f} deg/cycle",
        f"closure    phase step {lock.worst_phase_step_deg:.3f} deg, "
        f"amplitude step {100 * lock.worst_amplitude_step:.2f} %",
        f"band       phase {lock.phase_band_deg:.3f} deg (limit {PHASE_BAND_LIMIT}), "
        f"amplitude {100 * lock.amplitude_band:.2f} % (limit {100 * AMPLITUDE_BAND_LIMIT:g})",
        f"drift      {lock.drift_deg_per_cycle:.4f} deg/cycle (limit {LIMIT})",
        f"verdict    {lock.verdict()}",
    ))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m brudiv.lissajous",
        description="Lissajous lock measurement of a divide-by-two record written by ngspice wrdata.",
    )
    parser.add_argument("record")
    parser.add_argument("--fin", type=float, required=True, help="injected input frequency (Hz)")
    parser.add_argument("--settle", type=float, default=100e-9, help="settling time skipped (s)")
    parser.add_argument("--cycles", type=int, default=200, help="output cycles measured")
    parser.add_argument("--start", type=float, help="time from which settling counts (s)")
    parser.add_argument("--input", help="input column name (default: second column)")
    parser.add_argument("--output", help="output column name (default: third column)")
    parser.add_argument("--plot", help="PNG file for the Lissajous trace")
    args = parser.parse_args(argv)

    try:
        time, inject, output = read_record(args.record, args.input, args.output)
        lock = measure(time, inject, output, args.fin, args.settle, args.cycles, args.start)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(lock))

    if args.plot:
        try:
            plot(time, inject, output, lock, args.plot)
        except ImportError:
            print("error: --plot needs matplotlib (pip install matplotlib)", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
