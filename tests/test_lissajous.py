import dataclasses
import importlib.util
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from brudiv import lissajous
from brudiv.lissajous import LIMIT, RecordError, measure, read_record, worst

CASES = Path(__file__).parent / "cases"
LOCK = tomllib.loads((CASES / "lock_cases.toml").read_text())
RECORDS = tomllib.loads((CASES / "record_cases.toml").read_text())
RECORD = LOCK["record"]
BAND = tomllib.loads((CASES / "band_cases.toml").read_text())


def synthesise(f_out, phase_deg=0.0, f_in=None, tone=None, length=None, wobble=None, noise=None):
    f_in = RECORD["f_in"] if f_in is None else f_in
    length = RECORD["length"] if length is None else length
    step = 2 / (RECORD["f_in"] * RECORD["samples_per_cycle"])
    time = np.arange(int(length / step) + 1) * step
    random = np.random.default_rng(RECORD["seed"])
    noise = RECORD["noise"] if noise is None else noise

    wave = np.sin(2 * np.pi * f_in * time) + noise * random.standard_normal(time.size)
    inject = RECORD["input_offset"] + RECORD["input_amplitude"] * wave

    phase = np.full(time.size, math.radians(phase_deg))
    if wobble:
        phase += phase_wobble(time, wobble)
    wave = np.sin(2 * np.pi * f_out * time + phase)
    if tone:
        wave += tone["relative_amplitude"] * np.sin(2 * np.pi * (f_out + tone["offset"]) * time)
    output = RECORD["output_amplitude"] * (wave + noise * random.standard_normal(time.size))
    return time, inject, output


def phase_wobble(time, wobble):
    return np.radians(wobble["peak_to_peak_deg"] / 2) * np.sin(2 * np.pi * wobble["frequency"] * time)


def beat_frequency(drift_deg_per_cycle):
    return RECORD["f_in"] / 2 / (1 - drift_deg_per_cycle / 360)


def edge_times(lock):
    return lock.t_start + np.arange(lock.cycles + 1) / lock.f_out_measured


def cycle_middles(lock):
    return lock.t_start + (np.arange(lock.cycles) + 0.5) / lock.f_out_measured


def amplitude_wobble(time, case):
    return 1 + case["peak_to_peak"] / 2 * np.sin(2 * np.pi * case["frequency"] * time)


def trend_band(values):
    index = np.arange(len(values))
    design = np.column_stack((index, np.ones(len(values))))
    residual = values - design @ np.linalg.lstsq(design, values, rcond=None)[0]
    return float(np.ptp(residual))


def relative_band(envelope):
    return trend_band(envelope) / envelope.mean()


def write_record(path, names, time, *columns, repeat=None):
    data = np.column_stack((time,) + columns)
    if repeat is not None:
        data = np.insert(data, repeat, data[repeat], axis=0)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt=" %.8e", delimiter=" ", header=header, comments="")


# lock verdicts

@pytest.mark.parametrize("case", LOCK["phase"], ids=lambda case: case["name"])
def test_locked_phase(case):
    lock = measure(*synthesise(RECORD["f_in"] / 2, case["phase_deg"]), RECORD["f_in"])

    assert lock.locked, lock.verdict()
    assert lock.verdict() == "locked"
    assert lock.ratio == pytest.approx(2, abs=1e-3)
    assert lock.phase_deg == pytest.approx(case["phase_deg"], abs=case["tolerance_deg"])
    assert lock.cycles == 200
    assert lock.t_start >= 100e-9


@pytest.mark.parametrize("case", LOCK["beat"], ids=lambda case: case["name"])
def test_beat_drift(case):
    expected = case["drift_deg_per_cycle"]
    lock = measure(*synthesise(beat_frequency(expected)), RECORD["f_in"])

    assert lock.drift_deg_per_cycle == pytest.approx(expected, rel=case["tolerance"])
    assert lock.closed
    assert lock.locked is case["locked"]
    assert (lock.drift_deg_per_cycle < LIMIT) is case["locked"]


@pytest.mark.parametrize("case", LOCK["tone"], ids=lambda case: case["name"])
def test_beating_output_does_not_close(case):
    lock = measure(*synthesise(RECORD["f_in"] / 2, tone=case), RECORD["f_in"])

    # the wander alone stays under the bar, so only closure can catch this trace
    assert lock.wander_deg_per_cycle < LIMIT
    assert lock.closed is case["closed"]
    assert lock.locked is case["locked"]
    assert lock.drift_deg_per_cycle > LIMIT
    assert lock.verdict().startswith("not locked: trace does not close")


@pytest.mark.parametrize("index", range(len(LOCK["free_running"]["f_in"])))
def test_free_running_tone_alone(index):
    case = LOCK["free_running"]
    f_in = case["f_in"][index]
    lock = measure(*synthesise(case["f_out"], f_in=f_in), f_in)

    assert lock.locked is case["locked_alone"][index], (
        f"drift {lock.drift_deg_per_cycle:.4f} deg/cycle, verdict {lock.verdict()!r}"
    )


def test_free_running_tone_worst_of_three():
    case = LOCK["free_running"]
    locks = [measure(*synthesise(case["f_out"], f_in=f_in), f_in) for f_in in case["f_in"]]
    worst_lock = worst(locks, "max", key="drift_deg_per_cycle")

    assert worst_lock.locked is case["locked"]
    assert worst_lock.drift_deg_per_cycle > LIMIT


# bands about the fitted trend

def check_band_verdict(lock, locked):
    assert lock.locked is locked
    assert lock.closed is locked
    assert lock.worst_phase_step_deg < lissajous.PHASE_STEP_LIMIT
    assert lock.worst_amplitude_step < lissajous.AMPLITUDE_STEP_LIMIT
    assert lock.wander_deg_per_cycle < LIMIT
    if locked:
        assert lock.verdict() == "locked"
        assert lock.drift_deg_per_cycle == lock.wander_deg_per_cycle
        return

    assert lock.drift_deg_per_cycle == pytest.approx(
        max(lock.phase_band_deg, math.degrees(lock.amplitude_band)))
    assert lock.drift_deg_per_cycle > LIMIT
    assert lock.verdict() == (
        f"not locked: trace does not close (phase band {lock.phase_band_deg:.2f} deg, "
        f"amplitude band {100 * lock.amplitude_band:.2f} %), "
        f"drift {lock.drift_deg_per_cycle:.3f} deg/cycle"
    )


@pytest.mark.parametrize("case", BAND["phase"], ids=lambda case: case["name"])
def test_phase_band(case):
    waves = synthesise(RECORD["f_in"] / 2, wobble=case, noise=BAND["noise"])
    lock = measure(*waves, RECORD["f_in"])
    expected = trend_band(np.degrees(phase_wobble(edge_times(lock), case)))

    assert lock.phase_band_deg == pytest.approx(expected, abs=BAND["phase_tolerance_deg"])
    assert lock.amplitude_band < lissajous.AMPLITUDE_BAND_LIMIT / 2
    check_band_verdict(lock, case["locked"])


@pytest.mark.parametrize("case", BAND["amplitude"], ids=lambda case: case["name"])
def test_amplitude_band(case):
    time, inject, output = synthesise(RECORD["f_in"] / 2, noise=BAND["noise"])
    lock = measure(time, inject, output * amplitude_wobble(time, case), RECORD["f_in"])
    expected = relative_band(amplitude_wobble(cycle_middles(lock), case))

    assert lock.amplitude_band == pytest.approx(expected, abs=BAND["amplitude_tolerance"])
    assert lock.phase_band_deg < lissajous.PHASE_BAND_LIMIT / 2
    check_band_verdict(lock, case["locked"])


@pytest.mark.parametrize("case", BAND["drift"], ids=lambda case: case["name"])
def test_drift_with_wobble_inside_band(case):
    waves = synthesise(beat_frequency(case["drift_deg_per_cycle"]), wobble=case["wobble"],
                       noise=BAND["noise"])
    lock = measure(*waves, RECORD["f_in"])
    expected = trend_band(np.degrees(phase_wobble(edge_times(lock), case["wobble"])))

    assert lock.phase_band_deg == pytest.approx(expected, abs=BAND["phase_tolerance_deg"])
    assert lock.wander_deg_per_cycle == pytest.approx(
        abs(case["drift_deg_per_cycle"]), rel=case["tolerance"])
    check_band_verdict(lock, True)


def test_settling_amplitude_inside_band():
    time_constant = BAND["settling"]["time_constant"]
    time, inject, output = synthesise(RECORD["f_in"] / 2, noise=BAND["noise"])
    lock = measure(time, inject, output * (1 - np.exp(-time / time_constant)), RECORD["f_in"])
    expected = relative_band(1 - np.exp(-cycle_middles(lock) / time_constant))

    assert lock.amplitude_band == pytest.approx(expected, abs=BAND["amplitude_tolerance"])
    check_band_verdict(lock, True)


def test_report_band():
    case = BAND["phase"][-1]
    lock = measure(*synthesise(RECORD["f_in"] / 2, wobble=case, noise=BAND["noise"]), RECORD["f_in"])
    expected = trend_band(np.degrees(phase_wobble(edge_times(lock), case)))
    text = lissajous.report(lock)

    line = re.search(r"^band +phase (\S+) deg \(limit \S+\), amplitude (\S+) % \(limit \S+\)$",
                     text, re.MULTILINE)
    assert line, text
    assert float(line[1]) == pytest.approx(expected, abs=BAND["phase_tolerance_deg"])
    assert float(line[2]) == pytest.approx(100 * lock.amplitude_band, abs=0.01)
    assert f"verdict    {lock.verdict()}" in text
    assert "phase band" in lock.verdict()


# wiring and records that must raise

def test_swapped_traces():
    time, inject, output = synthesise(RECORD["f_in"] / 2)
    with pytest.raises(RecordError, match="input runs at"):
        measure(time, output, inject, RECORD["f_in"])


def test_time_in_nanoseconds():
    time, inject, output = synthesise(RECORD["f_in"] / 2)
    with pytest.raises(RecordError, match="time unit"):
        measure(time * LOCK["nanoseconds"]["time_scale"], inject, output, RECORD["f_in"])


def test_truncated_record():
    waves = synthesise(RECORD["f_in"] / 2, length=LOCK["truncated"]["length"])
    with pytest.raises(RecordError, match="record ends at"):
        measure(*waves, RECORD["f_in"])


def test_nan_in_waveform():
    time, inject, output = synthesise(RECORD["f_in"] / 2)
    output[len(output) // 2] = np.nan
    with pytest.raises(RecordError, match="output is not finite"):
        measure(time, inject, output, RECORD["f_in"])


def test_time_going_back():
    time, inject, output = synthesise(RECORD["f_in"] / 2)
    middle = len(time) // 2
    time[[middle, middle + 1]] = time[[middle + 1, middle]]
    with pytest.raises(RecordError, match="time goes back"):
        measure(time, inject, output, RECORD["f_in"])


def test_flat_output():
    time, inject, output = synthesise(RECORD["f_in"] / 2)
    with pytest.raises(RecordError, match="output is flat"):
        measure(time, inject, np.zeros_like(output), RECORD["f_in"])


# record reader

def test_read_good_record():
    case = RECORDS["good"]
    time, inject, output = read_record(CASES / case["file"])

    assert len(time) == case["rows"]
    assert np.all(np.diff(time) > 0)
    assert inject[0] == case["first_input"]
    assert output[-1] == case["last_output"]

    _, _, named = read_record(CASES / case["file"], output_name=case["named_output"])
    assert named[-1] == case["named_last"]


@pytest.mark.parametrize("case", RECORDS["broken"], ids=lambda case: case["file"])
def test_read_broken_record(case):
    path = CASES / case["file"]
    with pytest.raises(RecordError) as raised:
        read_record(path)

    message = str(raised.value)
    assert str(path) in message
    assert case["message"] in message
    if "line" in case:
        assert f"line {case['line']}:" in message


def test_unknown_column():
    with pytest.raises(RecordError, match=re.escape("no output column 'v(out)'")):
        read_record(CASES / RECORDS["good"]["file"], output_name="v(out)")


def test_record_round_trip(tmp_path):
    case = LOCK["phase"][0]
    time, inject, output = synthesise(RECORD["f_in"] / 2, case["phase_deg"])
    path = tmp_path / "locked.txt"
    write_record(path, ["time", "v(tail)", "v(inj)", "v(outp,outn)"], time, output, inject, output,
                 repeat=len(time) // 3)

    lock = measure(*read_record(path, "V(INJ)", "v(outp,outn)"), RECORD["f_in"])
    assert lock.locked
    assert lock.phase_deg == pytest.approx(case["phase_deg"], abs=case["tolerance_deg"])


# command line

def test_command_line_locked(tmp_path, capsys):
    path = tmp_path / "locked.txt"
    write_record(path, ["time", "v(inj)", "v(outp,outn)"], *synthesise(RECORD["f_in"] / 2))

    assert lissajous.main([str(path), "--fin", str(RECORD["f_in"])]) == 0
    assert "verdict    locked\n" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["record_nan.txt", "record_missing.txt"])
def test_command_line_broken(name, capsys):
    status = lissajous.main([str(CASES / name), "--fin", str(RECORD["f_in"])])
    captured = capsys.readouterr()

    assert status == 2
    assert name in captured.err
    assert captured.out == ""


def test_command_line_truncated(tmp_path, capsys):
    path = tmp_path / "short.txt"
    write_record(path, ["time", "v(inj)", "v(outp,outn)"],
                 *synthesise(RECORD["f_in"] / 2, length=LOCK["truncated"]["length"]))
    status = lissajous.main([str(path), "--fin", str(RECORD["f_in"])])
    captured = capsys.readouterr()

    assert status == 2
    assert "record ends at" in captured.err
    assert "verdict" not in captured.out


def test_command_line_plot(tmp_path, capsys):
    record = tmp_path / "locked.txt"
    picture = tmp_path / "lissajous.png"
    write_record(record, ["time", "v(inj)", "v(outp,outn)"], *synthesise(RECORD["f_in"] / 2))
    status = lissajous.main([str(record), "--fin", str(RECORD["f_in"]), "--plot", str(picture)])

    # without matplotlib the command must fail and name the missing package
    if importlib.util.find_spec("matplotlib"):
        assert status == 0
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    else:
        assert status == 1
        assert "matplotlib" in capsys.readouterr().err


# worst of several results

def test_worst_in_both_orders():
    case = LOCK["worst"]
    for drifts in (case["drifts"], case["drifts"][::-1]):
        assert lissajous.worst(drifts, "max") == case["worst_drift"]
    for ranges in (case["ranges_pct"], case["ranges_pct"][::-1]):
        assert lissajous.worst(ranges, "min") == case["worst_range_pct"]


def test_worst_lock_result():
    case = LOCK["worst"]
    base = measure(*synthesise(RECORD["f_in"] / 2), RECORD["f_in"])
    results = [dataclasses.replace(base, drift_deg_per_cycle=drift) for drift in case["drifts"]]
    for order in (results, results[::-1]):
        picked = lissajous.worst(order, "max", key="drift_deg_per_cycle")
        assert picked.drift_deg_per_cycle == case["worst_drift"]


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError, match="NaN"):
        lissajous.worst([0.1, math.nan, 0.05], "max")
    with pytest.raises(ValueError, match="no values"):
        lissajous.worst([], "min")
    with pytest.raises(ValueError, match="limit"):
        lissajous.worst([0.1, 0.05], "largest")


# helpers for the benches

def test_frequency_and_amplitudes():
    case = LOCK["frequency"]
    time, _, output = synthesise(case["f_out"])
    measured = lissajous.frequency(time, output, case["t_from"], case["t_to"])
    assert measured == pytest.approx(case["f_out"], rel=case["tolerance"])

    middles, swing = lissajous.amplitudes(time, output, case["t_from"], case["t_to"])
    assert len(middles) == len(swing) > 100
    assert np.all((middles > case["t_from"]) & (middles < case["t_to"]))
    assert swing == pytest.approx(2 * RECORD["output_amplitude"], rel=0.01)


def test_frequency_needs_three_crossings():
    case = LOCK["frequency"]
    time, _, output = synthesise(case["f_out"])
    with pytest.raises(RecordError, match="at least 3"):
        lissajous.frequency(time, output, case["t_from"], case["t_from"] + 1.5 / case["f_out"])


def test_settled():
    case = LOCK["startup"]
    time, _, output = synthesise(case["f_out"], length=case["length"])
    output *= 1 - np.exp(-time / case["time_constant"])

    for t_check in case["not_settled_at"]:
        assert lissajous.settled(time, output, t_check, case["fraction"]) is False
    for t_check in case["settled_at"]:
        assert lissajous.settled(time, output, t_check, case["fraction"]) is True
    with pytest.raises(RecordError, match="outside the record"):
        lissajous.settled(time, output, 2 * case["length"], case["fraction"])
