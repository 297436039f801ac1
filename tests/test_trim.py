import math
import re
import tomllib
from pathlib import Path

import pytest

from brudiv import trim

CASES = tomllib.loads((Path(__file__).parent / "cases" / "trim_cases.toml").read_text())


def known_frequency(case, code):
    return 1 / math.sqrt(case["a"] + case["b"] * code)


@pytest.mark.parametrize("case", CASES["line"], ids=lambda case: case["name"])
def test_fit_recovers_line(case):
    low, high = trim.CODES
    line = trim.fit(known_frequency(case, low), known_frequency(case, high))

    assert line.intercept == pytest.approx(case["a"], rel=1e-9)
    assert line.slope == pytest.approx(case["b"], rel=1e-9)
    for code in range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1):
        assert line.frequency(code) == pytest.approx(known_frequency(case, code), rel=1e-9)


@pytest.mark.parametrize("case", CASES["line"], ids=lambda case: case["name"])
def test_choose_code(case):
    low, high = trim.CODES
    line = trim.fit(known_frequency(case, low), known_frequency(case, high))
    code, predicted, within = trim.choose(line, case["target"])

    assert code == case["code"]
    assert within is case["within_range"]
    assert predicted == pytest.approx(known_frequency(case, code), rel=1e-9)

    # no other code comes nearer the target
    error = abs(predicted - case["target"])
    for other in range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1):
        assert abs(known_frequency(case, other) - case["target"]) >= error * (1 - 1e-9)


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda case: case["name"])
def test_implausible_input_raises(case):
    with pytest.raises(ValueError, match=re.escape(case["message"])):
        trim.fit(*case["frequencies"])


def test_codes_must_rise_within_range():
    with pytest.raises(ValueError, match="codes"):
        trim.fit(2.48e9, 2.29e9, codes=(24, 8))
    with pytest.raises(ValueError, match="codes"):
        trim.fit(2.48e9, 2.29e9, codes=(8, 32))


def test_command_line(capsys):
    case = CASES["line"][0]
    low, high = trim.CODES
    status = trim.main([str(known_frequency(case, low)), str(known_frequency(case, high))])
    output = capsys.readouterr().out

    assert status == 0
    assert f"code       {case['code']}\n" in output
    assert "inside the trim range" in output


def test_command_line_refuses_harmonic(capsys):
    status = trim.main(["4.963e9", "2.287e9"])
    captured = capsys.readouterr()

    assert status == 2
    assert "f(8)" in captured.err
    assert captured.out == ""
