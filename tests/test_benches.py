import math
import types
import re
from pathlib import Path

import numpy as np
import pytest

from brudiv import benches


def test_code_bits_msb_is_bit4():
    assert benches.code_bits(18) == {"bit0": 0, "bit1": 1, "bit2": 0, "bit3": 0, "bit4": 1}


@pytest.mark.parametrize("code", [-1, 32, 3.0, True])
def test_code_outside_bank_fails(code):
    with pytest.raises(benches.BenchError, match="outside 0..31"):
        benches.code_bits(code)


def test_procedure_codes_differ_in_d4_alone():
    first, second = (benches.code_bits(code) for code in benches.PROCEDURE_CODES)

    assert {key for key in first if first[key] != second[key]} == {"bit4"}


def test_only_switching_pins_take_a_kit_buffer():
    buffered = set()
    for name in ("pins.spice", "lock_code.spice"):
        text = (benches.BENCHES / name).read_text()
        buffered |= set(re.findall(r"(?m)^x\w+ \w+ (\w+) vddb 0 pin_driver", text))

    assert buffered == {"en"}


def test_pin_edges_sit_off_the_noise_grid():
    grid = 100e-12
    times = [benches.T_EN, benches.PROCEDURE_SWITCH, benches.FIRST_EDGE, benches.FRAME_START]

    for time in times:
        assert (time / grid) % 1 == pytest.approx(0.5)


def test_deck_overrides_follow_the_header():
    point = benches.Point("slow", "ss", 1.62, -40.0, Path("/h.spice"), Path("/n.spice"), Path("/tmp"))
    lines = benches.deck(point, "t", ["pins.spice"], {"fin": 4.8e9}, temp=27.0, vdd=1.8)

    header = lines.index('.include "/h.spice"')
    assert lines.index(".temp 27") > header
    assert lines.index(".param vdd=1.8") > header
    assert lines[-1] == ".param fin=4800000000"


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)

    with pytest.raises(benches.BenchError, match="signoff sim"):
        benches.point_from_environment()


def adler_points(half, theta, offsets):
    return [theta + math.degrees(math.asin(offset / half)) for offset in offsets]


@pytest.mark.parametrize("half, theta", [(60e6, 12.0), (40e6, -30.0), (90e6, 75.0)])
def test_adler_fit_recovers_half_range_and_path_phase(half, theta):
    offsets = [-10e6, 0.0, 10e6]

    found_half, found_theta, found_offset = benches.adler_fit(offsets, adler_points(half, theta, offsets))

    assert found_half == pytest.approx(half, rel=1e-6)
    assert found_theta == pytest.approx(theta, abs=1e-6)
    assert found_offset == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("offset", [-20e6, 15e6])
def test_adler_fit_finds_a_centre_away_from_the_free_running_frequency(offset):
    offsets = [-30e6, 0.0, 30e6]
    phases = adler_points(70e6, 20.0, [value - offset for value in offsets])

    half, theta, found = benches.adler_fit(offsets, phases)

    assert (half, theta, found) == pytest.approx((70e6, 20.0, offset), rel=1e-6)


def test_adler_fit_of_two_points_takes_the_free_running_centre():
    offsets = [-10e6, 10e6]

    assert benches.adler_fit(offsets, adler_points(50e6, 5.0, offsets))[2] == 0.0


def test_adler_fit_takes_phases_modulo_180():
    offsets = [-10e6, 0.0, 10e6]
    phases = adler_points(50e6, 88.0, offsets)
    wrapped = [phase - 180 if phase > 90 else phase for phase in phases]

    assert benches.adler_fit(offsets, wrapped)[0] == pytest.approx(50e6, rel=1e-6)


def test_adler_fit_needs_two_points():
    with pytest.raises(benches.BenchError, match="two or more"):
        benches.adler_fit([0.0], [10.0])


def test_lock_stop_covers_the_slower_of_input_and_free_running():
    by_input = benches.lock_stop(0.0, [4.7e9, 4.8e9], 2.5e9)
    by_core = benches.lock_stop(0.0, [4.8e9], 2.2e9)

    assert by_input == pytest.approx(benches.SETTLE + benches.RECORD_CYCLES / (0.97 * 2.35e9))
    assert by_core == pytest.approx(benches.SETTLE + benches.RECORD_CYCLES / (0.97 * 2.2e9))


class Probe:
    def __init__(self, f_in, locked):
        self.f_in, self.locked, self.lock, self.fault = f_in, locked, object(), ""


def edge_search(direction, edge_ghz, predicted_ghz, inner_ghz=4.8, centre=4.8):
    """Drive one Edge against a divider that locks out to edge_ghz; returns the edge."""
    edge = benches.Edge(direction, inner_ghz)
    while not edge.bracketed(centre) and edge.probes < benches.EDGE_RUNS:
        for probe in edge.probes_for(predicted_ghz, centre):
            edge.take(Probe(probe, (probe - edge_ghz) * direction <= 0))
    return edge


@pytest.mark.parametrize("direction, edge_ghz, predicted_ghz", [
    (+1, 4.95, 4.95), (+1, 4.95, 4.94), (+1, 4.95, 4.965), (-1, 4.62, 4.63), (-1, 4.62, 4.61)])
def test_edge_search_brackets_a_well_predicted_edge(direction, edge_ghz, predicted_ghz):
    edge = edge_search(direction, edge_ghz, predicted_ghz)

    assert edge.probes <= benches.EDGE_RUNS
    assert (edge_ghz - edge.inner) * direction >= 0
    assert (edge.outer - edge_ghz) * direction > 0
    assert abs(edge.outer - edge.inner) <= benches.EDGE_RESOLUTION * 4.8 * 1.0001


@pytest.mark.parametrize("direction, edge_ghz, predicted_ghz", [(+1, 4.99, 4.93), (-1, 4.55, 4.65)])
def test_edge_search_is_bounded_and_conservative_when_badly_predicted(direction, edge_ghz, predicted_ghz):
    edge = edge_search(direction, edge_ghz, predicted_ghz)

    assert edge.probes <= benches.EDGE_RUNS
    assert (edge_ghz - edge.inner) * direction >= 0
    if edge.outer is not None:
        assert (edge.outer - edge_ghz) * direction > 0


class Slipping:
    """An Adler divider locked within half_ghz of centre_ghz at the output, beating outside it."""

    def __init__(self, centre_ghz, half_ghz):
        self.centre, self.half = centre_ghz, half_ghz

    def run(self, f_in):
        offset = f_in / 2 - self.centre / 2
        probe = Probe(f_in, abs(offset) <= self.half)
        beat = math.sqrt(max(offset ** 2 - self.half ** 2, 0.0))
        probe.lock = types.SimpleNamespace(f_out_measured=f_in / 2 - math.copysign(beat, offset))
        return probe


def slip_search(direction, error_ghz):
    """Drive one Edge against a slipping divider, its edge predicted error_ghz beyond the true one."""
    divider = Slipping(4.78, 0.072)
    predicted = 4.78 + direction * (0.144 + error_ghz)
    edge = benches.Edge(direction, 4.78 + direction * 0.048)
    while not edge.bracketed(4.8) and edge.probes < benches.EDGE_RUNS:
        for probe in edge.probes_for(predicted, 4.8):
            edge.take(divider.run(probe))
    return edge


@pytest.mark.parametrize("direction", [+1, -1])
@pytest.mark.parametrize("error_ghz", [-0.06, -0.02, 0.0005, 0.01, 0.03, 0.07])
def test_edge_search_follows_the_beat_of_a_slipping_run(direction, error_ghz):
    edge = slip_search(direction, error_ghz)
    edge_ghz = 4.78 + direction * 2 * 0.072

    assert edge.bracketed(4.8)
    assert (edge_ghz - edge.inner) * direction >= 0
    assert (edge.outer - edge_ghz) * direction > 0


@pytest.mark.parametrize("direction", [+1, -1])
def test_edge_search_with_a_close_prediction_takes_three_runs(direction):
    assert slip_search(direction, 0.002).probes <= 3


def test_two_beats_give_the_edge_without_a_half_range():
    divider = Slipping(4.78, 0.072)

    for direction in (+1, -1):
        runs = [(f_in, divider.run(f_in).lock.f_out_measured) for f_in in (4.78 + direction * 0.2, 4.78 + direction * 0.16)]
        assert benches.beats_edge(*runs, direction) == pytest.approx(4.78 + direction * 0.144, abs=1e-9)


def test_probe_inside_the_locked_edge_is_not_taken():
    edge = benches.Edge(+1, 4.85)

    edge.take(Probe(4.82, False))

    assert edge.inner == 4.85 and edge.outer is None


def test_smaller_range_is_reported():
    wide, narrow = benches.Range(4.65, 4.90), benches.Range(4.70, 4.85)

    for ranges in ([wide, narrow], [narrow, wide]):
        assert benches.lissajous.worst(ranges, "min", key="percent") is narrow


# start-up at the trimmed code

def startup_record(growth, stop=200e-9, final=0.4, t_enable=2.05e-9):
    time = np.arange(0, stop + 1e-12, 5e-12)
    enable = np.where(time >= t_enable, 1.62, 0.0)
    envelope = final * np.clip(np.exp((time - t_enable - growth) / 5e-9), 0, 1)
    return time, enable, envelope * np.sin(2 * np.pi * 2.4e9 * time)


def test_startup_time_from_enable():
    found = benches.startup_figures(*startup_record(40e-9), 0.81)

    assert found.settled
    assert found.t90 == pytest.approx(40e-9 - 5e-9 * math.log(1 / 0.9), abs=0.1e-9)
    assert found.amplitude == pytest.approx(0.4, rel=1e-3)


def test_growing_startup_has_not_settled():
    found = benches.startup_figures(*startup_record(195e-9), 0.81)

    assert not found.settled
    assert found.drift_pct > 1


def test_dead_core_has_not_settled():
    time, enable, tank = startup_record(40e-9)
    found = benches.startup_figures(time, enable, 1e-6 * tank * np.exp(-time / 20e-9), 0.81)

    assert not found.settled
    assert found.amplitude < benches.STARTUP_FLOOR


def test_short_startup_record_fails():
    with pytest.raises(benches.BenchError, match="covers"):
        benches.startup_figures(*startup_record(40e-9, stop=150e-9), 0.81)


def test_startup_needs_enable():
    time, enable, tank = startup_record(40e-9)

    with pytest.raises(benches.BenchError, match="never rises"):
        benches.startup_figures(time, 0 * enable, tank, 0.81)


class _DeckWritten(Exception):
    pass


def _deck_lines(monkeypatch, tmp_path, run):
    written = []

    def capture(point, name, lines):
        written.extend(lines)
        raise _DeckWritten

    monkeypatch.setattr(benches, "simulate", capture)
    point = benches.Point("tt", "tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(_DeckWritten):
        run(point)
    return written


def test_lock_runs_bypass_still_devices(monkeypatch, tmp_path):
    lines = _deck_lines(monkeypatch, tmp_path, lambda point: benches.lock_runs(point, "lock", 15, [4.8e9], 2.4e9))

    assert "option bypass=1" in lines
    assert lines.index("option bypass=1") < next(index for index, line in enumerate(lines) if line.startswith("tran "))


@pytest.mark.parametrize("run", [
    lambda point: benches.free_run(point, 15),
    lambda point: benches.procedure_frequencies(point),
])
def test_frequency_runs_evaluate_every_device(monkeypatch, tmp_path, run):
    lines = _deck_lines(monkeypatch, tmp_path, run)

    assert any(line.startswith("tran ") for line in lines)
    assert not any("bypass" in line for line in lines)
