import numbers

import numpy as np


class MeasureError(ValueError):
    """Input that cannot give a trustworthy figure."""


def wrap_deg(angle):
    """Wrap degrees into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def finite_array(values, name, ndim=None, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric array of one shape ({error})") from error
    if ndim is not None and array.ndim != ndim:
        raise MeasureError(f"{name}: expected {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a non-finite value")
    return array


def finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: expected a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name}: not finite ({value})")
    return value


def whole_number(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name}: expected an integer, got {value!r}")
    if value < least:
        raise MeasureError(f"{name}: must be at least {least}, got {value}")
    return int(value)


def increasing(values, name, strict=True):
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if np.any(bad):
        index = int(np.argmax(bad)) + 1
        raise MeasureError(f"{name}: not increasing at index {index}")


def by_state(values, name, states):
    """Return the entries of a state mapping (or sequence) in state order."""
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"{name}: expected one entry a state, got a string")
    if isinstance(values, dict):
        keys = set(values)
        wanted = set(states)
        if keys != wanted:
            missing = sorted(wanted - keys)
            extra = sorted(keys - wanted, key=repr)
            raise MeasureError(f"{name}: states missing {missing}, unexpected {extra}")
        return [values[state] for state in states]
    values = list(values)
    if len(values) != len(states):
        raise MeasureError(f"{name}: expected {len(states)} states, got {len(values)}")
    return values
