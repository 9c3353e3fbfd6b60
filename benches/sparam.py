"""sparam bench: production trim at 10 GHz, then the eight states of the cascade from 8 to 12 GHz.

The trim codes are chosen once for the die, as in production, at 27 C and 1.2 V on the corner's process and
mismatch sample. They are then held while the states are measured at the corner's own temperature and supply.
"""

import json
import pathlib
import sys

import numpy as np
import skrf

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from measure import sparams, trim  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PRODUCTION = {"temp": 27.0, "vdd": 1.2}
TRIM_HZ = 10e9
WIDE = (8e9, 12e9, 81)
BAND = (9e9, 11e9)
CELLS = ("lattice45", "lattice90", "lattice180")


def trim_search(where, folder):
    """Each bit toggled from word 0 at each code; the code nearest its ideal step."""
    lines = [common.cascade_deck(where, "sparam trim search"), ".control", f"option temp={PRODUCTION['temp']:g}",
             f"alter vvdd dc={PRODUCTION['vdd']:g}"]
    volts = PRODUCTION["vdd"]
    runs = [("w0", 0, (2, 2, 2))]
    for bit in range(3):
        for code in trim.CODES:
            codes = [2, 2, 2]
            codes[bit] = code
            runs.append((f"b{bit}c{code}", 1 << bit, tuple(codes)))
    for name, word, codes in runs:
        lines += common.word_lines(word, codes, volts)
        lines += common.sp_lines(name, 1, TRIM_HZ, TRIM_HZ)
    lines.append(".endc")
    common.run(folder, "trim", "\n".join(lines))

    transmission = {name: common.sdd21(common.read_sparameters(folder / f"{name}.txt", 1)[1])
                    for name, _, _ in runs}
    chosen, steps = [], {}
    for bit, cell in enumerate(CELLS):
        by_code = {code: float(trim.phase_step(transmission["w0"], transmission[f"b{bit}c{code}"])[0])
                   for code in trim.CODES}
        steps[cell] = by_code
        chosen.append(trim.best_code(by_code, common.STEPS[cell]))
    return tuple(chosen), steps


def states(where, folder, name, codes):
    """Touchstone files of the eight states at the corner's temperature and supply."""
    start, stop, points = WIDE
    lines = [common.cascade_deck(where, f"sparam states {name}"), ".control"]
    for word in range(8):
        lines += common.word_lines(word, codes, where["vdd"])
        lines += common.sp_lines(f"{name}{word}", points, start, stop)
    lines.append(".endc")
    common.run(folder, name, "\n".join(lines))
    paths = []
    for word in range(8):
        frequency, s = common.read_sparameters(folder / f"{name}{word}.txt", points)
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
        path = folder / f"{name}{word}.s4p"
        network.write_touchstone(str(path.with_suffix("")))
        paths.append(path)
    return sparams.read_states(paths)


def cell_deck(where, cell, size_lc):
    """One cell with its four arm inductors and its own L_c at each port, in both states at code 2."""
    lines = [f"* sparam {cell} alone", f".include {where['header']}", f".include {where['netlist']}",
             "vvdd vdd 0 {vdd}"]
    for copy, (en_a, en_b) in enumerate((("vdd", "0"), ("0", "vdd"))):
        base = 4 * copy
        for number, node in enumerate(("inp", "inn", "outp", "outn"), start=1):
            port = base + number
            lines.append(f"vp{port} p{port} 0 dc 0 ac 1 portnum {port} z0 50")
            lines.append(f"xlc{port} p{port} {node}{copy} riblattice_inductor l={size_lc['lc']}")
        lines += [
            f"xls{copy}p inp{copy} msp{copy} riblattice_inductor l={size_lc['ls']}",
            f"xls{copy}n inn{copy} msn{copy} riblattice_inductor l={size_lc['ls']}",
            f"xlx{copy}p inp{copy} mxp{copy} riblattice_inductor l={size_lc['lx']}",
            f"xlx{copy}n inn{copy} mxn{copy} riblattice_inductor l={size_lc['lx']}",
            f"va{copy} ea{copy} 0 {{{en_a}}}", f"vb{copy} eb{copy} 0 {{{en_b}}}",
            f"x{copy} inp{copy} inn{copy} outp{copy} outn{copy} msp{copy} msn{copy} mxp{copy} mxn{copy} "
            f"ea{copy} eb{copy} 0 vdd vdd 0 {cell}",
        ]
    return "\n".join(lines)


def cell_match(where, folder, cell, values):
    """Worst Sdd11 and Sdd22 of one cell, both states, 9-11 GHz."""
    start, stop, points = 9e9, 11e9, 21
    ports = [f"S_{a}_{b}" for copy in range(2) for a in range(4 * copy + 1, 4 * copy + 5)
             for b in range(4 * copy + 1, 4 * copy + 5)]
    lines = [cell_deck(where, cell, values), ".control", f"sp lin {points} {start:g} {stop:g} 0",
             f"wrdata {cell}_a.txt {' '.join(ports[:16])}", f"wrdata {cell}_b.txt {' '.join(ports[16:])}", ".endc"]
    common.run(folder, cell, "\n".join(lines))
    worst = {}
    for copy in "ab":
        frequency, s = common.read_sparameters(folder / f"{cell}_{copy}.txt", points)
        mixed = sparams.mixed_mode(s)
        for name in ("sdd11", "sdd22"):
            worst[name] = max(worst.get(name, -999.0), float(np.max(20 * np.log10(np.abs(mixed[name])))))
    return worst


def inductors():
    """Arm inductances and port line L_c of each cell, from the sizing table."""
    path = common.ROOT / "design/lattice_sizes.json"
    sizes = json.loads(path.read_text())
    missing = [cell for cell in CELLS if cell not in sizes]
    if missing:
        raise common.BenchError(f"{path} has no sizes for {', '.join(missing)}")
    return {cell: {key: f"{sizes[cell][key]:.4e}" for key in ("ls", "lx", "lc")} for cell in CELLS}


def main():
    where = common.conditions()
    folder = where["folder"]
    codes, steps = trim_search(where, folder)
    for cell, code in zip(CELLS, codes):
        print(f"{cell}: steps by code at 10 GHz, 27 C, 1.2 V: " + ", ".join(f"{c}: {s:.2f}" for c, s in steps[cell].items())
              + f"; chosen code {code}")

    frequency, trimmed = states(where, folder, "trim", codes)
    _, plain = states(where, folder, "plain", (2, 2, 2))
    sdd21 = sparams.mode_by_state(trimmed, "sdd21")
    sdd21_plain = sparams.mode_by_state(plain, "sdd21")
    figures = {
        "phase_rms_trim_deg": sparams.phase_rms(sdd21, frequency, *BAND).value,
        "phase_rms_untrim_deg": sparams.phase_rms(sdd21_plain, frequency, *BAND).value,
        "phase_rms_trim_wide_deg": sparams.phase_rms(sdd21, frequency, 8e9, 12e9).value,
        "il_worst_db": sparams.loss_worst(sdd21, frequency, *BAND).value,
        "amp_rms_db": sparams.amplitude_rms(sdd21, frequency, *BAND).value,
        "s11_worst_db": sparams.return_worst(sparams.mode_by_state(trimmed, "sdd11"), frequency, *BAND).value,
        "s22_worst_db": sparams.return_worst(sparams.mode_by_state(trimmed, "sdd22"), frequency, *BAND).value,
    }
    for bit, code in enumerate(codes):
        figures[f"trim_code_{bit}"] = code
    figures["seed"] = int(where["seed"] or 0)

    for cell, values in inductors().items():
        for name, value in cell_match(where, folder, cell, values).items():
            figures[f"cell{cell.removeprefix('lattice')}_{name}_db"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError) as error:
        sys.exit(f"sparam: {error}")
