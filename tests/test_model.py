import math

import numpy as np
import pytest

from brudiv import benches, model, trimsweep
from brudiv.modelbench import _quadrature, nearest_code, sweep_sources

TANK = model.Tank(resonance=2.4e9, conductance=1e-3, q=10.0)


def injection(current, pull=0.0, swing=0.5):
    return model.Injection(swing=swing, current=current, pull=pull)


def test_adler_full_form():
    # I_osc = 0.5 mA, so eta = 0.5 and the range is 0.5 / (10 sqrt(0.75))
    assert model.injection_ratio(TANK, injection(0.25e-3)) == pytest.approx(0.5)
    assert model.lock_range(TANK, injection(0.25e-3)) == pytest.approx(0.5 / (10 * math.sqrt(0.75)))


def test_small_injection_is_i_omega_l_over_v():
    # for small eta the bound is I_inj R / (V Q), with R = 1 / G
    current = 5e-6
    assert model.lock_range(TANK, injection(current)) == pytest.approx(current * 1e3 / (0.5 * 10), rel=1e-4)


def test_range_falls_with_swing():
    wide = model.lock_range(TANK, injection(0.1e-3, swing=0.4))
    narrow = model.lock_range(TANK, injection(0.1e-3, swing=0.8))
    assert wide > 2 * narrow


def test_capacitive_pull_lowers_the_centre():
    low = model.lock(2.4e9, TANK, injection(0.1e-3, pull=0.02e-3))
    high = model.lock(2.4e9, TANK, injection(0.1e-3, pull=-0.02e-3))
    assert low.centre < 4.8e9 < high.centre
    assert model.centre_shift(TANK, injection(0.1e-3, pull=0.02e-3)) == pytest.approx(-0.04 / 20)


def test_lock_edges_and_percent():
    found = model.lock(2.4e9, TANK, injection(0.25e-3))
    expected = 0.5 / (10 * math.sqrt(0.75))
    assert found.low == pytest.approx(4.8e9 * (1 - expected / 2))
    assert found.high == pytest.approx(4.8e9 * (1 + expected / 2))
    assert found.percent == pytest.approx(100 * expected)


@pytest.mark.parametrize("edges, worse", [((4.70e9, 4.90e9), "high"), ((4.74e9, 4.95e9), "low")])
def test_window_margins_in_both_orders(edges, worse):
    low, high = model.Lock(*edges).margins_pct()
    assert low == pytest.approx(100 * (4.76e9 - edges[0]) / 4.76e9)
    assert high == pytest.approx(100 * (edges[1] - 4.84e9) / 4.84e9)
    assert (low > high) == (worse == "high")


def test_outside_the_window_is_negative():
    low, high = model.Lock(4.78e9, 4.83e9).margins_pct()
    assert low < 0 and high < 0


def test_injection_beyond_the_oscillator_fails():
    with pytest.raises(model.ModelError, match="eta"):
        model.lock_range(TANK, injection(0.6e-3))


@pytest.mark.parametrize("tank", [model.Tank(2.4e9, 1e-3, 0.0), model.Tank(2.4e9, -1e-3, 10.0),
                                  model.Tank(2.4e9, float("nan"), 10.0)])
def test_bad_tank_fails(tank):
    with pytest.raises(model.ModelError):
        model.lock_range(tank, injection(0.1e-3))


def test_procedure_finds_the_code_of_a_known_tank():
    # 1/f^2 = a + b code, with 2.40 GHz at code 13.3
    slope = 1.5e-21
    intercept = 2.4e9**-2 - 13.3 * slope
    frequency = lambda code: (intercept + slope * code) ** -0.5
    setting = model.procedure(frequency(8), frequency(24))
    assert setting.code == 13
    assert setting.within_range
    assert setting.frequency == pytest.approx(frequency(13))


def test_procedure_refuses_swapped_codes():
    with pytest.raises(ValueError):
        model.procedure(2.3e9, 2.5e9)


@pytest.mark.parametrize("theta", [0.0, 0.7, 2.5])
def test_quadrature_against_the_held_swing(theta):
    frequency = 2.4e9
    time = np.arange(0, 30e-9, 2e-12)
    omega = 2 * math.pi * frequency
    # 0.3 mA in phase with the swing sin(wt + theta), 0.1 mA leading it
    current = 0.3e-3 * np.sin(omega * time + theta) + 0.1e-3 * np.cos(omega * time + theta)
    in_phase, quadrature = _quadrature(time, current, frequency, theta)
    assert in_phase == pytest.approx(0.3e-3, rel=1e-3)
    assert quadrature == pytest.approx(0.1e-3, rel=1e-3)


def test_short_held_record_fails():
    time = np.arange(0, 3e-9, 2e-12)
    with pytest.raises(Exception, match="short"):
        _quadrature(time, np.zeros_like(time), 2.4e9, 0.0)


def test_phase_noise_falls_20_db_a_decade():
    near = model.phase_noise_dbc(10e-12, 0.88e-12, 0.52, 1e5)
    far = model.phase_noise_dbc(10e-12, 0.88e-12, 0.52, 1e6)
    assert near - far == pytest.approx(20.0)
    # 10 pA/sqrt(Hz) on 0.88 pF swinging 0.52 V: 1e-22 / (4 (0.4576e-12)^2 (2 pi 1e6)^2)
    assert far == pytest.approx(10 * math.log10(1e-22 / (4 * (0.88e-12 * 0.52) ** 2 * (2 * math.pi * 1e6) ** 2)))
    with pytest.raises(model.ModelError):
        model.phase_noise_dbc(10e-12, 0.88e-12, 0.0, 1e6)


def sweep(codes, frequencies_ghz):
    return trimsweep.Sweep([trimsweep.Slot(code, 0.0, 1.0, 1e9 * value, 0.5) for code, value in zip(codes, frequencies_ghz)])


def test_nearest_code_inside_the_sweep():
    nearest, outside = nearest_code(sweep([13, 14, 15, 16, 17], [2.43, 2.415, 2.401, 2.387, 2.373]))

    assert (nearest.code, outside) == (15, False)


@pytest.mark.parametrize("codes, frequencies", [
    ([13, 14, 15, 16, 17], [2.39, 2.376, 2.362, 2.348, 2.334]),
    ([13, 14, 15, 16, 17], [2.48, 2.466, 2.452, 2.438, 2.424])])
def test_target_beyond_the_sweep_is_told(codes, frequencies):
    nearest, outside = nearest_code(sweep(codes, frequencies))

    assert outside
    assert nearest.code in (codes[0], codes[-1])


def test_target_beyond_code_0_needs_no_wider_sweep():
    assert nearest_code(sweep([0, 1, 2], [2.39, 2.376, 2.362]))[1] is False


def test_sweep_pins_step_through_the_codes():
    lines, stop = sweep_sources([15, 16])
    bit4 = next(line for line in lines if line.startswith("vd4 "))
    bit0 = next(line for line in lines if line.startswith("vd0 "))

    # code 15 has bit 0 set and bit 4 clear, code 16 the other way round
    assert bit0.split("pwl(")[1].startswith("0 {vdd * 1}") and bit0.rstrip(")").endswith("{vdd * 0}")
    assert bit4.split("pwl(")[1].startswith("0 {vdd * 0}") and bit4.rstrip(")").endswith("{vdd * 1}")
    assert stop == pytest.approx(benches.T_EN + 90e-9 + 30e-9)
