"""Trim code selection from measured phase steps."""

import numpy as np

from measure.common import MeasureError, finite_array, finite_number, wrap_deg

CODES = (0, 1, 2, 3)
DEFAULT_CODE = 2
TIE_DEG = 1e-9


def phase_step(lagging, leading):
    """Step in degrees from the lagging (A) to the leading (B) transmission of one bit."""
    lagging = finite_array(lagging, "lagging", dtype=complex)
    leading = finite_array(leading, "leading", dtype=complex)
    if lagging.shape != leading.shape:
        raise MeasureError(f"phase_step: shapes {lagging.shape} and {leading.shape} differ")
    if np.any(lagging == 0) or np.any(leading == 0):
        raise MeasureError("phase_step: a transmission is exactly zero")
    return wrap_deg(np.degrees(np.angle(leading * np.conj(lagging))))


def step_error(step_deg, ideal_deg):
    """Step minus ideal, wrapped into [-180, 180)."""
    step = finite_array(step_deg, "step")
    ideal = finite_number(ideal_deg, "ideal step")
    return wrap_deg(step - ideal)


def best_code(step_by_code, ideal_deg):
    """The code whose step is nearest the ideal; ties go to the default code, then the lower code."""
    if not isinstance(step_by_code, dict):
        raise MeasureError("best_code: expected a mapping code -> step")
    codes = set(step_by_code)
    if codes != set(CODES):
        missing = sorted(set(CODES) - codes)
        extra = sorted(codes - set(CODES), key=repr)
        raise MeasureError(f"best_code: codes missing {missing}, unexpected {extra}")
    ideal = finite_number(ideal_deg, "ideal step")
    errors = {}
    for code in CODES:
        step = finite_number(step_by_code[code], f"step of code {code}")
        errors[code] = abs(float(wrap_deg(step - ideal)))

    least = min(errors.values())
    tied = [code for code in CODES if errors[code] <= least + TIE_DEG]
    return DEFAULT_CODE if DEFAULT_CODE in tied else min(tied)


def unit_deg(step_by_code):
    """Mean step per code from code 0 to code 3, signed: negative when a higher code lowers the step."""
    steps = _steps(step_by_code)
    return float(wrap_deg(steps[-1] - steps[0])) / (len(CODES) - 1)


def step_departure(step_by_code):
    """Worst departure of one code step from the mean unit, in units."""
    steps = _steps(step_by_code)
    unit = float(wrap_deg(steps[-1] - steps[0])) / (len(CODES) - 1)
    if abs(unit) < TIE_DEG:
        raise MeasureError("step_departure: the codes do not move the step")
    moves = wrap_deg(np.diff(steps))
    return float(np.max(np.abs(moves / unit - 1.0)))


def _steps(step_by_code):
    if not isinstance(step_by_code, dict) or set(step_by_code) != set(CODES):
        raise MeasureError(f"expected a mapping of codes {CODES} to steps, got {step_by_code!r}")
    return np.array([finite_number(step_by_code[code], f"step of code {code}") for code in CODES])
