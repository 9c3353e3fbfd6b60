"""Per-cell S-parameter tables for the real-number model (rtl/riblattice_model.sv).

Each cell level (the lattice with its arm inductors and port lines) is run alone as a 4-port in one ngspice deck
a cell, in every state and at every trim code. Each point is written as a 100 ohm differential two-port, both
as Touchstone and as the plain table that the model reads:

    riblattice_tables <points>
    bit state code frequency_hz s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

with one line for each bit (0 to 2), state (0 = A, 1 = B, 2 = BREAK), code (0 to 3) and frequency, in that
nesting order, frequencies ascending and on one grid for every bit, state and code.
"""

import pathlib
import sys

import numpy as np
import skrf

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from measure import sparams  # noqa: E402

CELLS = ("lattice45", "lattice90", "lattice180")
STATES = ("A", "B", "BREAK")
CODES = (0, 1, 2, 3)
KEYWORD = "riblattice_tables"
DIFFERENTIAL_OHM = 100.0
PARAMETERS = ("sdd11", "sdd21", "sdd12", "sdd22")


class TableError(ValueError):
    pass


def level_of(cell):
    return f"cell{cell.removeprefix('lattice')}"


def pin_levels(state, code, volts):
    """en_a, en_b, trim0, trim1 in volts."""
    return (volts if state == "A" else 0.0, volts if state == "B" else 0.0,
            volts if code & 1 else 0.0, volts if code & 2 else 0.0)


def cell_deck(where, cell, label, temp, volts, frequencies):
    """One deck that runs the cell in every state and code at one temperature and supply."""
    level = level_of(cell)
    start, stop, points = frequencies
    lines = [f"* tables {label} {cell}", f".include {where['header']}", f".include {where['netlist']}",
             f".include {common.ROOT}/spice/{level}.spice", "vvdd vdd 0 {vdd}",
             *[f"vp{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50" for n in range(1, 5)],
             "va en_a 0 0", "vb en_b 0 0", "vt0 trim0 0 0", "vt1 trim1 0 0",
             f"x1 p1 p2 p3 p4 en_a en_b trim0 trim1 vdd 0 {level}", ".control",
             f"option temp={temp:g}", f"alter vvdd dc={volts:g}"]
    for state in STATES:
        for code in CODES:
            enable_a, enable_b, trim0, trim1 = pin_levels(state, code, volts)
            lines += [f"alter va dc={enable_a:g}", f"alter vb dc={enable_b:g}",
                      f"alter vt0 dc={trim0:g}", f"alter vt1 dc={trim1:g}",
                      *common.sp_lines(run_name(label, cell, state, code), points, start, stop)]
    lines.append(".endc")
    return "\n".join(lines)


def run_name(label, cell, state, code):
    return f"{label}_{cell}_{state}_c{code}"


def grid(frequencies):
    start, stop, points = frequencies
    if points < 1 or start <= 0 or (points > 1 and stop <= start) or (points == 1 and stop != start):
        raise TableError(f"frequency grid {frequencies} is not an ascending grid of positive frequencies")
    return np.linspace(start, stop, points)


def make(where, folder, label, temp, volts, frequencies):
    """Simulate every cell, state and code; write the Touchstone files and folder/<label>.tab.
    Returns (frequency, {(bit, state, code): (s11, s21, s12, s22)})."""
    folder = pathlib.Path(folder)
    expected = grid(frequencies)
    points = expected.size
    found = {}
    for bit, cell in enumerate(CELLS):
        common.run(folder, f"{label}_{cell}", cell_deck(where, cell, label, temp, volts, frequencies))
        for state_index, state in enumerate(STATES):
            for code in CODES:
                name = run_name(label, cell, state, code)
                frequency, s = common.read_sparameters(folder / f"{name}.txt", points)
                if not np.allclose(frequency, expected, rtol=1e-9, atol=0):
                    raise TableError(f"{name}: ngspice ran {frequency}, not the grid {expected}")
                modes = sparams.mixed_mode(s)
                two_port = np.stack([np.stack([modes["sdd11"], modes["sdd12"]], axis=-1),
                                     np.stack([modes["sdd21"], modes["sdd22"]], axis=-1)], axis=-2)
                network = skrf.Network(frequency=skrf.Frequency.from_f(expected, unit="hz"), s=two_port,
                                       z0=DIFFERENTIAL_OHM)
                network.write_touchstone(str(folder / name))
                found[(bit, state_index, code)] = tuple(modes[key] for key in PARAMETERS)
    write(folder / f"{label}.tab", expected, found)
    return expected, found


def write(path, frequency, entries):
    """The plain table; entries maps (bit, state, code) to (s11, s21, s12, s22), each an array on frequency."""
    frequency = np.asarray(frequency, dtype=float)
    check_grid(frequency, path)
    lines = [f"{KEYWORD} {frequency.size}"]
    for bit in range(len(CELLS)):
        for state in range(len(STATES)):
            for code in CODES:
                if (bit, state, code) not in entries:
                    raise TableError(f"{path}: no entry for bit {bit}, state {state}, code {code}")
                values = [np.asarray(value, dtype=complex) for value in entries[(bit, state, code)]]
                if len(values) != 4 or any(value.shape != frequency.shape for value in values):
                    raise TableError(f"{path}: bit {bit}, state {state}, code {code} is not four arrays "
                                     f"of {frequency.size} points")
                for index, hertz in enumerate(frequency):
                    numbers = [part for value in values for part in (value[index].real, value[index].imag)]
                    if not np.all(np.isfinite(numbers)):
                        raise TableError(f"{path}: bit {bit}, state {state}, code {code} holds a non-finite value")
                    lines.append(f"{bit} {state} {code} {hertz:.6f} " + " ".join(f"{x:.12e}" for x in numbers))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def check_grid(frequency, path):
    if frequency.ndim != 1 or frequency.size < 1 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise TableError(f"{path}: the frequency grid must be one or more positive frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise TableError(f"{path}: the frequency grid is not ascending")


def read(path):
    """(frequency, {(bit, state, code): (s11, s21, s12, s22)}) from a plain table; raises TableError on any fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != KEYWORD:
        raise TableError(f"{path}: first line must be '{KEYWORD} <points>'")
    try:
        points = int(lines[0][1])
    except ValueError as error:
        raise TableError(f"{path}: point count {lines[0][1]!r} is not an integer") from error
    if points < 1:
        raise TableError(f"{path}: point count {points} is below 1")
    body = lines[1:]
    if any(not line for line in body):
        raise TableError(f"{path}: blank line at line {2 + body.index([])}")
    wanted = len(CELLS) * len(STATES) * len(CODES) * points
    if len(body) != wanted:
        raise TableError(f"{path}: {len(body)} rows, expected {wanted} for {points} points")

    frequency = None
    entries = {}
    rows = iter(enumerate(body, start=2))
    for bit in range(len(CELLS)):
        for state in range(len(STATES)):
            for code in CODES:
                block = []
                for _ in range(points):
                    number, fields = next(rows)
                    if len(fields) != 12:
                        raise TableError(f"{path}: row {number} holds {len(fields)} fields, not 12")
                    try:
                        key = tuple(int(field) for field in fields[:3])
                        values = [float(field) for field in fields[3:]]
                    except ValueError as error:
                        raise TableError(f"{path}: row {number} is not numeric ({error})") from error
                    if key != (bit, state, code):
                        raise TableError(f"{path}: row {number} is bit, state, code {key}, "
                                         f"expected {(bit, state, code)}")
                    if not np.all(np.isfinite(values)):
                        raise TableError(f"{path}: row {number} holds a non-finite value")
                    block.append(values)
                block = np.array(block)
                if frequency is None:
                    frequency = block[:, 0]
                    check_grid(frequency, path)
                elif not np.array_equal(block[:, 0], frequency):
                    raise TableError(f"{path}: bit {bit}, state {state}, code {code} is on another frequency grid")
                complex_values = block[:, 1::2] + 1j * block[:, 2::2]
                entries[(bit, state, code)] = tuple(complex_values[:, index] for index in range(4))
    return frequency, entries
