import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from brudiv import lissajous, model

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VVP = ROOT / "build" / "rtl" / "brudiv_ctrl_cosim.vvp"

INPUT_AMPLITUDE = 0.2
STEP = 5e-12
# Lock runs take twice the step: the trapezoidal rule then runs the tank 0.12 % slow, which the
# procedure run at the same step trims out, and moved the lock range at tt by 0.055 % (6.163 to
# 6.108 %). Frequencies read on their own (free runs, held tank) keep the finer step.
LOCK_STEP = 10e-12
# lock runs skip a device whose terminal voltages have not moved, which saves about a tenth of
# their time because the bias and the trim's logic sit still; it moves the supply and injector
# currents by about 0.1 %, so the runs that read a frequency on its own keep every evaluation
LOCK_OPTIONS = ("option bypass=1",)
EDGE = 100e-12
# pin edges sit half a noise step off the noise source's 100 ps grid, because coincident
# breakpoints stop ngspice with a time step too small
OFF_GRID = 50e-12
T_EN = 2e-9 + OFF_GRID
SETTLE = 100e-9
CYCLES = 200
RECORD_CYCLES = CYCLES + 10

PROCEDURE_CODES = (8, 24)
PROCEDURE_SWITCH = 45e-9 + OFF_GRID
PROCEDURE_SETTLE = 20e-9
PROCEDURE_WINDOW = 10e-9
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

FREE_STOP = 60e-9
FREE_WINDOW = 10e-9

# the third revision took up to 84 ns hot, so the start-up at the trimmed code runs 200 ns
STARTUP_STOP = 200e-9
STARTUP_WINDOW = 8e-9
STARTUP_DRIFT_PCT = 1.0
# a differential peak under the trim sweep's 50 mVpp floor is no oscillation
STARTUP_FLOOR = 0.025

DIVIDER_INPUTS = (4.788e9, 4.800e9, 4.812e9)
WINDOW_INPUTS = (4.76e9, 4.84e9)
FIT_STEP = 0.01
EDGE_RUNS = 7
EDGE_RESOLUTION = 0.001
EDGE_MARGIN = 0.002

CLOCK_PERIOD = 10e-9
FIRST_EDGE = 15e-9 + OFF_GRID
FRAME_START = 12e-9 + OFF_GRID

INJECTOR_ID = "@m.xdut.xinj.xmi.msky130_fd_pr__nfet_01v8[id]"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def point_from_environment():
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through 'signoff sim signoff/brudiv.toml BENCH'")
    get = lambda name: os.environ[f"SIGNOFF_{name}"]
    return Point(get("CORNER"), get("PROCESS"), float(get("VDD")), float(get("TEMP")),
                 Path(get("HEADER")), Path(get("NETLIST")), Path(get("DIR")))


# deck pieces

def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 31:
        raise BenchError(f"trim code {code!r} is outside 0..31")
    return {f"bit{bit}": code >> bit & 1 for bit in range(5)}


def deck(point, title, includes, params, temp=None, vdd=None, rig=("noise_source.spice", "rig.spice")):
    """The plain bench files under benches/ with the corner's models and cells, and the run's parameters."""
    lines = [f"* {title} at {point.corner}",
             f'.include "{point.header}"',
             f'.include "{point.netlist}"']
    # the trim is taken at 27 C and 1.8 V whatever the corner, so these follow the header and win
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f'.include "{ROOT / "cells" / "brudiv.spice"}"']
    lines += [f'.include "{BENCHES / name}"' for name in ("fixture.spice", *rig, *includes)]
    lines += [f".param {name}={value:.10g}" for name, value in params.items()]
    return lines


def control(runs, vectors, measures=(), step=STEP, options=()):
    """runs: [(record, stop, {param: value})]; each run resets and reruns the transient with its changes."""
    probed = " ".join([vector for _, vector in vectors] + list(measures))
    # the replica devices are read after an operating point, never during the transient
    saved = dict.fromkeys(re.findall(r"\b[vi]\([^)]*\)|@m\.xdut[\w.]+\[\w+\]", probed))
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *options]
    for index, (record, stop, changes) in enumerate(runs):
        lines += [f"alterparam {name}={value:.10g}" for name, value in changes.items()]
        if index:
            lines.append("reset")
        # reset drops the saved device currents, so the list is given again for every run
        lines += ["save " + " ".join(saved), f"tran {step:g} {stop:.6g} 0 {step:g}",
                  *(f"let {name} = {expression}" for name, expression in vectors if name != expression),
                  f"wrdata {record} " + " ".join(name for name, _ in vectors)]
        lines += [line.replace("{run}", str(index)) for line in measures]
    return lines + [".endc", ".end"]


def simulate(point, name, lines):
    folder = point.folder
    deck_path, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|failed!|Unable to open", line)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed in {log}: " + (errors[0].strip() if errors else f"exit code {done.returncode}"))
    return text


def measured(text, name, run=None):
    label = f"{name}{run}" if run is not None else name
    found = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"the measure {label} is missing from the log")
    return float(found[0])


def injector_current(text, run=None):
    """The injector's drain current of a run with injection on; ngspice reads a device it can't find as 0."""
    current = measured(text, "injector", run)
    if not current > 0:
        raise BenchError(f"the injector current reads {current:g} A with injection on: is {INJECTOR_ID} in the netlist?")
    return current


def analysis_temperatures(text):
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})


def pin_params(code, inj_on, fin=4.8e9):
    return {"fin": fin, "amplitude": INPUT_AMPLITUDE, "inj_on": inj_on, "t_en": T_EN, "edge": EDGE} | code_bits(code)


# production trim

def procedure_frequencies(point, temp=None, vdd=None):
    """The production procedure's run: free-running frequency at codes 8 and 24, injection off, one transient."""
    first, second = PROCEDURE_CODES
    if code_bits(first) | {"bit4": 0} != code_bits(second) | {"bit4": 0}:
        raise BenchError(f"codes {first} and {second} must differ in d4 alone, the only pin the procedure steps")
    stop = PROCEDURE_SWITCH + PROCEDURE_SETTLE + PROCEDURE_WINDOW
    params = pin_params(first, 0) | {"t_switch": PROCEDURE_SWITCH, "bit4_late": code_bits(second)["bit4"]}
    lines = deck(point, "brudiv trim procedure", ["pins.spice", "procedure_code.spice"], params, temp, vdd)
    lines += control([("procedure.txt", stop, {})], TANK_VECTORS, step=LOCK_STEP)
    text = simulate(point, "procedure", lines)

    time, _, tank = lissajous.read_record(point.folder / "procedure.txt", "inj", "tank")
    frequencies = [_settled_frequency(time, tank, end, PROCEDURE_WINDOW, "procedure") for end in (PROCEDURE_SWITCH, stop)]
    print(f"procedure_temp_c = {analysis_temperatures(text)[-1]:g}")
    print(f"procedure_f{first}_ghz = {frequencies[0] / 1e9:.6f}")
    print(f"procedure_f{second}_ghz = {frequencies[1] / 1e9:.6f}")
    return frequencies


def procedure(point, temp=None, vdd=None):
    setting = model.procedure(*procedure_frequencies(point, temp, vdd), codes=PROCEDURE_CODES)
    if not setting.within_range:
        print(f"procedure: 2.40 GHz lies outside the trim range, code clamped to {setting.code}")
    return setting


def _settled(time, signal, start, stop):
    mids, swings = lissajous.amplitudes(time, signal, start - 10e-9, stop)
    return bool(min(swings[mids >= start]) >= 0.9 * swings[-1])


def _settled_frequency(time, tank, end, width, what):
    """Frequency over the window that ends at end, once the tank has settled there."""
    if not _settled(time, tank, end - width, end):
        raise BenchError(f"{what}: the tank had not reached 90 % of its amplitude by {(end - width) * 1e9:.1f} ns")
    return lissajous.frequency(time, tank, end - width, end)


# lock runs

@dataclasses.dataclass
class Run:
    f_in: float
    lock: lissajous.Lock = None
    fault: str = ""
    swing: float = math.nan
    supply: float = math.nan
    injector: float = math.nan
    settled: bool = False

    @property
    def readable(self):
        return self.lock is not None and self.settled

    @property
    def locked(self):
        return self.readable and self.lock.locked

    def verdict(self):
        if self.lock is None:
            return f"no reading: {self.fault}"
        if self.lock.locked and not self.settled:
            return "not locked: the swing was still below 90 % of its final value when the window opened"
        return self.lock.verdict()

    @property
    def drift(self):
        return self.lock.drift_deg_per_cycle if self.lock else math.nan


def lock_stop(start, inputs, free_running):
    slowest = min(min(inputs) / 2, free_running) * 0.97
    return start + SETTLE + RECORD_CYCLES / slowest


LOCK_VECTORS = [("inj", "v(inj)"), ("out", "v(outp)-v(outn)"), ("tank", "v(xdut.tp)-v(xdut.tn)")]
TANK_VECTORS = [("inj", "v(inj)"), ("tank", "v(xdut.tp)-v(xdut.tn)")]


def lock_measures(start, stop):
    window = f"from={start + SETTLE:.6g} to={stop:.6g}"
    return [f"meas tran supply{{run}} avg i(vdd) {window}",
            f"meas tran injector{{run}} avg {INJECTOR_ID} {window}"]


def read_lock(point, record, f_in, start, stop, text, index, plot=False):
    """The lock of one run from its record, with its supply and injector current from the log."""
    run = Run(f_in, supply=-measured(text, "supply", index), injector=injector_current(text, index))
    try:
        time, inject, output = lissajous.read_record(record, "inj", "out")
        _, _, tank = lissajous.read_record(record, "inj", "tank")
        run.lock = lissajous.measure(time, inject, output, f_in, settle=SETTLE, cycles=CYCLES, start=start)
        # near a lock edge the swing can still be growing after 100 ns, and such a trace has not closed
        run.settled = _settled(time, tank, start + SETTLE, stop)
        inside = time >= start + SETTLE
        run.swing = float(output[inside].max() - output[inside].min())
        if plot:
            lissajous.plot(time, inject, output, run.lock, point.folder / "lissajous.png")
    except lissajous.RecordError as error:
        run.fault = str(error)
    record.unlink(missing_ok=True)
    return run


def report_run(name, run):
    # an unlocked verdict already names its drift
    shown = f", drift {run.lock.drift_deg_per_cycle:.4f} deg/cycle" if run.locked else ""
    shown += f", phase {run.lock.phase_deg:.2f} deg" if run.lock else ""
    print(f"{name} {run.f_in / 1e9:.4f} GHz: {run.verdict()}{shown}, injector {1e3 * run.injector:.3f} mA")


def lock_runs(point, name, code, inputs, free_running, temp=None, vdd=None):
    """One transient for each input frequency, all in one ngspice process."""
    stop = lock_stop(T_EN, inputs, free_running)
    lines = deck(point, f"brudiv lock {name}", ["pins.spice", "lock_code.spice"], pin_params(code, 1, inputs[0]), temp, vdd)
    runs = [(f"{name}{index}.txt", stop, {"fin": f_in}) for index, f_in in enumerate(inputs)]
    text = simulate(point, name, lines + control(runs, LOCK_VECTORS, lock_measures(T_EN, stop), LOCK_STEP, LOCK_OPTIONS))

    results = []
    for index, f_in in enumerate(inputs):
        run = read_lock(point, point.folder / f"{name}{index}.txt", f_in, T_EN, stop, text, index)
        report_run(name, run)
        results.append(run)
    return results


def free_run(point, code, temp=None, vdd=None, stop=FREE_STOP):
    """Free-running frequency and differential peak swing at the run's own temperature and supply, injection off."""
    return free_runs(point, code, temp, vdd, stop)[0]


def free_runs(point, code, temp=None, vdd=None, stop=FREE_STOP, amplitudes=(INPUT_AMPLITUDE,)):
    """free_run at each input amplitude, all in one ngspice process."""
    lines = deck(point, "brudiv free running", ["pins.spice", "lock_code.spice"],
                 pin_params(code, 0) | {"amplitude": amplitudes[0]}, temp, vdd)
    runs = [(f"free{index}.txt", stop, {"amplitude": amplitude}) for index, amplitude in enumerate(amplitudes)]
    simulate(point, "free", lines + control(runs, TANK_VECTORS))
    found = []
    for record, _, _ in runs:
        time, _, tank = lissajous.read_record(point.folder / record, "inj", "tank")
        frequency = _settled_frequency(time, tank, stop, FREE_WINDOW, "free running")
        _, swings = lissajous.amplitudes(time, tank, stop - FREE_WINDOW, stop)
        found.append((frequency, float(swings.mean()) / 2))
    return found


def isolation(point, code, temp=None, vdd=None):
    """Free-running frequency with injection off, input absent, and its shift and swing change with the input present.

    The input must reach cm only through off-state capacitance, or it pulls the free tank.
    """
    (absent, swing_absent), (present, swing_present) = free_runs(point, code, temp, vdd, amplitudes=(0.0, INPUT_AMPLITUDE))
    shift = 100 * (present - absent) / absent
    swing = 100 * (swing_present - swing_absent) / swing_absent
    print(f"free running at {absent / 1e9:.5f} GHz with the input absent and {present / 1e9:.5f} GHz with it present, "
          f"injection off: shift {shift:+.4f} %, swing {swing:+.2f} %")
    return absent, shift, swing


# start-up at the trimmed code

@dataclasses.dataclass(frozen=True)
class Startup:
    t90: float
    amplitude: float
    drift_pct: float

    @property
    def settled(self):
        return self.amplitude >= STARTUP_FLOOR and abs(self.drift_pct) <= STARTUP_DRIFT_PCT


def startup_figures(time, enable, tank, threshold, stop=STARTUP_STOP, window=STARTUP_WINDOW):
    """Time from en to 90 % of the final envelope, the final envelope and its drift over the last window.

    The envelope is the largest |tank| in a window, as the start-up deck takes it.
    """
    time, enable, tank = (np.asarray(values, dtype=float) for values in (time, enable, tank))
    if time[-1] < stop * (1 - 1e-6) or time[0] > stop - 2 * window:
        raise BenchError(f"the start-up record covers {1e9 * time[0]:.3g} to {1e9 * time[-1]:.3g} ns, "
                         f"not the last {2e9 * window:g} ns before {1e9 * stop:g} ns")
    envelope = np.abs(tank)
    final = envelope[(time >= stop - window) & (time <= stop)].max()
    before = envelope[(time >= stop - 2 * window) & (time < stop - window)].max()
    drift = 100 * (final - before) / final if final > 0 else math.inf

    rising = np.flatnonzero((enable[:-1] < threshold) & (enable[1:] >= threshold))
    if not rising.size:
        raise BenchError(f"en never rises through {threshold:g} V in the start-up record")
    t_enable = time[rising[0] + 1]
    reached = np.flatnonzero((time >= t_enable) & (envelope >= 0.9 * final))
    t90 = time[reached[0]] - t_enable if reached.size else math.nan
    return Startup(float(t90), float(final), float(drift))


def trimmed_startup(point):
    """Free-running start-up from en at the corner's own temperature and supply, at the 27 C code."""
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    params = pin_params(setting.code, 0) | {"amplitude": 0}
    lines = deck(point, "brudiv start-up at the trimmed code", ["pins.spice", "lock_code.spice"], params)
    lines += control([("startup.txt", STARTUP_STOP, {})], [("enable", "v(en)"), ("tank", "v(xdut.tp)-v(xdut.tn)")], step=LOCK_STEP)
    text = simulate(point, "startup", lines)

    time, enable, tank = lissajous.read_record(point.folder / "startup.txt", "enable", "tank")
    found = startup_figures(time, enable, tank, point.vdd / 2)
    print(f"startup_temp_c = {analysis_temperatures(text)[-1]:g}")
    print(f"code = {setting.code}")
    print(f"amplitude_mv = {1e3 * found.amplitude:.2f}")
    print(f"final_drift_pct = {found.drift_pct:.3f}")
    print(f"settled = {int(found.settled)}")
    # a run that has not settled has no start-up time to give
    if found.settled:
        print(f"t90_ns = {1e9 * found.t90:.2f}")
    else:
        print(f"trimmed_startup: not settled within {1e9 * STARTUP_STOP:g} ns at code {setting.code}")


# whole divider with its logic

def frame_params(code):
    return pin_params(code, 1) | {
        "period": CLOCK_PERIOD,
        "t_reset": 5e-9 + OFF_GRID,
        "t_clock": FIRST_EDGE - CLOCK_PERIOD,
        "t_select": FRAME_START,
        "t_release": FIRST_EDGE + 6.5 * CLOCK_PERIOD,
        "t_data": FIRST_EDGE - CLOCK_PERIOD / 2,
    }


HEADROOM_FIGURES = ("colpitts_margin_v", "pair_vt_minus_2a_v", "tank_dc_v", "tank_min_v", "source_dc_v", "source_min_v", "bias_settle_ns")


def frame_load():
    """The clk edge at which csb is high again and the frame takes effect."""
    return FIRST_EDGE + 7 * CLOCK_PERIOD


HEADROOM = [
    # colpitts device at its conduction peak, when tp is at its trough
    "meas tran t_trough min_at v(xdut.tp) {window}",
    "meas tran trough_tp find v(xdut.tp) at=t_trough",
    "meas tran trough_tn find v(xdut.tn) at=t_trough",
    "meas tran trough_sp find v(xdut.xcore.sp) at=t_trough",
    "meas tran trough_vg find v(xdut.vg) at=t_trough",
    "meas tran tank_dc avg v(xdut.tp) {window}",
    "meas tran source_dc avg v(xdut.xcore.sp) {window}",
    "meas tran source_min min v(xdut.xcore.sp) {window}",
    # bias at enable: the injector gate and the tail gate against their final values
    "meas tran t_enable when v(en)=$&half rise=1",
    "meas tran gi_final avg v(xdut.xinj.gi) {window}",
    "meas tran vbn_final avg v(xdut.vbn) {window}",
    "let gi_level = 0.95 * gi_final",
    "let vbn_level = 0.95 * vbn_final",
    "meas tran t_gi when v(xdut.xinj.gi)=$&gi_level rise=1",
    "meas tran t_vbn when v(xdut.vbn)=$&vbn_level rise=1",
    "alter vrn_d dc = trough_tp",
    "alter vrn_g dc = trough_vg",
    "alter vrn_s dc = trough_sp",
    # pair device xmp2 at its peak current: gate tp at the trough, drain tn at the peak
    "alter vrp_g dc = trough_tp",
    "alter vrp_d dc = trough_tn",
    "op",
    "let vdsat_n = @m.xrn.msky130_fd_pr__nfet_01v8[vdsat]",
    "let vth_p = abs(@m.xrp.msky130_fd_pr__pfet_01v8[vth])",
    "setplot tran1",
    "let colpitts_margin_v = trough_tp - trough_sp - op1.vdsat_n",
    "let pair_vt_minus_2a_v = op1.vth_p - (trough_tn - trough_tp)",
    "let tank_min_v = trough_tp",
    "let tank_dc_v = tank_dc",
    "let source_dc_v = source_dc",
    "let source_min_v = source_min",
    "let bias_settle_ns = 1e9 * (max(t_gi, t_vbn) - t_enable)",
    *(f"print {name}" for name in HEADROOM_FIGURES),
]


def divider_run(point, code, f_in, free, headroom):
    _link_logic(point)
    start = frame_load()
    stop = lock_stop(start, [f_in], free)
    name = f"divider_{f_in / 1e6:.0f}"
    measures = lock_measures(start, stop)
    includes = ["frame.spice"]
    if headroom:
        includes.append("replica.spice")
        window = f"from={start + SETTLE:.6g} to={stop:.6g}"
        measures += ["let half = v(vdd)[0] / 2"] + [line.replace("{window}", window) for line in HEADROOM]
    lines = deck(point, "brudiv divider with its logic", includes, frame_params(code) | {"fin": f_in})
    text = simulate(point, name, lines + control([(f"{name}.txt", stop, {})], LOCK_VECTORS, measures, LOCK_STEP, LOCK_OPTIONS))
    run = read_lock(point, point.folder / f"{name}.txt", f_in, start, stop, text, 0, plot=headroom)
    report_run("divider", run)
    if headroom:
        for key in HEADROOM_FIGURES:
            print(f"{key} = {measured(text, key):.4f}")
    return run


def _link_logic(point):
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: run 'make' first")
    # ngspice lowers the case of d_cosim's path, so the logic is linked under its own lower-case name
    target = point.folder / VVP.name
    target.unlink(missing_ok=True)
    target.symlink_to(VVP)


def worst_drift(runs):
    """The worst lock of the runs; a run with no settled reading is worse than any drift."""
    broken = [run for run in runs if not run.readable]
    if broken:
        return broken[0]
    return lissajous.worst(runs, "max", key="drift")


def print_drift(runs):
    chosen = worst_drift(runs)
    print(f"worst lock at {chosen.f_in / 1e9:.4f} GHz: {chosen.verdict()}")
    if not chosen.readable:
        print("drift_deg_per_cycle = nan")
    else:
        print(f"drift_deg_per_cycle = {chosen.drift:.5f}")


def print_injector(runs):
    print(f"injector_ma = {1e3 * lissajous.worst(runs, 'min', key='injector').injector:.4f}")


# benches

def divider(point):
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    # a vvp simulation can't be reset, so each input frequency gets its own ngspice process
    runs = [divider_run(point, setting.code, f_in, setting.frequency, f_in == 4.800e9) for f_in in DIVIDER_INPUTS]
    print_drift(runs)
    centre = runs[DIVIDER_INPUTS.index(4.800e9)]
    print(f"swing_mvpp = {lissajous.worst(runs, 'min', key='swing').swing * 1e3:.1f}")
    print(f"power_mw = {centre.supply * point.vdd * 1e3:.3f}")
    print_injector(runs)
    print(f"code = {setting.code}")


def window(point):
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    runs = lock_runs(point, "window", setting.code, WINDOW_INPUTS, setting.frequency)
    print_drift(runs)
    print_injector(runs)
    print(f"code = {setting.code}")


def lockrange(point):
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    ranges = [lock_range(point, setting.code, "lockrange")]
    if point.process == "ss":
        # slow devices are weakest hot, so the slow corner is searched again at 125 C and 1.62 V
        ranges.append(lock_range(point, setting.code, "lockrange_hot", temp=125.0, vdd=1.62))
    chosen = lissajous.worst(ranges, "min", key="percent")
    print(f"range_pct = {chosen.percent:.3f}")
    print(f"low_ghz = {chosen.low / 1e9:.5f}")
    print(f"high_ghz = {chosen.high / 1e9:.5f}")
    print(f"injector_ma = {1e3 * min(found.injector for found in ranges):.4f}")
    pulled = max(ranges, key=lambda found: abs(found.shift))
    print(f"free_shift_pct = {abs(pulled.shift):.4f}")
    print(f"free_swing_pct = {max(abs(found.swing) for found in ranges):.2f}")
    print(f"code = {setting.code}")


@dataclasses.dataclass
class Range:
    low: float
    high: float
    injector: float = math.nan
    shift: float = math.nan
    swing: float = math.nan

    @property
    def percent(self):
        return 100 * (self.high - self.low) / ((self.high + self.low) / 2)


def adler_fit(offsets, phases_deg):
    """Half range h, path phase theta0 and centre offset d0 from sin(phase - theta0) = (offset - d0) / h.

    offsets are f_in/2 - f_free in Hz, phases the locked output phase against half the input. Two
    points take the centre at the free-running frequency (d0 = 0); three or more also fit d0,
    because the mean injected current moves the lock range's centre away from it.
    """
    offsets = np.asarray(offsets, dtype=float)
    phases = np.radians(_unwrapped(phases_deg))
    if len(offsets) < 2 or len(offsets) != len(phases):
        raise BenchError("the Adler fit needs two or more locked points")
    columns = [np.sin(phases), np.cos(phases)] + ([np.ones_like(phases)] if len(offsets) > 2 else [])
    solved, *_ = np.linalg.lstsq(np.column_stack(columns), offsets, rcond=None)
    a, b = solved[:2]
    half = math.hypot(a, b)
    if not half > 0:
        raise BenchError("the Adler fit gives no half range")
    return half, math.degrees(math.atan2(-b, a)), float(solved[2]) if len(solved) > 2 else 0.0


def _unwrapped(phases_deg):
    """The lock phase is defined modulo 180 degrees; take each point nearest the first."""
    phases = np.asarray(phases_deg, dtype=float)
    return phases[0] + (phases - phases[0] + 90) % 180 - 90


def beats_edge(first, second, direction):
    """The lock edge from the beats of two unlocked runs, (f_in, f_out) each.

    Each gives (f_in/2 - c)^2 - b^2 = H^2, so their difference is linear in the lock centre c.
    """
    (f1, o1), (f2, o2) = first, second
    b1, b2 = abs(o1 - f1 / 2), abs(o2 - f2 / 2)
    if f1 == f2:
        return None
    centre = ((f1 / 2) ** 2 - (f2 / 2) ** 2 - b1 ** 2 + b2 ** 2) / (f1 - f2)
    square = (f1 / 2 - centre) ** 2 - b1 ** 2
    if not square > 0:
        return None
    return 2 * (centre + direction * math.sqrt(square))


@dataclasses.dataclass
class Edge:
    direction: int
    inner: float
    outer: float = None
    probes: int = 0
    estimate: float = None
    guessed: bool = False
    confirm: bool = False
    slips: int = 0
    beats: list = dataclasses.field(default_factory=list)

    def bracketed(self, centre):
        return self.outer is not None and abs(self.outer - self.inner) <= EDGE_RESOLUTION * centre * 1.0001

    def probes_for(self, predicted, centre):
        """A run just beyond the predicted edge, and one just inside it when that run slips, then
        steps out, or in, each twice the last, until the edge is bracketed, then the edge that the
        beats of two slipping runs give, then halving; every later probe lies inside the bracket by
        half the resolution."""
        resolution = EDGE_RESOLUTION * centre
        if self.probes == 0:
            return [predicted + self.direction * resolution]
        if self.outer is None:
            return [self.inner + self.direction * 2 ** self.probes * EDGE_MARGIN * centre]
        width = abs(self.outer - self.inner)
        if self.probes == 1:
            probe = predicted - self.direction * resolution
        elif self.confirm or width <= 2 * resolution:
            probe = self.inner + self.direction * resolution
        elif self.estimate is not None:
            probe = self.estimate - self.direction * resolution / 2
            self.guessed = True
        elif self.slips == self.probes:
            # every run so far slipped, so the edge lies well inside: step in, each step twice the last
            probe = self.outer - self.direction * 2 ** self.slips * resolution
        else:
            probe = (self.inner + self.outer) / 2
        self.estimate, self.confirm = None, False
        low, high = sorted((self.inner + self.direction * resolution / 2, self.outer - self.direction * resolution / 2))
        return [min(max(probe, low), high)]

    def take(self, run):
        self.probes += 1
        guessed, self.guessed = self.guessed, False
        if run.lock is None:
            raise BenchError(f"no lock reading at {run.f_in / 1e9:.4f} GHz: {run.fault}")
        if (run.f_in - self.inner) * self.direction <= 0:
            print(f"a probe at {run.f_in / 1e9:.4f} GHz fell inside the locked {self.inner / 1e9:.4f} GHz and is not used")
        elif run.locked:
            self.inner = run.f_in
            # a lock just inside the beats' edge is most likely bracketed by one run just outside it
            self.confirm = guessed
        elif self.outer is None or (self.outer - run.f_in) * self.direction > 0:
            self.outer = run.f_in
            self.slips += 1
            measured = getattr(run.lock, "f_out_measured", None)
            if measured is None:
                return
            self.beats.append((run.f_in, measured))
            # one that falls outside the bracket is not used
            found = beats_edge(*self.beats[-2:], self.direction) if len(self.beats) > 1 else None
            if found is not None and (found - self.inner) * self.direction > 0 > (found - self.outer) * self.direction:
                self.estimate = found


def lock_range(point, code, name, temp=None, vdd=None):
    """Adler fit from the free-running frequency and three locks near it, then each edge bracketed."""
    free, shift, swing = isolation(point, code, temp, vdd)
    centre = 2 * free
    inputs = [centre * (1 + step * FIT_STEP) for step in (-1, 0, 1)]
    first = lock_runs(point, f"{name}_fit", code, inputs, free, temp, vdd)
    injector = min(run.injector for run in first)
    locked = [run for run in first if run.locked]
    print(f"{name}: free running at {free / 1e9:.5f} GHz, {len(locked)} of 3 fit points locked")
    if len(locked) < 2:
        print(f"{name}: no Adler fit, the lock range is taken as empty")
        return Range(centre, centre, injector, shift, swing)
    half, theta, offset = adler_fit([run.f_in / 2 - free for run in locked], [run.lock.phase_deg for run in locked])
    predicted = [centre + 2 * (offset - half), centre + 2 * (offset + half)]
    print(f"{name}: Adler fit half range {100 * 2 * half / centre:.3f} %, path phase {theta:.2f} deg, "
          f"centre offset {100 * 2 * offset / centre:.3f} %, "
          f"edges predicted at {predicted[0] / 1e9:.4f} and {predicted[1] / 1e9:.4f} GHz")

    edges = [Edge(-1, min(run.f_in for run in locked)), Edge(+1, max(run.f_in for run in locked))]
    for step in range(EDGE_RUNS):
        active = [edge for edge in edges if not edge.bracketed(centre) and edge.probes < EDGE_RUNS]
        if not active:
            break
        probes = [(edge, probe) for edge, guess in zip(edges, predicted) if edge in active for probe in edge.probes_for(guess, centre)]
        runs = lock_runs(point, f"{name}_edge{step}", code, [probe for _, probe in probes], free, temp, vdd)
        for (edge, _), run in zip(probes, runs):
            edge.take(run)
        injector = min([injector] + [run.injector for run in runs])
    for edge in edges:
        side = "high" if edge.direction > 0 else "low"
        if edge.outer is None:
            print(f"{name}: the {side} edge was not bracketed, it lies beyond {edge.inner / 1e9:.4f} GHz (a bound)")
        else:
            print(f"{name}: {side} edge between {edge.inner / 1e9:.4f} and {edge.outer / 1e9:.4f} GHz")
    return Range(edges[0].inner, edges[1].inner, injector, shift, swing)


COMMANDS = {"divider": divider, "window": window, "lockrange": lockrange, "trimmed_startup": trimmed_startup}


def run_command(commands, name, program):
    """Run one bench function at the corner that signoff set; 1 when a simulation or record fails."""
    if name not in commands:
        print(f"usage: python3 -m {program} {{{'|'.join(commands)}}}", file=sys.stderr)
        return 2
    try:
        commands[name](point_from_environment())
    except (BenchError, lissajous.RecordError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return run_command(COMMANDS, argv[0] if len(argv) == 1 else "", "brudiv.benches")


if __name__ == "__main__":
    sys.exit(main())
