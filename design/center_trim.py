"""Prints the C_s of each lattice cell that puts its typical step on trim code 2, from the cascade at 10 GHz, tt,
27 C and 1.2 V, and with the argument `spread` each bit's steps on every corner's process at 27 C and 1.2 V, where
production chooses the codes, with the steps at the corner's own temperature and supply beside them, for the trim
unit and range. Both keep their record in design/sweeps/ (centre.json, spread.json).

The cascade is spice/riblattice_rf.spice on the spiral model, with lattice45 extracted (`signoff extract
signoff/lattice45.toml lattice45`) and the other cells from the committed schematics (`make netlists`), as
signoff simulates it. C_s is changed only in copies in a temporary folder. Run from the repository root.
"""

import json
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

import cellsim

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build/xschem"
EXTRACTED = ROOT / "build/extracted"
RECORDS = ROOT / "design/sweeps"
DRAWN = ("lattice45",)
RF = ROOT / "spice/riblattice_rf.spice"
CELLS = ("lattice45", "lattice90", "lattice180")
TARGET = {"lattice45": 45.0, "lattice90": 90.0, "lattice180": 180.0}
# code 2 is set off the ideal step so that the bank covers each cell's process spread at 27 C and 1.2 V
# (spread.json) as evenly as it can: lattice45's -0.90 to +1.00 deg about tt puts the ideal step near code 1.5 on
# its 0.85 deg unit, and lattice90's -0.51 to +0.74 deg does the same on its 0.75 deg unit
OFFSET = {"lattice45": -0.40, "lattice90": -0.45}
NUDGE = 1.01
PASSES = 3
CLOSE_DEG = 0.01

# cap_cmim at cap_typ, w and l in m
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = found.groups()
    return float(value) * SUFFIX[suffix.lower()] if suffix else float(value)


def capacitance(width, length):
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


# arm capacitors by the core nets that they join, p half first; names differ between schematic and extraction
CAPS = {"cs": (("msp", "outp"), ("msn", "outn")), "cx": (("mxp", "outn"), ("mxn", "outp")),
        "cb": (("mxp", "vss"), ("mxn", "vss"))}


def arm_caps(text, role="cs"):
    """{line index: (w, l, m)} of the cap_cmim of a role, exactly one in each half."""
    found = {}
    lines = text.splitlines()
    for pair in CAPS[role]:
        hits = []
        for index, line in enumerate(lines):
            words = line.split()
            if "cap_cmim" not in words or tuple(words[1:3]) != pair:
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{words[0]} is not a cap_cmim with w and l: {line}")
            hits.append((index, (number(params["w"]), number(params["l"]), number(params.get("m", "1")))))
        if len(hits) != 1:
            raise ValueError(f"expected one cap_cmim between {pair[0]} and {pair[1]}, found {len(hits)}")
        found.update(hits)
    return found


def drawn_cs(text, role="cs"):
    """Capacitance of one half's arm capacitor as drawn; both halves must be equal."""
    values = [multiplier * capacitance(width, length) for width, length, multiplier in arm_caps(text, role).values()]
    if not np.isclose(values[0], values[1], rtol=1e-9, atol=0):
        raise ValueError(f"the {role} capacitors differ between the halves: {values[0]:.4g} F and {values[1]:.4g} F")
    return values[0]


def scaled(width, length, multiplier, farads):
    """w and l scaled together so that the cap_cmim gives farads."""
    area = MIM_AREA * width * length * multiplier
    edge = MIM_EDGE * 2 * (width + length) * multiplier
    factor = (-edge + np.sqrt(edge ** 2 + 4 * area * farads)) / (2 * area)
    return width * factor, length * factor


def with_cs(text, farads, role="cs"):
    """The netlist with both arm capacitors of a role redrawn to farads each."""
    lines = text.splitlines()
    for index, (width, length, multiplier) in arm_caps(text, role).items():
        new_width, new_length = scaled(width, length, multiplier, farads)
        line = re.sub(r"\bw=\S+", f"w={new_width:.6g}", lines[index], flags=re.IGNORECASE)
        lines[index] = re.sub(r"\bl=\S+", f"l={new_length:.6g}", line, flags=re.IGNORECASE)
    return "\n".join(lines) + "\n"


def side(text):
    width, length, multiplier = next(iter(arm_caps(text).values()))
    shape = f"{width * 1e6:.2f} um" if np.isclose(width, length, rtol=1e-6, atol=0) else f"{width * 1e6:.2f} x {length * 1e6:.2f} um"
    return shape + (f" m={multiplier:g}" if multiplier != 1 else "")


def read_netlists():
    netlists = {}
    for cell in (*CELLS, "rail_filter"):
        path = EXTRACTED / f"{cell}.spice" if cell in DRAWN else NETLISTS / f"{cell}.subckt.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run make netlists and signoff extract signoff/lattice45.toml first")
        # the subcircuit files end the deck, which an included file must not
        netlists[cell] = "\n".join(line for line in path.read_text().splitlines() if line.strip().lower() != ".end")
    if not RF.exists():
        raise SystemExit(f"{RF} is missing")
    return netlists


def cascade_steps(netlists, corner="tt", production=True):
    """{cell: [step at code 0..3]} in degrees at 10 GHz on a corner's process, at 27 C and 1.2 V where production
    chooses the codes, or at the corner's own temperature and supply; each bit from word 0 at the same codes."""
    *_, temp, volts = cellsim.CORNERS[corner]
    temp, volts = (27, 1.2) if production else (temp, volts)
    runs = [("w0", 0, (2, 2, 2))] + [(f"b{bit}c{code}", 1 << bit, tuple(code if k == bit else 2 for k in range(3)))
                                      for bit in range(3) for code in range(4)]
    pins = ("ea0", "ea1", "ea2", "eb0", "eb1", "eb2", "t0", "t1", "t2", "t3", "t4", "t5")
    with tempfile.TemporaryDirectory(prefix="center_trim") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(cellsim.SPICEINIT)
        for cell, text in netlists.items():
            (folder / f"{cell}.spice").write_text(text + "\n")
        lines = ["* trim centring", cellsim.header(corner, vdd=volts, models="spiral.lib", temp=temp),
                 *[f".include {folder / cell}.spice" for cell in netlists],
                 f".include {RF}",
                 *[f"vp{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50" for n in range(1, 5)],
                 f"xdut p1 p2 p3 p4 {' '.join(pins)} vdd 0 riblattice_rf",
                 f"vvdd vdd 0 {volts:g}",
                 *[f"v{pin} {pin} 0 0" for pin in pins],
                 ".control"]
        for name, word, codes in runs:
            for bit in range(3):
                high = word >> bit & 1
                lines += [f"alter vea{bit} dc={0 if high else volts:g}", f"alter veb{bit} dc={volts if high else 0:g}"]
            for bit, code in enumerate(codes):
                lines += [f"alter vt{2 * bit} dc={volts if code & 1 else 0:g}",
                          f"alter vt{2 * bit + 1} dc={volts if code & 2 else 0:g}"]
            lines += ["sp lin 1 10e9 10e9 0", f"wrdata {name}.txt S_3_1 S_3_2 S_4_1 S_4_2"]
        lines += [".endc", ".end", ""]
        (folder / "center.sp").write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "center.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or "rror" in done.stdout:
            raise RuntimeError(f"ngspice failed on the cascade:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
        found = {}
        for name, _, _ in runs:
            row = np.loadtxt(folder / f"{name}.txt")
            if row.shape != (12,):
                raise RuntimeError(f"{name}.txt holds {row.size} values, not four complex ones at one frequency")
            s = row[1::3] + 1j * row[2::3]
            found[name] = 0.5 * (s[0] - s[1] - s[2] + s[3])
    # steps are kept near their ideal value, so lattice180 reads 179.9 and 180.1 rather than -180.1
    return {cell: [TARGET[cell] + wrapped(float(np.degrees(np.angle(found[f"b{bit}c{code}"] / found["w0"])))
                                          - TARGET[cell]) for code in range(4)]
            for bit, cell in enumerate(CELLS)}


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def main():
    built = read_netlists()
    drawn = {cell: drawn_cs(built[cell]) for cell in CELLS}
    trial = dict(drawn)
    first = None
    for attempt in range(1, PASSES + 1):
        netlists = dict(built, **{cell: with_cs(built[cell], trial[cell]) for cell in CELLS})
        steps = cascade_steps(netlists)
        first = first or steps
        nudged = cascade_steps(dict(netlists, **{cell: with_cs(built[cell], trial[cell] * NUDGE) for cell in CELLS}))
        errors = {}
        for cell in CELLS:
            errors[cell] = wrapped(steps[cell][2] - TARGET[cell] - OFFSET.get(cell, 0.0))
            per_farad = wrapped(nudged[cell][2] - steps[cell][2]) / ((NUDGE - 1) * trial[cell])
            codes = " ".join(f"{value:7.2f}" for value in steps[cell])
            print(f"pass {attempt}  {cell:<10} C_s {trial[cell] * 1e15:7.2f} fF  steps at codes 0-3 {codes} deg  "
                  f"code 2 off by {errors[cell]:+.3f} deg  {per_farad * 1e-15:+.4f} deg/fF")
            trial[cell] -= errors[cell] / per_farad
        if max(abs(value) for value in errors.values()) < CLOSE_DEG:
            break

    final = cascade_steps(dict(built, **{cell: with_cs(built[cell], trial[cell]) for cell in CELLS}))
    print()
    print("drawn C_s of each half that puts the typical step at code 2 on its centre (cascade at 10 GHz, tt, 1.2 V)")
    print(f"{'cell':<11} {'now fF':>8} {'now cap_cmim':>14} {'step deg':>9} {'code 2 fF':>10} {'cap_cmim':>14} {'step deg':>9}")
    for cell in CELLS:
        print(f"{cell:<11} {drawn[cell] * 1e15:8.2f} {side(built[cell]):>14} {first[cell][2]:9.3f} "
              f"{trial[cell] * 1e15:10.2f} {side(with_cs(built[cell], trial[cell])):>14} {final[cell][2]:9.3f}")
    keep("centre", {cell: {"drawn_f": drawn[cell], "steps_deg": first[cell], "centred_f": trial[cell],
                           "centred_steps_deg": final[cell]} for cell in CELLS})


def keep(name, record):
    RECORDS.mkdir(exist_ok=True)
    (RECORDS / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")


def reach(steps, target):
    """(how far code 3's step lies below the target, how far code 0's lies above it) in units of the bank's own
    mean step; production trims a die within half a unit only while both are at least half a unit."""
    unit = -np.polyfit(range(len(steps)), steps, 1)[0]
    return (target - min(steps)) / unit, (max(steps) - target) / unit


def spread():
    """Each bit's steps at codes 0-3 on the cascade on every corner's process at 27 C and 1.2 V, with the steps at
    the corner's own temperature and supply beside them, and the reach of the bank at each."""
    netlists = read_netlists()
    found = {(corner, label): cascade_steps(netlists, corner, production)
             for corner in cellsim.CORNERS for label, production in (("27C", True), ("own", False))}
    print("steps at codes 0-3 on the cascade at 10 GHz, each corner's process at 27 C and 1.2 V, and at its own "
          "temperature and supply; reach is how far code 3 lies below and code 0 above the ideal step, in units, "
          "and must be at least 0.5 at 27 C and 1.2 V")
    for cell in CELLS:
        for (corner, label), steps in found.items():
            below, above = reach(steps[cell], TARGET[cell])
            print(f"{cell:<11} {corner:<10} {label:<4} " + " ".join(f"{value:8.3f}" for value in steps[cell])
                  + f"   reach {below:+.2f} {above:+.2f} units")
        for label in ("27C", "own"):
            centres = [found[corner, label][cell][2] for corner in cellsim.CORNERS]
            units = [-np.polyfit(range(4), found[corner, label][cell], 1)[0] for corner in cellsim.CORNERS]
            print(f"{cell:<11} {label:<4} code-2 spread {min(centres) - TARGET[cell]:+.3f} to "
                  f"{max(centres) - TARGET[cell]:+.3f} deg ({max(centres) - min(centres):.3f} deg), "
                  f"unit {min(units):.3f} to {max(units):.3f} deg a code")
    keep("spread", {f"{corner} {label}": steps for (corner, label), steps in found.items()})


if __name__ == "__main__":
    try:
        spread() if sys.argv[1:] == ["spread"] else main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"center_trim: {error}")
