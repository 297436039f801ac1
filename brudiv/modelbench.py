import math
import sys

import numpy as np

from brudiv import benches, lissajous, model, trimsweep
from brudiv.benches import BenchError, code_bits, control, deck, measured, simulate

AC_SPAN = (2.0e9, 3.0e9)
AC_POINTS = 501
PHASES = 8
HOLD_STOP = 30e-9
HOLD_WINDOW = 10e-9
TARGET = 2.40e9


# block runs

def tank_run(point, code, temp=None, vdd=None):
    """Q and loss of the tank from the disabled divider's small-signal impedance."""
    lines = deck(point, "brudiv tank small signal", ["tank_ac.spice"], code_bits(code), temp, vdd, rig=())
    low, high = AC_SPAN
    lines += [".control", "set num_threads=1", f"ac lin {AC_POINTS} {low:g} {high:g}",
              "let admittance = 1 / (v(xdut.tp) - v(xdut.tn))",
              "let conductance = real(admittance)",
              "let susceptance = imag(admittance)",
              "let slope = deriv(susceptance)",
              "meas ac resonance when susceptance=0",
              "meas ac tank_g find conductance at=resonance",
              "meas ac tank_slope find slope at=resonance",
              ".endc", ".end"]
    text = simulate(point, "tank_ac", lines)
    resonance, conductance, slope = (measured(text, name) for name in ("resonance", "tank_g", "tank_slope"))
    return model.Tank(resonance, conductance, resonance * slope / (2 * conductance))


def _quadrature(time, current, frequency, theta):
    """Peak in-phase and quadrature parts of current against the held swing sin(wt + theta)."""
    omega = 2 * math.pi * frequency
    periods = math.floor(HOLD_WINDOW * frequency)
    inside = time >= time[-1] - periods / frequency
    t, i = time[inside], current[inside]
    span = t[-1] - t[0]
    if span < 0.99 * periods / frequency:
        raise BenchError(f"the held-tank record covers {span * 1e9:.2f} ns, short of {periods} periods")
    cosine = 2 / span * np.trapezoid(i * np.cos(omega * t), t)
    sine = 2 / span * np.trapezoid(i * np.sin(omega * t), t)
    return cosine * math.sin(theta) + sine * math.cos(theta), cosine * math.cos(theta) - sine * math.sin(theta)


def held_run(point, code, free_running, swing, amplitude=benches.INPUT_AMPLITUDE, temp=None, vdd=None, name="held"):
    """Injected current with the tank held at its free-running swing, over a turn of the injection phase."""
    thetas = [math.pi * index / PHASES for index in range(PHASES)]
    f_in = 2 * free_running
    params = {"fin": f_in, "amplitude": 0, "tank": swing, "theta": 0, "t_en": benches.T_EN, "edge": benches.EDGE}
    lines = deck(point, "brudiv held tank", ["held_tank.spice"], params | code_bits(code), temp, vdd, rig=())
    runs = [(f"{name}0.txt", HOLD_STOP, {})]
    runs += [(f"{name}{index + 1}.txt", HOLD_STOP, {"amplitude": amplitude, "theta": math.degrees(theta)})
             for index, theta in enumerate(thetas)]
    window = f"from={HOLD_STOP - HOLD_WINDOW:.6g} to={HOLD_STOP:.6g}"
    measures = [f"meas tran injector{{run}} avg {benches.INJECTOR_ID} {window}"]
    text = simulate(point, name, lines + control(runs, [("inj", "v(inj)"), ("hold", "i(vhold)")], measures))

    parts = []
    for index, (record, _, _) in enumerate(runs):
        time, _, current = lissajous.read_record(point.folder / record, "inj", "hold")
        # i(vhold) is the current that the divider pushes into tp, so it draws the negative
        parts.append(_quadrature(time, -current, free_running, thetas[index - 1] if index else 0.0))
        (point.folder / record).unlink()
    injector = min(benches.injector_current(text, index) for index in range(1, len(runs)))

    # against the held swing, the current without injection is the same at every theta
    reference = complex(*parts[0])
    phases = 2 * np.array(thetas)
    injected = np.array([complex(*part) - reference for part in parts[1:]])
    quadrature = injected.imag
    first = 2 * np.mean(quadrature * np.exp(-1j * phases))
    for phase, value in zip(phases, injected):
        print(f"{name} injection phase {math.degrees(phase):5.1f} deg: in phase {1e3 * value.real:.4f} mA, "
              f"quadrature {1e3 * value.imag:.4f} mA")
    return model.Injection(swing, float(abs(first)), float(quadrature.mean())), injector


def block_runs(point, code, amplitude=benches.INPUT_AMPLITUDE, temp=None, vdd=None, free_stop=benches.FREE_STOP):
    tank = tank_run(point, code, temp, vdd)
    free, swing = benches.free_run(point, code, temp, vdd, free_stop)
    injection, injector = held_run(point, code, free, swing, amplitude, temp, vdd)
    print(f"tank: resonance {tank.resonance / 1e9:.5f} GHz disabled, G {1e3 * tank.conductance:.4f} mS, Q {tank.q:.3f}")
    print(f"free running at {free / 1e9:.5f} GHz with {1e3 * swing:.1f} mV differential peak")
    print(f"injected quadrature current {1e3 * injection.current:.4f} mA peak, mean {1e3 * injection.pull:.4f} mA, "
          f"injector {1e3 * injector:.3f} mA")
    return tank, free, injection, injector


def predict(point, code, amplitude=benches.INPUT_AMPLITUDE, temp=None, vdd=None, free_running=None):
    """The model's lock edges at one code, with its parameters from this corner's block runs.

    free_running, where given, stands for the block run's own free-running frequency.
    """
    tank, free, injection, injector = block_runs(point, code, amplitude, temp, vdd)
    found = model.lock(free if free_running is None else free_running, tank, injection)
    eta = model.injection_ratio(tank, injection)
    print(f"eta = {eta:.4f}")
    print(f"q = {tank.q:.4f}")
    print(f"ieff_ma = {1e3 * injection.current:.4f}")
    print(f"swing_v = {injection.swing:.4f}")
    print(f"injector_ma = {1e3 * injector:.4f}")
    print(f"model_low_ghz = {found.low / 1e9:.5f}")
    print(f"model_high_ghz = {found.high / 1e9:.5f}")
    return found


def procedure(point):
    """The production procedure through the model: the tank line from codes 8 and 24 at 27 C and 1.8 V."""
    return benches.procedure(point, benches.TRIM_TEMP, benches.TRIM_VDD)


# transistor code sweep

SWEEP_HOLD = 90e-9
SWEEP_SLOT = 30e-9
SWEEP_REACH = 2


def sweep_sources(codes):
    """The pins of a code sweep as the trim bench drives them: en, injection off, and each trim pin
    stepping through codes after a hold."""
    start = benches.T_EN + SWEEP_HOLD
    lines = [f"ven en_drive 0 pwl(0 0 {benches.T_EN:g} 0 {benches.T_EN + benches.EDGE:g} {{vdd}})",
             "xen en_drive en vddb 0 pin_driver",
             "vinj_en inj_en_level 0 0",
             "rinj_en inj_en_level inj_en {r_pin}"]
    for bit in range(5):
        levels = [code >> bit & 1 for code in codes]
        points = [f"0 {{vdd * {levels[0]}}}"]
        for index in range(1, len(codes)):
            edge = start + (index - 1) * SWEEP_SLOT
            points += [f"{edge:g} {{vdd * {levels[index - 1]}}}", f"{edge + benches.EDGE:g} {{vdd * {levels[index]}}}"]
        lines += [f"vd{bit} d{bit}_drive 0 pwl({' '.join(points)})", f"rd{bit} d{bit}_drive d{bit} {{r_pin}}"]
    return lines, start + (len(codes) - 1) * SWEEP_SLOT


def code_sweep(point, centre):
    """Free-running frequency of the codes within SWEEP_REACH of centre, the first held SWEEP_HOLD
    after en and each later one a trim bench slot."""
    codes = list(range(max(centre - SWEEP_REACH, 0), min(centre + SWEEP_REACH, 31) + 1))
    sources, stop = sweep_sources(codes)
    lines = deck(point, "brudiv code sweep", [], {"fin": 4.8e9, "amplitude": 0}) + sources
    # the procedure's step, so that both read the same tank
    lines += [f".tran {benches.LOCK_STEP:g} {stop:.6g} 0 {benches.LOCK_STEP:g}",
              ".control", "set num_threads=1",
              "save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.tp) v(xdut.tn)",
              "run",
              "let tank = v(xdut.tp) - v(xdut.tn)",
              "let half = v(vdd) / 2",
              "let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)",
              "set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt tank code", ".endc", ".end"]
    simulate(point, "sweep", lines)
    time, tank, code = lissajous.read_record(point.folder / "sweep.txt", "tank", "code")
    sweep = trimsweep.measure(time, tank, code, codes)
    (point.folder / "sweep.txt").unlink()
    return sweep


def nearest_code(sweep):
    """The swept code nearest 2.40 GHz, and whether 2.40 GHz lies beyond the sweep, where an unswept
    code may be nearer."""
    nearest = min(sweep.slots, key=lambda slot: abs(slot.frequency - TARGET))
    first, last = sweep.slots[0], sweep.slots[-1]
    # a higher code runs lower, so 2.40 GHz beyond an end code means the nearest code may lie further out
    outside = (TARGET > first.frequency and first.code > 0) or (TARGET < last.frequency and last.code < 31)
    return nearest, outside


# benches

def adler(point):
    """The model alone: the procedure's code and frequency, the block runs, and the lock at both window edges."""
    setting = procedure(point)
    print(f"procedure: code {setting.code} predicted at {setting.frequency / 1e9:.5f} GHz")
    found = predict(point, setting.code, free_running=setting.frequency)
    low_margin, high_margin = found.margins_pct()
    print(f"range_pct = {found.percent:.3f}")
    print(f"window_low_margin_pct = {low_margin:.3f}")
    print(f"window_high_margin_pct = {high_margin:.3f}")
    print(f"code = {setting.code}")


def agreement(point):
    """The model against a lock range and a code sweep that this bench runs on the transistors."""
    setting = procedure(point)
    found = predict(point, setting.code)
    transistors = benches.lock_range(point, setting.code, "lockrange")
    sweep = code_sweep(point, setting.code)
    nearest, outside = nearest_code(sweep)
    for slot in sweep.slots:
        print(f"sweep: code {slot.code} runs at {slot.frequency / 1e9:.5f} GHz")
    if outside:
        # the row fails on this bound, which is what the model's miss deserves
        print(f"sweep: 2.40 GHz lies beyond codes {sweep.slots[0].code} to {sweep.slots[-1].code}, "
              f"so the transistors' code is at least {SWEEP_REACH} steps from the model's")
    print(f"sweep: code {nearest.code} runs at {nearest.frequency / 1e9:.5f} GHz, the nearest to 2.40 GHz of those swept")
    print(f"model_range_pct = {found.percent:.3f}")
    print(f"transistor_range_pct = {transistors.percent:.3f}")
    print(f"transistor_low_ghz = {transistors.low / 1e9:.5f}")
    print(f"transistor_high_ghz = {transistors.high / 1e9:.5f}")
    print(f"range_error_pct = {100 * abs(found.percent - transistors.percent) / transistors.percent:.2f}")
    print(f"model_code = {setting.code}")
    print(f"sweep_code = {nearest.code}")
    print(f"code_error_steps = {SWEEP_REACH if outside else abs(setting.code - nearest.code)}")


COMMANDS = {"model": agreement, "adler": adler}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return benches.run_command(COMMANDS, argv[0] if len(argv) == 1 else "", "brudiv.modelbench")


if __name__ == "__main__":
    sys.exit(main())
