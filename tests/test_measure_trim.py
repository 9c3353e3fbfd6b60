import numpy as np
import pytest

from measure import MeasureError
from measure.trim import best_code, phase_step, step_departure, step_error, unit_deg


def test_nearest_code_wins():
    assert best_code({0: 40.0, 1: 43.0, 2: 46.5, 3: 49.0}, 45.0) == 2
    assert best_code({0: 40.0, 1: 44.0, 2: 46.5, 3: 49.0}, 45.0) == 1


@pytest.mark.parametrize("steps, code", [
    ({0: 45.4, 1: 47.0, 2: 48.0, 3: 50.0}, 0),
    ({0: 50.0, 1: 48.0, 2: 47.0, 3: 45.4}, 3),
])
def test_best_code_both_orders(steps, code):
    assert best_code(steps, 45.0) == code


def test_sign_of_error_matters_not():
    assert best_code({0: 42.0, 1: 47.0, 2: 49.0, 3: 51.0}, 45.0) == 1
    assert best_code({0: 39.0, 1: 41.0, 2: 43.0, 3: 48.5}, 45.0) == 2


def test_tie_goes_to_default_then_lower():
    assert best_code({0: 44.0, 1: 46.0, 2: 44.0, 3: 40.0}, 45.0) == 2
    assert best_code({0: 40.0, 1: 46.0, 2: 50.0, 3: 44.0}, 45.0) == 1
    assert best_code({0: 40.0, 1: 30.0, 2: 52.0, 3: 40.0}, 45.0) == 0


def test_wrap_around_180():
    assert best_code({0: 178.0, 1: -179.0, 2: 176.0, 3: 175.0}, 180.0) == 1
    assert step_error(-179.0, 180.0) == pytest.approx(1.0)
    assert step_error(178.0, 180.0) == pytest.approx(-2.0)


def test_phase_step_sign():
    lag = np.exp(-1j * np.radians(20.0))
    lead = np.exp(1j * np.radians(25.0))
    assert phase_step(lag, lead) == pytest.approx(45.0)
    assert phase_step(lead, lag) == pytest.approx(-45.0)


@pytest.mark.parametrize("steps", [
    {0: 44.0, 1: 45.0, 3: 46.0},
    {0: 44.0, 1: 45.0, 2: 46.0, 3: 47.0, 4: 45.0},
    {0: 44.0, 1: float("nan"), 2: 46.0, 3: 47.0},
    {0: 44.0, 1: float("inf"), 2: 46.0, 3: 47.0},
    {0: 44.0, 1: "45", 2: 46.0, 3: 47.0},
    [44.0, 45.0, 46.0, 47.0],
])
def test_bad_steps_raise(steps):
    with pytest.raises(MeasureError):
        best_code(steps, 45.0)


def test_bad_ideal_raises():
    with pytest.raises(MeasureError):
        best_code({0: 44.0, 1: 45.0, 2: 46.0, 3: 47.0}, float("nan"))


def test_binary_bank_departs_nothing():
    steps = {0: 45.6, 1: 45.1, 2: 44.6, 3: 44.1}
    assert unit_deg(steps) == pytest.approx(-0.5)
    assert step_departure(steps) == pytest.approx(0.0, abs=1e-9)


def test_departure_of_a_flat_code():
    # codes 1 and 2 nearly equal: the middle move is 0.1 of a 0.4 deg unit
    steps = {0: 45.32, 1: 44.82, 2: 44.78, 3: 44.12}
    assert unit_deg(steps) == pytest.approx(-0.4)
    assert step_departure(steps) == pytest.approx(0.9)


def test_departure_of_a_double_step_both_orders():
    rising = {0: 44.0, 1: 44.5, 2: 45.5, 3: 46.0}
    falling = {0: 46.0, 1: 45.5, 2: 44.5, 3: 44.0}
    assert step_departure(rising) == pytest.approx(0.5)
    assert step_departure(falling) == pytest.approx(0.5)
    assert unit_deg(rising) == pytest.approx(2.0 / 3.0)
    assert unit_deg(falling) == pytest.approx(-2.0 / 3.0)


def test_departure_of_a_reversed_step():
    # one code moves the wrong way: departure is 2 units
    steps = {0: 45.0, 1: 44.0, 2: 45.0, 3: 42.0}
    assert step_departure(steps) == pytest.approx(2.0)


def test_departure_across_the_wrap():
    steps = {0: -179.4, 1: -179.7, 2: 180.0, 3: 179.7}
    assert unit_deg(steps) == pytest.approx(-0.3)
    assert step_departure(steps) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("steps", [
    {0: 45.0, 1: 45.0, 2: 45.0, 3: 45.0},
    {0: 45.0, 1: 44.5, 2: 44.0},
    {0: 45.0, 1: float("nan"), 2: 44.0, 3: 43.5},
    [45.0, 44.5, 44.0, 43.5],
])
def test_bad_banks_raise(steps):
    with pytest.raises(MeasureError):
        step_departure(steps)
