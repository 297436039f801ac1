import tomllib
from pathlib import Path

import numpy as np
import pytest

from brudiv import trimsweep
from brudiv.lissajous import RecordError, read_record

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trimsweep_cases.toml").read_text())
RECORD = CASES["record"]


def frequencies(case):
    steps = np.linspace(case["step_first_pct"], case["step_last_pct"], 31)
    for step in case.get("steps", []):
        steps[step["code"]] = step["pct"]
    return RECORD["f_code0"] * np.cumprod(np.concatenate(([1.0], 1 - steps / 100)))


def synthesise(case):
    """Time, tank and code columns of a sweep that holds each code for one slot."""
    slot = case.get("slot", RECORD["slot"])
    codes = [code for code in range(32) if code != case.get("skip")]
    starts = RECORD["first_hold"] + slot * np.arange(len(codes) - 1)
    length = starts[-1] + slot
    step = RECORD["time_step"]
    time = np.arange(int(round(length / step)) + 1) * step

    # code column with a ramp at every change
    code = np.full(time.size, float(codes[0]))
    for before, after, start in zip(codes[:-1], codes[1:], starts):
        ramp = np.clip((time - start) / RECORD["edge"], 0, 1)
        code = np.where(time >= start, before + (after - before) * ramp, code)
    if glitch := case.get("glitch"):
        start = starts[codes.index(glitch["code"]) - 1]
        inside = (time >= start) & (time < start + glitch["length"])
        code[inside] = glitch["through"]

    # tank with continuous phase
    slot_of = np.searchsorted(starts, time, "right")
    frequency = frequencies(case)[np.asarray(codes)][slot_of]
    if rise := case.get("rise"):
        frequency = frequency * (1 + rise["pct"] / 100 * (1 - np.exp(-time / rise["time_constant"])))
    if chirp := case.get("chirp"):
        index = codes.index(chirp["code"])
        inside = slot_of == index
        settling = np.exp(-(time[inside] - starts[index - 1]) / chirp["time_constant"])
        frequency[inside] *= 1 + chirp["pct"] / 100 * settling
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    envelope = np.full(time.size, case.get("swing", RECORD["swing"]) / 2)
    if grow := case.get("grow"):
        index = codes.index(grow["code"])
        inside = slot_of == index
        envelope[inside] *= 1 - 0.5 * np.exp(-(time[inside] - starts[index - 1]) / grow["time_constant"])
    if decay := case.get("decay"):
        index = codes.index(decay["code"])
        inside = slot_of == index
        envelope[inside] *= np.exp(-(time[inside] - starts[index - 1]) / decay["time_constant"])
    return time, envelope * np.sin(phase), code


def write_record(path, time, tank, code):
    header = " " + "".join(f"{name:<16}" for name in ("time", "tank", "code"))
    np.savetxt(path, np.column_stack((time, tank, code)), fmt=" %.8e", header=header, comments="")
    return path


# figures of good sweeps

@pytest.mark.parametrize("case", CASES["sweep"], ids=lambda case: case["name"])
def test_sweep_figures(case):
    sweep = trimsweep.measure(*synthesise(case))
    expected = frequencies(case)

    assert [slot.code for slot in sweep.slots] == list(range(32))
    assert sweep.frequencies == pytest.approx(expected, rel=1e-5)
    assert int(sweep.monotonic) == case["monotonic"]
    assert sweep.step_max_pct == pytest.approx(case["step_max_pct"], abs=2e-3)
    if "range_each_way_pct" in case:
        assert sweep.range_each_way_pct == pytest.approx(case["range_each_way_pct"], abs=1e-3)


# a tank of C0 + k dC over the codes, so f(k) goes as (1 + k r)^-1/2 with r = dC / C0
@pytest.mark.parametrize("ratio", [0.0122, 0.0140])
def test_trim_ratio(ratio):
    codes = np.arange(32)
    tank = 1 / np.sqrt(1 + ratio * codes)
    steps = 100 * (1 - tank[1:] / tank[:-1])
    case = {"step_first_pct": steps[0], "step_last_pct": steps[-1],
            "steps": [{"code": code, "pct": pct} for code, pct in enumerate(steps)]}
    sweep = trimsweep.measure(*synthesise(case))

    assert sweep.ratio == pytest.approx(ratio, rel=1e-3)
    assert sweep.step_max_pct == pytest.approx(steps[0], abs=2e-3)
    assert sweep.step_min_pct == pytest.approx(steps[-1], abs=2e-3)


def test_schedule_reads_a_common_rise_into_each_step():
    case = {"step_first_pct": 0.7, "step_last_pct": 0.7, "rise": HELD["rise"]}
    sweep = trimsweep.measure(*synthesise(case))

    assert sweep.steps_pct[0] < 0.7 - 0.003


def test_full_record_is_not_a_short_one():
    with pytest.raises(RecordError, match="not 0 to 2"):
        trimsweep.measure(*synthesise(CASES["sweep"][0]), range(3))


# codes held from the start, one record a code, as the trim bench writes them

HELD = CASES["held"]


def held_records(case, codes=range(32)):
    """(code, time, tank, pins, enabled) of every code, each in a run of its own from the start."""
    step = HELD["time_step"]
    records = []
    for code in codes:
        stop = HELD["t_en"] + HELD["t_read"] + case.get("late", {}).get(str(code), 0.0)
        time = np.arange(int(round(stop / step)) + 1) * step
        since = np.clip(time - HELD["t_en"], 0, None)
        rise = case.get("rise", HELD["rise"])
        frequency = frequencies(case)[code] * (1 + rise["pct"] / 100 * (1 - np.exp(-since / rise["time_constant"])))
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
        tank = case.get("swing", RECORD["swing"]) / 2 * np.sin(phase)
        pins = np.full(time.size, float(case.get("pins", {}).get(str(code), code)))
        enabled = (time >= HELD["t_en"]).astype(float)
        if case.get("never_enabled") == code:
            enabled[:] = 0.0
        records.append((code, time, tank, pins, enabled))
    return records


def write_held(folder, records):
    for code, time, tank, pins, enabled in records:
        header = " " + "".join(f"{name:<16}" for name in ("time", "tank", "pins", "enabled"))
        np.savetxt(folder / trimsweep.RECORD.format(code=code), np.column_stack((time, tank, pins, enabled)),
                   fmt=" %.10e", header=header, comments="")
    return folder


# a pin glitch belongs to a schedule, so that case is not held
@pytest.mark.parametrize("case", [case for case in CASES["sweep"] if "glitch" not in case], ids=lambda case: case["name"])
def test_held_figures(case):
    sweep = trimsweep.measure_held(held_records(case))

    middle = HELD["t_read"] - trimsweep.WINDOW / 2
    rise = 1 + HELD["rise"]["pct"] / 100 * (1 - np.exp(-middle / HELD["rise"]["time_constant"]))
    assert sweep.frequencies == pytest.approx(frequencies(case) * rise, rel=5e-6)
    assert int(sweep.monotonic) == case["monotonic"]
    assert sweep.step_max_pct == pytest.approx(case["step_max_pct"], abs=2e-3)


def test_held_reads_a_common_rise_out_of_each_step():
    case = {"step_first_pct": 0.7, "step_last_pct": 0.7}
    sweep = trimsweep.measure_held(held_records(case))

    assert sweep.steps_pct == pytest.approx(np.full(31, 0.7), abs=5e-4)


@pytest.mark.parametrize("case", CASES["held_failure"], ids=lambda case: case["name"])
def test_held_failure_raises(case):
    with pytest.raises(RecordError, match=case["message"]):
        trimsweep.measure_held(held_records(case))


def test_figures_printed(tmp_path, monkeypatch, capsys):
    case = CASES["sweep"][0]
    write_held(tmp_path, held_records(case))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert trimsweep.main([]) == 0
    figures = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    assert set(figures) == {"monotonic", "step_max_pct", "step_min_pct", "trim_ratio", "range_each_way_pct",
                            "f_code0_ghz", "f_code31_ghz"}
    assert figures["monotonic"] == "1"
    assert float(figures["step_max_pct"]) == pytest.approx(case["step_max_pct"], abs=2e-3)
    assert float(figures["range_each_way_pct"]) == pytest.approx(case["range_each_way_pct"], abs=1e-3)


@pytest.mark.parametrize("case", CASES["held_failure"], ids=lambda case: case["name"])
def test_held_failure_exits_non_zero(case, tmp_path, capsys):
    write_held(tmp_path, held_records(case))

    assert trimsweep.main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert case["message"] in captured.err
    assert " = " not in captured.out


def test_missing_record(tmp_path, capsys):
    records = held_records(CASES["sweep"][0])
    write_held(tmp_path, records[:7] + records[8:])

    assert trimsweep.main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert "trim_tank_7.txt: no such record" in captured.err
    assert captured.out == ""


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert trimsweep.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:], "is not a number"),
    (lambda lines: lines[:500] + [lines[500].rsplit(None, 1)[0]] + lines[501:], "the header names 4 columns"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: [lines[0].replace("pins", "bits")] + lines[1:], "no output column 'pins'"),
    (lambda lines: [lines[0].replace("enabled", "en")] + lines[1:], "no output column 'enabled'"),
    (lambda lines: lines[:300] + ["nan nan nan nan"] + lines[301:], "not a finite number"),
], ids=["token", "short_line", "no_header", "no_pins", "no_enabled", "nan"])
def test_garbled_record(garble, message, tmp_path, capsys):
    write_held(tmp_path, held_records(CASES["sweep"][0]))
    path = tmp_path / trimsweep.RECORD.format(code=12)
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")

    assert trimsweep.main([str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


# records of the lowest codes only

def test_short_sweep_gives_its_steps(tmp_path, capsys):
    case = CASES["sweep"][0]
    write_held(tmp_path, held_records(case, range(3)))

    assert trimsweep.main([str(tmp_path), "--last", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(figures) == {"step_0_to_1_pct", "step_1_to_2_pct"}
    assert float(figures["step_0_to_1_pct"]) == pytest.approx(case["step_first_pct"], abs=2e-3)


def test_short_sweep_needs_its_last_code(tmp_path, capsys):
    write_held(tmp_path, held_records(CASES["sweep"][0], range(2)))

    assert trimsweep.main([str(tmp_path), "--last", "2"]) == 2
    assert "trim_tank_2.txt: no such record" in capsys.readouterr().err
