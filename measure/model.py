"""Figures of the model bench: its Icarus output read strictly, rms phase error, per-state phase and trim slope."""

import numpy as np

from measure import sparams, trim
from measure.common import MeasureError, by_state, finite_array, wrap_deg

TRIM_HZ = 10e9
BAND_HZ = (9e9, 11e9)
BITS = 3
WORDS = tuple(range(8))
IDEAL_DEG = (45.0, 90.0, 180.0)


def _fields(line, number, count):
    fields = line.split()
    if len(fields) != count:
        raise MeasureError(f"model output line {number}: expected {count} fields, got {len(fields)}: {line!r}")
    return fields


def _integer(text, number, low, high):
    try:
        value = int(text)
    except ValueError as error:
        raise MeasureError(f"model output line {number}: {text!r} is not an integer") from error
    if not low <= value <= high:
        raise MeasureError(f"model output line {number}: {value} is outside {low}..{high}")
    return value


def _real(text, number):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"model output line {number}: {text!r} is not a number") from error
    if not np.isfinite(value):
        raise MeasureError(f"model output line {number}: {text!r} is not finite")
    return value


def _put(table, key, value, number, what):
    if key in table:
        raise MeasureError(f"model output line {number}: {what} {key} is given twice")
    table[key] = value


def parse(text, given=None):
    """Read model_tb's output. Lines that start with another word (simulator notes) are passed over. given is the
    code set passed as +codes, whose eight words must then be present as set "given", at 10 GHz and over the tables'
    grid.

    Returns {"steps": {(bit, code): deg}, "codes": (c45, c90, c180),
    "cascade": {label: {"codes": (c45, c90, c180), "s21": {word: complex}, "s11": ..., "s22": ...}},
    "sweep": {label: {"codes": (c45, c90, c180), "frequency": array, "s21": {word: array}, "s11": ..., "s22": ...}}}."""
    if not isinstance(text, str):
        raise MeasureError("model output: expected text")
    steps, chosen, cascade, sweep = {}, {}, {}, {}
    done = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "trim_step":
            fields = _fields(line, number, 4)
            key = (_integer(fields[1], number, 0, BITS - 1), _integer(fields[2], number, 0, 3))
            _put(steps, key, _real(fields[3], number), number, "trim step")
        elif keyword == "trim_code":
            fields = _fields(line, number, 3)
            _put(chosen, _integer(fields[1], number, 0, BITS - 1), _integer(fields[2], number, 0, 3), number,
                 "trim code of bit")
        elif keyword == "cascade":
            fields = _fields(line, number, 12)
            label = fields[1]
            codes = tuple(_integer(field, number, 0, 3) for field in fields[2:5])
            word = _integer(fields[5], number, 0, 7)
            values = [_real(field, number) for field in fields[6:]]
            entry = cascade.setdefault(label, {"codes": codes, "s21": {}, "s11": {}, "s22": {}})
            if entry["codes"] != codes:
                raise MeasureError(f"model output line {number}: set {label} changes its codes")
            for name, (re, im) in zip(("s21", "s11", "s22"), zip(values[0::2], values[1::2])):
                _put(entry[name], word, complex(re, im), number, f"{label} word")
        elif keyword == "sweep":
            fields = _fields(line, number, 13)
            label = fields[1]
            codes = tuple(_integer(field, number, 0, 3) for field in fields[2:5])
            word = _integer(fields[5], number, 0, 7)
            hertz = _real(fields[6], number)
            values = [_real(field, number) for field in fields[7:]]
            entry = sweep.setdefault(label, {"codes": codes, "points": {}})
            if entry["codes"] != codes:
                raise MeasureError(f"model output line {number}: sweep {label} changes its codes")
            _put(entry["points"], (word, hertz), [complex(re, im) for re, im in zip(values[0::2], values[1::2])],
                 number, f"sweep {label} word and frequency")
        elif keyword == "model_tb":
            if len(words) != 2 or words[1] != "done":
                raise MeasureError(f"model output line {number}: unreadable {line!r}")
            done = True

    if not done:
        raise MeasureError("model output: no 'model_tb done' line, so the bench stopped early")
    wanted = {(bit, code) for bit in range(BITS) for code in trim.CODES}
    if set(steps) != wanted:
        raise MeasureError(f"model output: trim_step lines missing for {sorted(wanted - set(steps))}")
    if set(chosen) != set(range(BITS)):
        raise MeasureError(f"model output: trim_code lines for bits {sorted(chosen)}, expected 0 to {BITS - 1}")
    for label, entry in cascade.items():
        if set(entry["s21"]) != set(WORDS):
            raise MeasureError(f"model output: set {label} holds words {sorted(entry['s21'])}, expected 0 to 7")
    for label in ("default", "trim") + (("given",) if given is not None else ()):
        if label not in cascade:
            raise MeasureError(f"model output: no cascade lines of set {label}")
    if given is not None and cascade["given"]["codes"] != tuple(given):
        raise MeasureError(f"model output: set given is at codes {cascade['given']['codes']}, not {tuple(given)}")
    if given is not None and "given" not in sweep:
        raise MeasureError("model output: no sweep lines of set given")
    if given is not None and sweep["given"]["codes"] != tuple(given):
        raise MeasureError(f"model output: sweep given is at codes {sweep['given']['codes']}, not {tuple(given)}")
    sweep = {label: _sweep_arrays(label, entry) for label, entry in sweep.items()}
    codes = tuple(chosen[bit] for bit in range(BITS))
    if cascade["trim"]["codes"] != codes:
        raise MeasureError(f"model output: set trim is at codes {cascade['trim']['codes']}, "
                           f"the procedure chose {codes}")
    return {"steps": steps, "codes": codes, "cascade": cascade, "sweep": sweep}


def _sweep_arrays(label, entry):
    """Each word's values on one ascending grid, which every word must share."""
    grids = {word: sorted(hertz for key_word, hertz in entry["points"] if key_word == word) for word in WORDS}
    frequency = grids[0]
    if not frequency:
        raise MeasureError(f"model output: sweep {label} has no point of word 0")
    for word, grid in grids.items():
        if grid != frequency:
            raise MeasureError(f"model output: sweep {label} word {word} is on {len(grid)} frequencies, not on "
                               f"the {len(frequency)} of word 0")
    found = {"codes": entry["codes"], "frequency": np.array(frequency)}
    for index, name in enumerate(("s21", "s11", "s22")):
        found[name] = {word: np.array([entry["points"][(word, hertz)][index] for hertz in frequency])
                       for word in WORDS}
    return found


def rms_deg(s21_by_word):
    """rms phase error of states 1 to 7 against k x 45 deg, one frequency."""
    values = by_state(s21_by_word, "s21", WORDS)
    return sparams.phase_rms({word: np.array([value]) for word, value in zip(WORDS, values)},
                             np.array([TRIM_HZ]), TRIM_HZ, TRIM_HZ).value


def band_rms_deg(sweep, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Worst over low to high of the rms phase error of states 1 to 7, from one set of parse()'s sweep. The grid
    must reach both edges, so that no part of the band goes unseen."""
    frequency = finite_array(sweep["frequency"], "sweep frequency", ndim=1)
    slack = 1e-9 * high
    if frequency.size == 0 or frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(f"sweep: the grid of {frequency.size} points does not cover {low:g} to {high:g} Hz")
    return sparams.phase_rms(sweep["s21"], frequency, low, high).value


def state_phases(s21_by_word):
    """Phase of each word relative to word 0, degrees."""
    values = finite_array(by_state(s21_by_word, "s21", WORDS), "s21", ndim=1, dtype=complex)
    if np.any(values == 0):
        raise MeasureError("s21: a word passes nothing")
    return wrap_deg(np.degrees(np.angle(values * np.conj(values[0]))))


def state_difference_deg(model_by_word, transistor_by_word):
    """Largest |model - transistor| over the words, of each word's phase relative to word 0."""
    difference = wrap_deg(state_phases(model_by_word) - state_phases(transistor_by_word))
    return float(np.max(np.abs(difference)))


def slope_deg(step_by_code, ideal_deg):
    """Least-squares slope of the step against code, deg per code. The step is taken as its error from the ideal,
    so a 180 degree step that wraps between codes does not break the fit."""
    if not isinstance(step_by_code, dict) or set(step_by_code) != set(trim.CODES):
        raise MeasureError(f"slope: expected a mapping of codes {trim.CODES} to steps, got {step_by_code!r}")
    codes = np.array(trim.CODES, dtype=float)
    errors = trim.step_error([step_by_code[code] for code in trim.CODES], ideal_deg)
    return float(np.polyfit(codes, errors, 1)[0])


def slopes_deg(steps):
    """Each bit's slope from {(bit, code): step}."""
    return [slope_deg({code: steps[(bit, code)] for code in trim.CODES}, IDEAL_DEG[bit]) for bit in range(BITS)]


def agreement_deg(model_rms, transistor_rms):
    return abs(float(model_rms) - float(transistor_rms))
