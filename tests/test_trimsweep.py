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


def test_figures_printed(tmp_path, monkeypatch, capsys):
    case = CASES["sweep"][0]
    write_record(tmp_path / trimsweep.RECORD, *synthesise(case))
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
    assert float(figures["f_code0_ghz"]) == pytest.approx(RECORD["f_code0"] / 1e9, rel=1e-5)
    assert float(figures["f_code31_ghz"]) == pytest.approx(frequencies(case)[-1] / 1e9, rel=1e-5)


# sweeps and records that must fail

@pytest.mark.parametrize("case", CASES["failure"], ids=lambda case: case["name"])
def test_failure_raises(case):
    with pytest.raises(RecordError, match=case["message"]):
        trimsweep.measure(*synthesise(case))


@pytest.mark.parametrize("case", CASES["failure"], ids=lambda case: case["name"])
def test_failure_exits_non_zero(case, tmp_path, capsys):
    path = write_record(tmp_path / trimsweep.RECORD, *synthesise(case))

    assert trimsweep.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert case["message"] in captured.err
    assert " = " not in captured.out


def test_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert trimsweep.main([]) == 2
    captured = capsys.readouterr()
    assert "no such record" in captured.err
    assert captured.out == ""


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert trimsweep.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:], "is not a number"),
    (lambda lines: lines[:500] + [lines[500].rsplit(None, 1)[0]] + lines[501:], "the header names 3 columns"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: [lines[0].replace("code", "bits")] + lines[1:], "no output column 'code'"),
    (lambda lines: lines[:300] + ["nan nan nan"] + lines[301:], "not a finite number"),
], ids=["token", "short_line", "no_header", "no_code", "nan"])
def test_garbled_record(garble, message, tmp_path, capsys):
    path = write_record(tmp_path / trimsweep.RECORD, *synthesise(CASES["sweep"][0]))
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")

    with pytest.raises(RecordError, match=message):
        read_record(path, trimsweep.TANK, trimsweep.CODE)
    assert trimsweep.main([str(path)]) == 2
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


# records of the lowest codes only

def lowest_codes(case, last):
    time, tank, code = synthesise(case)
    keep = time < RECORD["first_hold"] + last * RECORD["slot"]
    return time[keep], tank[keep], code[keep]


def test_short_record_gives_its_steps(tmp_path, capsys):
    case = CASES["sweep"][0]
    path = write_record(tmp_path / trimsweep.RECORD, *lowest_codes(case, 2))

    assert trimsweep.main([str(path), "--last", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(figures) == {"step_0_to_1_pct", "step_1_to_2_pct"}
    assert float(figures["step_0_to_1_pct"]) == pytest.approx(case["step_first_pct"], abs=2e-3)


def test_short_record_needs_its_last_code(tmp_path, capsys):
    path = write_record(tmp_path / trimsweep.RECORD, *lowest_codes(CASES["sweep"][0], 1))

    assert trimsweep.main([str(path), "--last", "2"]) == 2
    assert "not 0 to 2" in capsys.readouterr().err


def test_full_record_is_not_a_short_one():
    with pytest.raises(RecordError, match="not 0 to 2"):
        trimsweep.measure(*synthesise(CASES["sweep"][0]), range(3))
