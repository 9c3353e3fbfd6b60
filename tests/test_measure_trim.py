import numpy as np
import pytest

from measure import MeasureError
from measure.trim import best_code, phase_step, step_error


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
