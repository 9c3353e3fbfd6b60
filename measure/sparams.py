"""Touchstone reading, mixed-mode conversion and the state figures of merit."""

import os
from typing import NamedTuple

import numpy as np
import skrf

from measure.common import MeasureError, by_state, finite_array, finite_number, increasing, wrap_deg

STATES = tuple(range(8))
STEP_DEG = 45.0
PORT_OHM = 50.0
VALUES_PER_POINT = 1 + 2 * 16

# rows: d1 d2 c1 c2, columns: single-ended ports in_p in_n out_p out_n
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2.0)


class Spread(NamedTuple):
    value: float
    frequency: float


class Worst(NamedTuple):
    value: float
    state: int
    frequency: float


def read_s4p(path):
    """Read one 4-port Touchstone file with 50 ohm ports: (frequency in Hz, s [nf, 4, 4])."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    count = _count_values(path)

    # skrf raises assorted exception types on a damaged file, so all are caught and reworded
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable Touchstone ({type(error).__name__}: {error})") from error

    if network.nports != 4:
        raise MeasureError(f"{path}: expected 4 ports, got {network.nports}")
    points = len(network.f)
    if points == 0:
        raise MeasureError(f"{path}: no frequency points")
    if count != points * VALUES_PER_POINT:
        raise MeasureError(f"{path}: truncated or padded, {count} values for {points} points")
    frequency = finite_array(network.f, f"{path} frequency", ndim=1)
    s = finite_array(network.s, f"{path} s-parameters", ndim=3, dtype=complex)
    increasing(frequency, f"{path} frequency")
    if not np.allclose(network.z0, PORT_OHM, rtol=0, atol=1e-9):
        raise MeasureError(f"{path}: port impedance is not {PORT_OHM:g} ohm")
    return frequency.copy(), s.copy()


def _count_values(path):
    count = 0
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split("!", 1)[0].strip()
            if not line or line.startswith("#"):
                continue
            if line.startswith("["):
                raise MeasureError(f"{path}:{number}: Touchstone 2 keywords are not supported")
            count += len(line.split())
    return count


def read_states(paths):
    """Read the eight state files (mapping state -> path, or eight paths in state order)."""
    if isinstance(paths, (str, bytes, os.PathLike)):
        raise MeasureError("read_states: expected eight paths, got one")
    files = by_state(paths, "state files", STATES)
    frequency = None
    s_by_state = {}
    for state, path in zip(STATES, files):
        grid, s = read_s4p(path)
        if frequency is None:
            frequency = grid
        elif grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{os.fspath(path)}: frequency grid differs from state 0")
        s_by_state[state] = s
    return frequency, s_by_state


def mixed_mode(s4):
    """Mixed-mode parameters (100 ohm differential, 25 ohm common) of a single-ended 4-port."""
    s4 = finite_array(s4, "s4", dtype=complex)
    if s4.ndim < 2 or s4.shape[-2:] != (4, 4):
        raise MeasureError(f"s4: expected [..., 4, 4], got shape {s4.shape}")
    mm = MODES @ s4 @ MODES.T
    blocks = {"dd": (0, 0), "dc": (0, 2), "cd": (2, 0), "cc": (2, 2)}
    result = {}
    for name, (row, column) in blocks.items():
        for output in (1, 2):
            for source in (1, 2):
                result[f"s{name}{output}{source}"] = mm[..., row + output - 1, column + source - 1]
    return result


def mode_by_state(s_by_state, name):
    """One mixed-mode parameter (such as sdd21) of every state."""
    result = {}
    for state, s in s_by_state.items():
        modes = mixed_mode(s)
        if name not in modes:
            raise MeasureError(f"unknown mixed-mode parameter {name!r}, expected one of {sorted(modes)}")
        result[state] = modes[name]
    return result


def band(frequency, low, high):
    """Mask of the grid points from low to high inclusive."""
    frequency = finite_array(frequency, "frequency", ndim=1)
    low = finite_number(low, "band low edge")
    high = finite_number(high, "band high edge")
    if low > high:
        raise MeasureError(f"band edges reversed: {low:g} > {high:g} Hz")

    # decimal grids can miss an edge by one ulp, so the edges are widened by 1 ppb
    slack = 1e-9 * max(abs(low), abs(high))
    mask = (frequency >= low - slack) & (frequency <= high + slack)
    if not mask.any():
        raise MeasureError(f"no frequency point from {low:g} to {high:g} Hz")
    return mask


def _stack(values_by_state, name, nonzero, frequency=None, states=STATES):
    rows = by_state(values_by_state, name, tuple(states))
    stack = finite_array(rows, name, ndim=2, dtype=complex)
    if frequency is not None and stack.shape[1] != frequency.size:
        raise MeasureError(f"{name}: {stack.shape[1]} points against {frequency.size} frequencies")
    if nonzero and np.any(stack == 0):
        state, index = np.argwhere(stack == 0)[0]
        where = f"{frequency[index]:g} Hz" if frequency is not None else f"point {index}"
        raise MeasureError(f"{name}: state {state} is zero at {where}")
    return stack


def _prepare(values_by_state, frequency, low, high, name, nonzero=True):
    frequency = finite_array(frequency, "frequency", ndim=1)
    mask = band(frequency, low, high)
    stack = _stack(values_by_state, name, nonzero, frequency)
    return stack[:, mask], frequency[mask]


def _db(stack):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(stack))


def phase_errors(sdd21_by_state):
    """Relative phase error of each state in degrees, [8, nf], row 0 is zero."""
    return _phase_errors(_stack(sdd21_by_state, "sdd21", nonzero=True))


def _phase_errors(stack):
    relative = np.degrees(np.angle(stack * np.conj(stack[0])))
    ideal = STEP_DEG * np.array(STATES, dtype=float)[:, None]
    return wrap_deg(relative - ideal)


def phase_rms(sdd21_by_state, frequency, low, high):
    """Worst over the band of the rms phase error of states 1 to 7."""
    stack, grid = _prepare(sdd21_by_state, frequency, low, high, "sdd21")
    error = _phase_errors(stack)[1:]
    rms = np.sqrt(np.mean(error ** 2, axis=0))
    index = int(np.argmax(rms))
    return Spread(float(rms[index]), float(grid[index]))


def amplitude_rms(sdd21_by_state, frequency, low, high):
    """Worst over the band of the rms of the eight state gains (dB) about their mean."""
    stack, grid = _prepare(sdd21_by_state, frequency, low, high, "sdd21")
    gain = _db(stack)
    rms = np.sqrt(np.mean((gain - gain.mean(axis=0)) ** 2, axis=0))
    index = int(np.argmax(rms))
    return Spread(float(rms[index]), float(grid[index]))


def _largest(values, grid):
    state, index = np.unravel_index(int(np.argmax(values)), values.shape)
    return Worst(float(values[state, index]), int(state), float(grid[index]))


def loss_worst(sdd21_by_state, frequency, low, high):
    """Largest insertion loss (dB, positive) over the states and the band."""
    stack, grid = _prepare(sdd21_by_state, frequency, low, high, "sdd21")
    return _largest(-_db(stack), grid)


def return_worst(reflection_by_state, frequency, low, high):
    """Largest reflection (dB) over the states and the band, for sdd11 or sdd22."""
    stack, grid = _prepare(reflection_by_state, frequency, low, high, "reflection", nonzero=False)
    worst = _largest(_db(stack), grid)
    if not np.isfinite(worst.value):
        raise MeasureError("reflection: every state is exactly zero over the band")
    return worst


def phase_change(before, after):
    """Largest phase change (deg, positive) between two responses on the same grid, such as one state's Sdd21 at
    the two ends of the supply range."""
    before = finite_array(before, "before", ndim=1, dtype=complex)
    after = finite_array(after, "after", ndim=1, dtype=complex)
    if before.shape != after.shape:
        raise MeasureError(f"{before.size} points before against {after.size} after")
    if np.any(before == 0) or np.any(after == 0):
        raise MeasureError("a response passes nothing, so its phase is undefined")
    return float(np.max(np.abs(np.degrees(np.angle(after / before)))))


def relative_phase_change(by_supply, frequency, low, high, reference):
    """Largest spread over the supplies of any response's phase relative to the reference response (deg), with
    that response and the frequency where it falls. by_supply maps each supply to {name: complex response on
    frequency}, every supply holding the same names, the reference among them: the eight states of a word with
    word 0 as reference, or a cell's two states with state A, whose spread is that of the cell's step."""
    if not isinstance(by_supply, dict) or len(by_supply) < 2:
        raise MeasureError("relative_phase_change: expected a mapping of two or more supplies to responses")
    frequency = finite_array(frequency, "frequency", ndim=1)
    mask = band(frequency, low, high)
    names = None
    relative = []
    for supply, responses in by_supply.items():
        if not isinstance(responses, dict):
            raise MeasureError(f"supply {supply!r}: expected a mapping of names to responses")
        if names is None:
            names = sorted(responses, key=repr)
            if reference not in responses or len(names) < 2:
                raise MeasureError(f"supply {supply!r}: the reference {reference!r} and another response are needed")
        elif set(responses) != set(names):
            raise MeasureError(f"supply {supply!r} holds {sorted(responses, key=repr)}, not {names}")
        stack = _stack([responses[name] for name in names], f"supply {supply!r}", nonzero=True, frequency=frequency,
                       states=range(len(names)))
        base = stack[names.index(reference)]
        relative.append(np.degrees(np.angle(stack * np.conj(base)))[:, mask])

    # each supply is taken against the first, so a phase near +-180 deg does not wrap into the spread
    moves = np.array([wrap_deg(angle - relative[0]) for angle in relative])
    spread = moves.max(axis=0) - moves.min(axis=0)
    found = _largest(spread, frequency[mask])
    return Worst(found.value, names[found.state], found.frequency)
