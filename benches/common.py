"""Deck pieces and ngspice runs shared by the command benches (sparam, supply)."""

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS = {"lattice45": 45.0, "lattice90": 90.0, "lattice180": 180.0}
DEFAULT_CODE = 2
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"Unable to open|no such command|Too (few|many) parameters")


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "" and name != "SEED":
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff (signoff sim CONFIG BENCH)")
    return value


def conditions():
    """The corner that signoff asks for."""
    return {
        "corner": setting("CORNER"), "vdd": float(setting("VDD")), "temp": float(setting("TEMP")),
        "seed": setting("SEED") or "", "header": pathlib.Path(setting("HEADER")),
        "netlist": pathlib.Path(setting("NETLIST")), "folder": pathlib.Path(setting("DIR")),
    }


def cascade_deck(where, title):
    """The cascade between four 50 ohm ports, with every control pin on a DC source named after it."""
    return "\n".join([
        f"* {title}",
        f".include {where['header']}",
        f".include {where['netlist']}",
        f".include {ROOT}/spice/riblattice_rf.spice",
        "vp1 pin_p 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 pin_n 0 dc 0 ac 1 portnum 2 z0 50",
        "vp3 pout_p 0 dc 0 ac 1 portnum 3 z0 50",
        "vp4 pout_n 0 dc 0 ac 1 portnum 4 z0 50",
        "xdut pin_p pin_n pout_p pout_n en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 "
        "trim45_0 trim45_1 trim90_0 trim90_1 trim180_0 trim180_1 vdd 0 riblattice_rf",
        "vvdd vdd 0 {vdd}",
        *[f"v{pin} {pin} 0 0" for pin in ("en_a0", "en_a1", "en_a2", "en_b0", "en_b1", "en_b2",
                                           "trim45_0", "trim45_1", "trim90_0", "trim90_1", "trim180_0", "trim180_1")],
    ])


def word_lines(word, codes, volts):
    """alter lines that set the phase word (bit k: en_b high, else en_a high) and the three trim codes."""
    lines = []
    for bit in range(3):
        high = bool(word >> bit & 1)
        lines.append(f"alter ven_a{bit} dc={0 if high else volts}")
        lines.append(f"alter ven_b{bit} dc={volts if high else 0}")
    for name, code in zip(("trim45", "trim90", "trim180"), codes):
        lines.append(f"alter v{name}_0 dc={volts if code & 1 else 0}")
        lines.append(f"alter v{name}_1 dc={volts if code & 2 else 0}")
    return lines


SPORTS = [f"S_{a}_{b}" for a in range(1, 5) for b in range(1, 5)]


def sp_lines(name, points, start, stop):
    return [f"sp lin {points} {start:g} {stop:g} 0", f"wrdata {name}.txt {' '.join(SPORTS)}"]


def run(folder, name, deck):
    """Run one deck in the folder; raise on any ngspice error. Returns the log."""
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        found = ERRORS.search(log)
        raise BenchError(f"ngspice failed on {name}: {found[0] if found else f'exit {done.returncode}'}; see {folder / name}.log")
    return log


def read_sparameters(path, points):
    """(frequency, s[nf, 4, 4]) from a wrdata file of SPORTS."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if table.shape != (points, 3 * len(SPORTS)):
        raise BenchError(f"{path} holds {table.shape}, not {points} rows of {len(SPORTS)} complex values")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if not np.allclose(table[:, 0::3], frequency[:, None], rtol=1e-9, atol=0):
        raise BenchError(f"{path}: the vectors do not share one frequency grid")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return frequency, values.reshape(points, 4, 4)


def sdd21(s):
    return 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])


def print_figures(figures):
    """The bench's figures as signoff reads them, one "name = number" a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
