"""Spiral figures from Palace runs: port S-parameters, the pi model's branches and the solver log."""

import json
import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

from measure.common import MeasureError, finite_array, finite_number, increasing
from measure.spiral import impedance, inductance, quality, self_resonance

PORTS = 2
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FREQUENCY_COLUMN = "f (GHz)"
UNKNOWNS = re.compile(r"^\s*Level\s+\d+\s+\(p\s*=\s*\d+\):\s*(\S+)\s+unknowns\s*$")
COUNT = re.compile(r"[0-9]+")
TIME_TABLE = re.compile(r"^Elapsed Time Report \(s\)\s+Min\.\s+Max\.\s+Avg\.\s*$")
MEMORY_TABLE = re.compile(r"^Peak Memory\s+Per-Node\s+Total\s+Total HWM\s*$")
BYTES = re.compile(r"(\d+\.?\d*)([KMGT])")
UNIT = {"K": 2 ** 10, "M": 2 ** 20, "G": 2 ** 30, "T": 2 ** 40}
NOT_CONVERGED = "GMRES solver did NOT converge"
# TopMetal2's sheet resistance, per kelvin ("SG13G2 Process Specification" rev. 1.2, section 2.13)
METAL_TC = 3.8e-3


def _number(text, name):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{name}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite: {text!r}")
    return value


def _s_columns():
    """{header name: (part, row, column)} of the S-parameter columns."""
    names = {}
    for row in range(PORTS):
        for column in range(PORTS):
            names[f"|S[{row + 1}][{column + 1}]| (dB)"] = ("db", row, column)
            names[f"arg(S[{row + 1}][{column + 1}]) (deg.)"] = ("deg", row, column)
    return names


def read_port_s(path):
    """(frequency in Hz, s [points, 2, 2]) from a Palace port-S.csv, its columns found by name."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # header
    header = [name.strip() for name in lines[0].split(",")]
    columns = _s_columns()
    known = [FREQUENCY_COLUMN, *columns]
    for name in header:
        if name not in known:
            raise MeasureError(f"{path}: unexpected column {name!r}")
        if header.count(name) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {header.count(name)} times")
    missing = [name for name in known if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        rows.append([_number(field, f"{path}:{number} {name}") for field, name in zip(fields, header)])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} frequency rows, needs two or more")
    table = np.array(rows)

    frequency = table[:, header.index(FREQUENCY_COLUMN)] * 1e9
    increasing(frequency, f"{path} frequency")
    magnitude = np.zeros((len(rows), PORTS, PORTS))
    angle = np.zeros((len(rows), PORTS, PORTS))
    for name, (part, row, column) in columns.items():
        values = table[:, header.index(name)]
        if part == "db":
            magnitude[:, row, column] = 10 ** (values / 20)
        else:
            angle[:, row, column] = np.radians(values)
    return frequency, magnitude * np.exp(1j * angle)


def strip_inductance(length, width):
    """Partial self-inductance of a thin flat strip (Terman), in henries."""
    length = finite_number(length, "length")
    width = finite_number(width, "width")
    if length <= 0 or width <= 0:
        raise MeasureError(f"strip of {length:g} m by {width:g} m: both must be positive")
    return 2e-7 * length * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


def _grid(frequency):
    frequency = finite_array(frequency, "frequency", ndim=1)
    if np.any(frequency <= 0):
        raise MeasureError("frequency: not positive")
    increasing(frequency, "frequency")
    return frequency


def _matrices(values, frequency, name):
    values = finite_array(values, name, ndim=3, dtype=complex)
    if values.shape != (frequency.size, PORTS, PORTS):
        raise MeasureError(f"{name}: shape {values.shape}, expected ({frequency.size}, {PORTS}, {PORTS})")
    return values


def _inverse(matrices, name):
    if np.any(np.linalg.cond(matrices) > 1e12):
        raise MeasureError(f"{name}: singular")
    return np.linalg.inv(matrices)


def deembed(frequency, s, z0, port_inductance):
    """Y [points, 2, 2] of the spiral, the port sheets' own inductance taken out of Z11 and Z22."""
    frequency = finite_array(frequency, "frequency", ndim=1)
    s = _matrices(s, frequency, "s")
    z0 = finite_number(z0, "z0")
    if z0 <= 0:
        raise MeasureError(f"z0: {z0:g} ohm is not positive")
    port_inductance = finite_array(port_inductance, "port inductance", ndim=1)
    if port_inductance.size != PORTS or np.any(port_inductance < 0):
        raise MeasureError(f"port inductance: expected {PORTS} values of zero or more, got {port_inductance}")

    identity = np.eye(PORTS)
    z = z0 * (identity + s) @ _inverse(identity - s, "I - S")
    omega = 2 * np.pi * frequency
    for port in range(PORTS):
        z[:, port, port] -= 1j * omega * port_inductance[port]
    return _inverse(z, "Z after the port inductance")


def branches(frequency, y):
    """Branches of the pi model, the series one from -1/Y21 and the shunts from Y11 + Y21 (port 1) and
    Y22 + Y12 (port 2)."""
    frequency = _grid(frequency)
    y = _matrices(y, frequency, "y")
    omega = 2 * np.pi * frequency
    series = impedance(-y[:, 1, 0], "y21")
    shunt_a = y[:, 0, 0] + y[:, 1, 0]
    shunt_b = y[:, 1, 1] + y[:, 0, 1]

    # the extracted series resistance can dip below zero near resonance, so its q keeps the sign
    if np.any(series.real == 0):
        raise MeasureError("series branch: no resistance, so no q")
    return {
        "series_l": inductance(frequency, series),
        "series_r": series.real,
        "series_q": series.imag / series.real,
        "shunt_a_c": shunt_a.imag / omega,
        "shunt_a_g": shunt_a.real,
        "shunt_b_c": shunt_b.imag / omega,
        "shunt_b_g": shunt_b.real,
    }


def at(frequency, values, wanted):
    """A value at one frequency, linear between the grid points around it."""
    frequency = finite_array(frequency, "frequency", ndim=1)
    increasing(frequency, "frequency")
    values = finite_array(values, "values", ndim=1)
    if values.shape != frequency.shape:
        raise MeasureError(f"values: {values.size} for {frequency.size} frequencies")
    wanted = finite_number(wanted, "wanted frequency")
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:.4g} Hz is outside the grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.interp(wanted, frequency, values))


def one_port(frequency, y):
    """L and Q with port 2 grounded, and between the two ports with neither grounded."""
    frequency = _grid(frequency)
    y = _matrices(y, frequency, "y")
    grounded = impedance(y[:, 0, 0], "y11")

    # solve by pseudo-inverse because a spiral without shunts has a singular Y yet a finite
    # differential impedance, then check that the solution carries the drive current
    drive = np.array([1.0, -1.0])
    voltage = np.linalg.pinv(y) @ drive
    if np.any(np.abs(np.einsum("fij,fj->fi", y, voltage) - drive) > 1e-9):
        raise MeasureError("y: no current path from port 1 to port 2")
    differential = voltage[:, 0] - voltage[:, 1]

    return {
        "l_grounded": inductance(frequency, grounded),
        "q_grounded": quality(grounded),
        "l_differential": inductance(frequency, differential),
        "q_differential": quality(differential),
    }


def self_resonance_or_none(frequency, y11):
    """Where Im(Y11) rises through zero, or None when the spiral stays inductive over the sweep."""
    frequency = _grid(frequency)
    y11 = finite_array(y11, "y11", ndim=1, dtype=complex)
    if y11.shape != frequency.shape:
        raise MeasureError(f"y11: {y11.size} values for {frequency.size} frequencies")
    if np.all(y11.imag < 0):
        return None

    # a spiral that is capacitive at the first point fails in self_resonance, as a resonance below the sweep
    return self_resonance(frequency, y11)


def _table(lines, heading, name):
    starts = [index for index, line in enumerate(lines) if heading.match(line)]
    if len(starts) != 1:
        raise MeasureError(f"palace log: {len(starts)} {name} tables, expected one")
    body = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        body.append(line)
    totals = [line for line in body if line.startswith("Total")]
    if not totals:
        raise MeasureError(f"palace log: the {name} table has no Total line")
    words = totals[-1].split()
    if len(words) != 4:
        raise MeasureError(f"palace log: garbled {name} total: {totals[-1]!r}")
    return words[1:]


def palace_log(text):
    """Unknowns, peak memory, wall time and GMRES failures of a Palace run, from its log text."""
    if not isinstance(text, str):
        raise MeasureError(f"palace log: expected text, got {type(text).__name__}")
    lines = text.splitlines()

    # unknowns
    counts = []
    for line in lines:
        match = UNKNOWNS.match(line)
        if match:
            if not COUNT.fullmatch(match[1]):
                raise MeasureError(f"palace log: garbled unknowns line: {line!r}")
            counts.append(int(match[1]))
    if not counts:
        raise MeasureError("palace log: no unknowns line")

    # wall time and memory
    wall = _number(_table(lines, TIME_TABLE, "elapsed time")[1], "palace log wall time")
    memory = _table(lines, MEMORY_TABLE, "peak memory")[2]
    match = BYTES.fullmatch(memory)
    if not match:
        raise MeasureError(f"palace log: garbled peak memory {memory!r}")

    return {
        "unknowns": max(counts),
        "peak_memory": float(match[1]) * UNIT[match[2]],
        "wall": wall,
        "not_converged": sum(NOT_CONVERGED in line for line in lines),
    }


def _load_json(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as handle:
            return path, json.load(handle)
    except ValueError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from error


def read_record(path):
    """The EM record (design/sweeps/em_spirals.json): its production mesh and its entries, each with the
    series branch at 10 GHz."""
    path, record = _load_json(path)
    if not isinstance(record, dict) or not isinstance(record.get("entries"), dict) or "mesh_um" not in record:
        raise MeasureError(f"{path}: no mesh_um or entries")
    finite_number(record["mesh_um"], f"{path} mesh_um")
    for name, entry in record["entries"].items():
        for key in ("n", "w", "s", "d", "mesh_um"):
            finite_number(entry.get(key), f"{path} {name} {key}")
        ten = [row for row in entry.get("branches", []) if row.get("f_ghz") == 10.0]
        if len(ten) != 1:
            raise MeasureError(f"{path} {name}: no single series branch at 10 GHz")
        for key in ("series_l_nh", "series_r_ohm"):
            finite_number(ten[0].get(key), f"{path} {name} {key}")
    return record


def record_entry(record, n, w, s, d):
    """The record's entry of one drawn geometry at the record's production mesh, with its branches at 10 GHz
    as 'ten'; a geometry without a record fails, so a changed spiral needs its EM run."""
    found = [entry for entry in record["entries"].values()
             if entry["mesh_um"] == record["mesh_um"]
             and all(math.isclose(entry[key], value, rel_tol=1e-9, abs_tol=1e-9)
                     for key, value in zip("nwsd", (n, w, s, d)))]
    if len(found) != 1:
        raise MeasureError(f"no EM record of n={n:g} w={w:g} s={s:g} d={d:g} at the {record['mesh_um']:g} um mesh "
                           f"({len(found)} found): run make em-spirals")
    ten = next(row for row in found[0]["branches"] if row["f_ghz"] == 10.0)
    return {**found[0], "ten": ten}


def read_bounds(path):
    """{spiral: bound} from the sensitivity record (design/sweeps/spiral_bounds.json), each the largest relative
    error of series L at 10 GHz that its cell can take."""
    path, record = _load_json(path)
    bounds = record.get("bounds") if isinstance(record, dict) else None
    if not isinstance(bounds, dict) or not bounds:
        raise MeasureError(f"{path}: no bounds")
    for name, bound in bounds.items():
        if finite_number(bound, f"{path} {name}") <= 0:
            raise MeasureError(f"{path} {name}: a bound must be positive, not {bound}")
    return bounds


def agreement(model, recorded, bound):
    """(relative error of the model against the record, that error in units of the bound)."""
    model, recorded, bound = (finite_number(value, name) for value, name in
                              ((model, "model"), (recorded, "recorded"), (bound, "bound")))
    if recorded <= 0 or bound <= 0:
        raise MeasureError(f"recorded value {recorded:g} and bound {bound:g} must be positive")
    error = model / recorded - 1
    return error, abs(error) / bound


def series_elements(rows):
    """((R, L, C across), worst relative misfit) whose (R + jwL) || 1/(jwC) best meets a recorded series branch
    at three or more frequencies."""
    if not isinstance(rows, list) or len(rows) < 3:
        raise MeasureError("a series branch needs three frequencies or more")
    for key in ("f_ghz", "series_r_ohm", "series_l_nh"):
        for row in rows:
            if not isinstance(row, dict) or finite_number(row.get(key), f"series branch {key}") <= 0:
                raise MeasureError(f"series branch {key} must be positive")
    increasing(np.array([row["f_ghz"] for row in rows]), "series branch frequencies")
    omega = np.array([2 * math.pi * row["f_ghz"] * 1e9 for row in rows])
    wanted = np.array([complex(row["series_r_ohm"], omega_k * row["series_l_nh"] * 1e-9)
                       for row, omega_k in zip(rows, omega)])
    middle = rows[len(rows) // 2]
    start = np.array([middle["series_r_ohm"], middle["series_l_nh"] * 1e-9, 5e-15])

    def model(x):
        resistance, henry, farad = start * np.exp(x)
        return 1 / (1 / (resistance + 1j * omega * henry) + 1j * omega * farad)

    def residual(x):
        error = (model(x) - wanted) / abs(wanted)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.zeros(3), x_scale=0.5)
    return tuple(float(value) for value in start * np.exp(found.x)), float(np.max(np.abs(residual(found.x))))


def physical_q(elements, frequency, temp):
    """wL / R of a spiral's series elements at a frequency, with R taken from 27 C to temp at the metal's
    coefficient; the capacitance across is the spiral's own element and does not enter."""
    resistance, henry, _ = (finite_number(value, "series element") for value in elements)
    temp = finite_number(temp, "temperature")
    scaled = resistance * (1 + METAL_TC * (temp - 27.0))
    if henry <= 0 or scaled <= 0:
        raise MeasureError(f"series R {scaled:g} and L {henry:g} must be positive")
    return 2 * math.pi * finite_number(frequency, "frequency") * henry / scaled
