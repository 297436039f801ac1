import math

import pytest

from brudiv import benches


def test_code_levels_msb_is_d4():
    levels = benches.code_levels(18, 1.8)

    assert levels == {"d0": 0.0, "d1": 1.8, "d2": 0.0, "d3": 0.0, "d4": 1.8}


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_bank_fails(code):
    with pytest.raises(benches.BenchError, match="outside 0..31"):
        benches.code_levels(code, 1.8)


def test_pwl_edges_sit_off_the_noise_grid():
    source = benches.pwl([(2e-9, 1.8)])
    times = [float(word) for word in source[4:-1].split()[0::2]]

    assert times == pytest.approx([0.0, 2.05e-9, 2.15e-9])


def test_static_pins_share_one_buffer_per_level():
    pins = {"en": benches.pwl([(2e-9, 1.8)]), "d0": benches.pwl([], 1.8), "d1": benches.pwl([], 1.8), "d2": benches.pwl([])}
    lines = benches.circuit(0.2, pins)
    drivers = [line for line in lines if line.endswith("pin_driver")]

    assert len(drivers) == 3
    assert sum(line.startswith("rpin_") for line in lines) == 3


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)

    with pytest.raises(benches.BenchError, match="signoff sim"):
        benches.point_from_environment()


def test_adler_half_range_from_phase_turn():
    # 15 degrees of lock phase is 30 degrees of Adler phase, and sin(30 deg) = 0.5
    assert benches._adler_half_range(0.01, 15.0) == pytest.approx(0.02)
    assert benches._adler_half_range(0.01, -15.0) == pytest.approx(0.02)


def test_lock_stop_covers_the_slower_of_input_and_free_running():
    by_input = benches.lock_stop(0.0, [4.7e9, 4.8e9], 2.5e9)
    by_core = benches.lock_stop(0.0, [4.8e9], 2.2e9)

    assert by_input == pytest.approx(benches.SETTLE + benches.RECORD_CYCLES / (0.97 * 2.35e9))
    assert by_core == pytest.approx(benches.SETTLE + benches.RECORD_CYCLES / (0.97 * 2.2e9))


def edge_search(edge_ghz, predicted, centre=4.8):
    """Drive one Edge against a divider that locks up to edge_ghz; returns the edge and the probe count."""
    edge = benches.Edge(+1, centre, 0.0)
    while not edge.settled(centre):
        probe = edge.next_probe(centre, 0.0, predicted)
        edge.probes += 1
        if probe <= edge_ghz:
            offset = (probe - centre) / (edge_ghz - centre)
            edge.inner, edge.phase = probe, math.degrees(math.asin(min(offset, 1.0))) / 2
        else:
            edge.outer = probe
    return edge


@pytest.mark.parametrize("edge_ghz", [4.87, 4.90, 4.95])
def test_edge_search_is_bounded_and_conservative(edge_ghz):
    edge = edge_search(edge_ghz, predicted=0.07)

    assert edge.probes <= benches.EDGE_RUNS
    assert edge.inner <= edge_ghz
    if edge.outer is not None:
        assert edge.outer > edge_ghz


def test_edge_search_brackets_a_near_edge_to_the_resolution():
    edge = edge_search(4.88, predicted=0.08)

    assert edge.outer is not None
    assert edge.outer - edge.inner <= benches.EDGE_RESOLUTION * 4.8 * 1.0001


def test_smaller_range_is_reported():
    wide, narrow = benches.Range(4.65, 4.90), benches.Range(4.70, 4.85)

    for ranges in ([wide, narrow], [narrow, wide]):
        assert benches.lissajous.worst(ranges, "min", key="percent") is narrow
