import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from brudiv import lissajous, trim

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "brudiv_ctrl_cosim.vvp"

INPUT_AMPLITUDE = 0.2
STEP = 2e-12
EDGE = 100e-12
OFF_GRID = 50e-12
SETTLE = 100e-9
CYCLES = 200
RECORD_CYCLES = CYCLES + 10
PIN_NAMES = ("en", "inj_en", "d0", "d1", "d2", "d3", "d4")

PROCEDURE_CODES = (8, 24)
PROCEDURE_SLOT = 60e-9
PROCEDURE_WINDOW = 15e-9
TRIM_TEMP = 27.0
TRIM_VDD = 1.8

DIVIDER_INPUTS = (4.788e9, 4.800e9, 4.812e9)
WINDOW_INPUTS = (4.76e9, 4.84e9)
SLOPE_STEP = 0.01
EDGE_RUNS = 5
EDGE_RESOLUTION = 0.001
EDGE_STRIDE = 0.008

CLOCK_PERIOD = 10e-9
FRAME_START = 12e-9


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

def pwl(changes, initial=0.0):
    points, level = [(0.0, initial)], initial
    for time, new in sorted(changes):
        if new != level:
            # edges sit half a noise step off the trrandom grid, because coincident breakpoints stop ngspice
            points += [(time + OFF_GRID, level), (time + OFF_GRID + EDGE, new)]
            level = new
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def code_levels(code, vdd):
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} is outside 0..31")
    return {f"d{bit}": vdd * (code >> bit & 1) for bit in range(5)}


def preamble(point, title, temp=None, vdd=None):
    lines = [f"* {title} at {point.corner}",
             f'.include "{point.header}"',
             f'.include "{point.netlist}"',
             f'.include "{ROOT}/cells/brudiv.spice"',
             f'.include "{ROOT}/benches/fixture.spice"']
    # the trim is taken at 27 C and 1.8 V whatever the corner, so these follow the header and win
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    return lines


def circuit(injection, pins):
    lines = ["vdd vdd 0 {vdd}",
             "vbench vddb 0 {vdd}",
             "iref vdd iref 50u",
             f"vsrc src 0 sin(0 {injection:g} {{fin}})",
             "rsrc src inj 100",
             "xdut inj outp outn iref en inj_en d0 d1 d2 d3 d4 vdd 0 brudiv",
             "xload outp outn vddb 0 next_divider",
             "inoise xdut.tp xdut.tn dc 0 trrandom(2 {noise_step} 0 {noise_sigma} 0)"]
    # a kit buffer costs as much simulation time as the core, so pins held at one level share one
    levels = {}
    for name, source in pins.items():
        static = re.fullmatch(r"pwl\(0 (\S+)\)", source or "")
        if static:
            levels.setdefault(static[1], []).append(name)
            continue
        if source is not None:
            lines.append(f"v{name} {name}_drive 0 {source}")
        lines.append(f"xpin_{name} {name}_drive {name} vddb 0 pin_driver")
    for index, (level, names) in enumerate(levels.items()):
        lines += [f"vlevel{index} level{index}_drive 0 {level}", f"xlevel{index} level{index}_drive level{index} vddb 0 pin_driver"]
        lines += [f"rpin_{name} level{index} {name} 1" for name in names]
    return lines


def control(runs, stop, vectors, measures=(), first=0):
    """runs: [(record name, {param: value})]; each run resets and reruns the same transient."""
    probed = " ".join([vector for _, vector in vectors] + list(measures))
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(dict.fromkeys(re.findall(r"\b[vi]\([^)]*\)", probed)))]
    for index, (record, changes) in enumerate(runs):
        lines += [f"alterparam {name}={value:.10g}" for name, value in changes.items()]
        if index:
            lines.append("reset")
        lines += [f"tran {STEP:g} {stop:.6g} 0 {STEP:g}",
                  *(f"let {name} = {expression}" for name, expression in vectors if name != expression),
                  f"wrdata {record} " + " ".join(name for name, _ in vectors)]
        lines += [line.replace("{run}", str(first + index)) for line in measures]
    return lines + [".endc", ".end"]


def simulate(point, name, lines):
    folder = point.folder
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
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


def analysis_temperatures(text):
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)})


# production trim

def procedure(point, temp=None, vdd=None):
    """The production procedure: free-running frequency at codes 8 and 24, injection off, one transient."""
    supply = point.vdd if vdd is None else vdd
    first, second = PROCEDURE_CODES
    switch, stop = PROCEDURE_SLOT + 10e-9, 2 * PROCEDURE_SLOT + 10e-9
    levels = [code_levels(first, supply), code_levels(second, supply)]
    pins = {"en": pwl([(2e-9, supply)]), "inj_en": pwl([])}
    pins |= {name: pwl([(switch, levels[1][name])], levels[0][name]) for name in levels[0]}
    lines = preamble(point, "brudiv trim procedure", temp, vdd) + circuit(INPUT_AMPLITUDE, pins)
    lines += [".param fin=4.8g"]
    lines += control([("procedure.txt", {})], stop, [("inj", "v(inj)"), ("tank", "v(xdut.tp)-v(xdut.tn)")])
    text = simulate(point, "procedure", lines)

    time, _, tank = lissajous.read_record(point.folder / "procedure.txt", "inj", "tank")
    frequencies = []
    for end in (switch, stop):
        window = (end - PROCEDURE_WINDOW, end)
        _settled_or_fail(time, tank, *window, "procedure")
        frequencies.append(lissajous.frequency(time, tank, *window))
    fit = trim.fit(*frequencies, codes=PROCEDURE_CODES)
    choice = trim.choose(fit)
    print(f"procedure_temp_c = {analysis_temperatures(text)[-1]:g}")
    print(f"procedure_f{first}_ghz = {frequencies[0] / 1e9:.6f}")
    print(f"procedure_f{second}_ghz = {frequencies[1] / 1e9:.6f}")
    if not choice.within_range:
        print(f"procedure: 2.40 GHz lies outside the trim range, code clamped to {choice.code}")
    return choice


def _settled(time, signal, start, stop):
    mids, swings = lissajous.amplitudes(time, signal, start - 10e-9, stop)
    return bool(min(swings[mids >= start]) >= 0.9 * swings[-1])


def _settled_or_fail(time, signal, start, stop, what):
    if not _settled(time, signal, start, stop):
        raise BenchError(f"{what}: the tank had not reached 90 % of its amplitude by {start * 1e9:.1f} ns")


# lock runs

@dataclasses.dataclass
class Run:
    f_in: float
    lock: lissajous.Lock = None
    fault: str = ""
    swing: float = math.nan
    supply: float = math.nan
    headroom: dict = dataclasses.field(default_factory=dict)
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


def lock_runs(point, name, code, inputs, free_running, temp=None, vdd=None, logic=False, plot=None):
    """One transient for each input frequency, all in one ngspice process unless the logic is co-simulated."""
    supply = point.vdd if vdd is None else vdd
    if logic:
        _link_logic(point)
        pins, start, extra = _frame_pins(code, supply)
    else:
        levels = code_levels(code, supply)
        pins = {"en": pwl([(2e-9, supply)]), "inj_en": pwl([], supply)} | {key: pwl([], value) for key, value in levels.items()}
        start, extra = 2e-9, []
    stop = lock_stop(start, inputs, free_running)
    window = f"from={start + SETTLE:.6g} to={stop:.6g}"
    measures = [f"meas tran supply{{run}} avg i(vdd) {window}",
                f"meas tran tank_dc{{run}} avg v(xdut.tp) {window}",
                f"meas tran tank_min{{run}} min v(xdut.tp) {window}",
                f"meas tran source_dc{{run}} avg v(xdut.xcore.sp) {window}",
                f"meas tran source_max{{run}} max v(xdut.xcore.sp) {window}"]
    lines = preamble(point, f"brudiv lock {name}", temp, vdd) + circuit(INPUT_AMPLITUDE, pins) + extra
    vectors = [("inj", "v(inj)"), ("out", "v(outp)-v(outn)"), ("tank", "v(xdut.tp)-v(xdut.tn)")]
    runs = [(f"{name}{index}.txt", {"fin": f_in}) for index, f_in in enumerate(inputs)]
    if logic:
        # a vvp simulation can't be reset, so each input frequency gets its own ngspice process
        text = "".join(simulate(point, f"{name}{index}", lines + [f".param fin={inputs[index]:.10g}"] + control([run], stop, vectors, measures, index))
                       for index, run in enumerate(runs))
    else:
        text = simulate(point, name, lines + [f".param fin={inputs[0]:.10g}"] + control(runs, stop, vectors, measures))

    results = []
    for index, f_in in enumerate(inputs):
        record = point.folder / f"{name}{index}.txt"
        run = Run(f_in)
        try:
            time, inject, output = lissajous.read_record(record, "inj", "out")
            _, _, tank = lissajous.read_record(record, "inj", "tank")
            run.lock = lissajous.measure(time, inject, output, f_in, settle=SETTLE, cycles=CYCLES, start=start)
            # near a lock edge the swing can still be growing after 100 ns, and such a trace has not closed
            run.settled = _settled(time, tank, start + SETTLE, stop)
            inside = time >= start + SETTLE
            run.swing = float(output[inside].max() - output[inside].min())
            if plot == f_in:
                lissajous.plot(time, inject, output, run.lock, point.folder / "lissajous.png")
        except lissajous.RecordError as error:
            run.fault = str(error)
        run.supply = -measured(text, "supply", index)
        run.headroom = {key: measured(text, key, index) for key in ("tank_dc", "tank_min", "source_dc", "source_max")}
        results.append(run)
        record.unlink()
        print(f"{name} {f_in / 1e9:.4f} GHz: {run.verdict()}" + (f", drift {run.lock.drift_deg_per_cycle:.4f} deg/cycle, "
                                                                   f"phase {run.lock.phase_deg:.2f} deg" if run.lock else ""))
    return results


def _frame_pins(code, vdd):
    """brudiv_ctrl in d_cosim loads the code and both enables from one serial frame."""
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: run 'make' first")
    bits = [1, 1] + [code >> bit & 1 for bit in range(4, -1, -1)]
    first_edge = 15e-9
    select_high = first_edge + len(bits) * CLOCK_PERIOD - CLOCK_PERIOD / 2
    load = first_edge + len(bits) * CLOCK_PERIOD
    data = [(first_edge - CLOCK_PERIOD / 2 + index * CLOCK_PERIOD, vdd * bit) for index, bit in enumerate(bits)]
    clock = [(first_edge + (edge - 1) * CLOCK_PERIOD + offset, level)
             for edge in range(len(bits) + 2) for offset, level in ((0.0, vdd), (CLOCK_PERIOD / 2, 0.0))]
    digital = {"clk": pwl(clock),
               "rst_n": pwl([(5e-9, vdd)]),
               "csb": pwl([(FRAME_START, 0.0), (select_high, vdd)], vdd),
               "sdi": pwl(data)}
    outputs = ["inj_en", "en", "d4", "d3", "d2", "d1", "d0"]
    extra = [f"v{name} {name} 0 {source}" for name, source in digital.items()]
    extra += ["astimulus [clk rst_n csb sdi] [clk_d rst_n_d csb_d sdi_d] stimulus_bridge",
              # equal thresholds keep clk out of x, which the logic would take as a second edge
              ".model stimulus_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p",
              "actrl [clk_d rst_n_d csb_d sdi_d] [" + " ".join(f"{name}_d" for name in outputs) + "] ctrl_cosim",
              f'.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["{VVP.name}"] delay=10p',
              "aoutputs [" + " ".join(f"{name}_d" for name in outputs) + "] [" + " ".join(f"{name}_drive" for name in outputs) + "] output_bridge",
              ".model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p"]
    pins = {name: None for name in PIN_NAMES}
    return pins, load, extra


def _link_logic(point):
    target = point.folder / VVP.name
    target.unlink(missing_ok=True)
    target.symlink_to(VVP)


def print_headroom(run):
    for key, value in run.headroom.items():
        print(f"{key}_v = {value:.4f}")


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


# benches

def divider(point):
    setting = procedure(point)
    runs = lock_runs(point, "divider", setting.code, DIVIDER_INPUTS, setting.frequency, logic=True, plot=4.800e9)
    print_drift(runs)
    centre = runs[DIVIDER_INPUTS.index(4.800e9)]
    print_headroom(centre)
    print(f"swing_mvpp = {lissajous.worst(runs, 'min', key='swing').swing * 1e3:.1f}")
    print(f"power_mw = {centre.supply * point.vdd * 1e3:.3f}")
    print(f"code = {setting.code}")


def window(point):
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    runs = lock_runs(point, "window", setting.code, WINDOW_INPUTS, setting.frequency)
    print_drift(runs)
    print(f"code = {setting.code}")


def lockrange(point):
    setting = procedure(point, TRIM_TEMP, TRIM_VDD)
    ranges = [lock_range(point, setting, "lockrange")]
    if point.process == "ss":
        # slow devices are weakest hot, so the slow corner is searched again at 125 C and 1.62 V
        ranges.append(lock_range(point, setting, "lockrange_hot", temp=125.0, vdd=1.62))
    chosen = lissajous.worst(ranges, "min", key="percent")
    print(f"range_pct = {chosen.percent:.3f}")
    print(f"low_ghz = {chosen.low / 1e9:.5f}")
    print(f"high_ghz = {chosen.high / 1e9:.5f}")
    print(f"code = {setting.code}")


@dataclasses.dataclass
class Range:
    low: float
    high: float

    @property
    def percent(self):
        return 100 * (self.high - self.low) / ((self.high + self.low) / 2)


@dataclasses.dataclass
class Edge:
    direction: int
    inner: float
    phase: float
    outer: float = None
    probes: int = 0

    def next_probe(self, centre, centre_phase, predicted):
        if self.outer is not None:
            return (self.inner + self.outer) / 2
        if self.probes == 0:
            return centre + self.direction * predicted
        # Adler again from the last locked probe; the lock phase nears 45 degrees at the edge
        half = _adler_half_range(abs(self.inner - centre), self.phase - centre_phase)
        step = min(max(half * 1.05 - abs(self.inner - centre), EDGE_STRIDE / 2 * centre), EDGE_STRIDE * centre)
        return self.inner + self.direction * step

    def settled(self, centre):
        return self.outer is not None and abs(self.outer - self.inner) <= EDGE_RESOLUTION * centre or self.probes >= EDGE_RUNS


def lock_range(point, setting, name, temp=None, vdd=None):
    """Each edge predicted from the locked phase near the centre, then bracketed by at most EDGE_RUNS runs."""
    centre = 2 * setting.frequency
    inputs = (centre, centre * (1 + SLOPE_STEP))
    first = lock_runs(point, f"{name}_centre", setting.code, inputs, setting.frequency, temp, vdd)
    if not first[0].locked:
        print(f"{name}: not locked at the centre, {centre / 1e9:.4f} GHz")
        return Range(centre, centre)
    centre_phase = first[0].lock.phase_deg
    half = SLOPE_STEP * centre
    if first[1].locked:
        half = _adler_half_range(SLOPE_STEP * centre, first[1].lock.phase_deg - centre_phase)
    print(f"{name}: centre {centre / 1e9:.4f} GHz, predicted half range {100 * half / centre:.2f} %")

    edges = [Edge(-1, centre, centre_phase), Edge(+1, centre, centre_phase)]
    if first[1].locked:
        edges[1].inner, edges[1].phase = inputs[1], first[1].lock.phase_deg
    for step in range(EDGE_RUNS):
        active = [edge for edge in edges if not edge.settled(centre)]
        if not active:
            break
        probes = [edge.next_probe(centre, centre_phase, half) for edge in active]
        runs = lock_runs(point, f"{name}_edge{step}", setting.code, probes, setting.frequency, temp, vdd)
        for edge, run in zip(active, runs):
            edge.probes += 1
            if run.lock is None:
                raise BenchError(f"{name}: no lock reading at {run.f_in / 1e9:.4f} GHz: {run.fault}")
            if run.locked:
                edge.inner, edge.phase = run.f_in, run.lock.phase_deg
            else:
                edge.outer = run.f_in
    for edge in edges:
        side = "high" if edge.direction > 0 else "low"
        if edge.outer is None:
            print(f"{name}: the {side} edge lies beyond {edge.inner / 1e9:.4f} GHz, which is taken as the edge")
        else:
            print(f"{name}: {side} edge between {edge.inner / 1e9:.4f} and {edge.outer / 1e9:.4f} GHz")
    return Range(edges[0].inner, edges[1].inner)


def _adler_half_range(offset, phase_turn):
    """Adler: sin(2 dphase) = offset / half range, the lock phase taken against half the input."""
    turn = min(math.radians(2 * abs(phase_turn)), math.radians(85))
    return offset / math.sin(turn) if turn > 0 else 6 * offset


BENCHES = {"divider": divider, "window": window, "lockrange": lockrange}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m brudiv.benches {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](point_from_environment())
    except (BenchError, lissajous.RecordError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
