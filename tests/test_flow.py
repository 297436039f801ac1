from pathlib import Path

import pytest

from brudiv.flow import FlowError, design_size, drc_count, parse_make_vars, parse_slacks

CASES = Path(__file__).parent / "cases"


def sta_log(name):
    return (CASES / f"flow_sta_{name}.log").read_text()


def test_slacks_from_good_log():
    assert parse_slacks(sta_log("good")) == (3.469, 0.668)


@pytest.mark.parametrize("name, message", [
    ("cut", "one 'hold slack' line"),
    ("garbled", "unparsed setup slack"),
    ("unconstrained", "no path was timed"),
])
def test_slacks_refused(name, message):
    with pytest.raises(FlowError, match=message):
        parse_slacks(sta_log(name))


def test_slacks_from_empty_log():
    with pytest.raises(FlowError, match="found 0"):
        parse_slacks("")


@pytest.mark.parametrize("metrics, report, count", [
    ("flow_route_clean.json", "flow_drc_clean.rpt", 0),
    ("flow_route_two.json", "flow_drc_two.rpt", 2),
])
def test_drc_count(metrics, report, count):
    assert drc_count(CASES / metrics, CASES / report) == count


@pytest.mark.parametrize("metrics, report, message", [
    ("flow_route_two.json", "flow_drc_clean.rpt", "lists 0 violations"),
    ("flow_route_garbled.json", "flow_drc_clean.rpt", "can't read the routing metrics"),
    ("flow_route_nocount.json", "flow_drc_clean.rpt", "no detailedroute__route__drc_errors"),
    ("flow_route_missing.json", "flow_drc_clean.rpt", "can't read the routing metrics"),
    ("flow_route_clean.json", "flow_drc_missing.rpt", "can't read the routing violation report"),
])
def test_drc_count_refused(metrics, report, message):
    with pytest.raises(FlowError, match=message):
        drc_count(CASES / metrics, CASES / report)


def test_design_size():
    count, area, die = design_size(CASES / "flow_finish.json")
    assert count == 92
    assert area == pytest.approx(894.608)
    assert die == pytest.approx(3158.44)


@pytest.mark.parametrize("name", ["flow_route_clean.json", "flow_route_garbled.json", "flow_finish_missing.json"])
def test_design_size_refused(name):
    with pytest.raises(FlowError, match="can't read cell count and area"):
        design_size(CASES / name)


def test_make_vars():
    text = (CASES / "flow_make_vars.txt").read_text()
    found = parse_make_vars(text, ["CORNERS", "RESULTS_DIR"])
    assert found["CORNERS"] == "slow fast"
    assert found["RESULTS_DIR"].endswith("brudiv_ctrl/base")
    with pytest.raises(FlowError, match="SLOW_LIB_FILES, FAST_LIB_FILES"):
        parse_make_vars(text, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
