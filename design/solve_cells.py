"""Arm spirals, port lines and arm capacitors of each lattice cell, solved on the spiral model at tt.

lattice90 and lattice180 are solved on their schematic netlists (`make netlists`), lattice45 on its extraction
(`signoff extract signoff/lattice45.toml lattice45`), each in its SPICE level spice/cellNN.spice with the leads
and buses that it holds. Values change only in copies in a temporary folder. The script prints the spiral
geometries for spice/cellNN.spice and the arm capacitors for the schematic (and for lattice45 the layout), and
keeps its record in design/sweeps/solve_CELL.json. The trim centre on the cascade is design/center_trim.py.
Run from the repository root:
build/venv/bin/python design/solve_cells.py [--hold-spirals] [CELL ...]
"""

import json
import math
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy.optimize import least_squares

import cellsim
import center_trim
import spiral

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import sparams  # noqa: E402
from measure import spiral as parse  # noqa: E402

HERE = ROOT / "design"
BAND = (9e9, 10e9, 11e9)
CELLS = {
    # an unbounded C_s of lattice45 went to 2.6 pF, where a trim unit of 0.6 deg would need about 220 fF; it is
    # held at a 30 um cap_cmim, the largest that Magic's generator draws. Its C_B went to the kit's least
    # cap_cmim and did nothing there (0.02 deg of step, 0.05 to 0.14 dB of match), so it was removed. Its C_x is
    # S4's Coff alone, since the least cap_cmim that the layout draws there cost 0.6 dB of match
    "lattice45": {"target": 45.0, "netlist": ROOT / "build/extracted/lattice45.spice", "cs_max": 1.355e-12,
                  "caps": ["cs"]},
    "lattice90": {"target": 90.0, "netlist": ROOT / "build/xschem/lattice90.subckt.spice"},
    "lattice180": {"target": 180.0, "netlist": ROOT / "build/xschem/lattice180.subckt.spice", "symmetric": True},
}

# spiral instances of each role, p half first
ROLES = {"ls": ("xlsp", "xlsn"), "lx": ("xlxp", "xlxn"), "line_in": ("xlcip", "xlcin"),
         "line_out": ("xlcop", "xlcon")}
# the leads in series with each arm spiral (its lead pair, a track across the core where it has one, and the core
# buses of both pins), and the core nets of its switch
ARMS = {"ls": (("xlpsp", "llsp", "lbip", "lbsp"), ("inp", "msp")),
        "lx": (("xlpxp", "llxp", "lbip", "lbxp"), ("inp", "mxp"))}

RESONANCE_HZ = 17.0e9
# a 1.14 um cap_cmim, the kit's least
LEAST_CAP_F = 2.13e-15
LEAST_SPIRAL_H = 34e-12
# off switch across an arm with its gate floating behind its rhigh, and the gate net's own wiring, from the
# arm resonance bench on the extracted lattice45
COFF_PER_UM = 0.36e-15
SPIRAL = re.compile(r"^(x\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+spiral\s+(.*)$", re.IGNORECASE | re.MULTILINE)


def spirals(level):
    """{instance: {n, w, s, d}} of a cell level's spiral lines (a level as measure.spiral.read_level gives it)."""
    found = {item.name: dict(zip(parse.GEOMETRY, item.geometry)) for item in level.spirals}
    if not all(name in found for names in ROLES.values() for name in names):
        raise ValueError(f"the level lacks a spiral of {ROLES}")
    return found


# EM elements that a spiral line may carry, each with the expression that it stands for
EM_ELEMENTS = {"l_em": "l", "c_em": "c_across", "cox_em": "c_ox", "rsub_em": "r_sub", "csub_em": "c_sub"}


def corrections(level):
    """{role: {element: EM value over its expression}} of the EM elements that a role's spirals carry, 1 where
    they carry none. While the solve moves a spiral, the ratios at its recorded geometry stand for the EM at the
    new one, which its own EM run then replaces."""
    found = {}
    for item in level.spirals:
        role = next((role for role, names in ROLES.items() if item.name == names[0]), None)
        if role is None:
            continue
        values = dict(item.parameters)
        plain = spiral.values(*item.geometry)
        found[role] = {key: values[key] / plain[expression] if key in values and plain[expression] else 1.0
                       for key, expression in EM_ELEMENTS.items()}
    return found


def inductors(level):
    """{name: (series L, capacitance across)} of a level's plain inductors and lead pairs."""
    found = {item.name: (item.henry, 0.0) for item in level.inductors}
    for pair in level.pairs:
        values = spiral.lead_pair(*pair.geometry)
        found[pair.name] = (values["l_loop"], values["c_pair"])
    return found


def lead_sum(leads, names):
    """(series L, capacitance across) of the leads of an arm that its level holds."""
    present = [leads[name] for name in names if name in leads]
    return sum(henry for henry, _ in present), sum(farad for _, farad in present)


def with_spirals(level, geometry):
    """The level with each role's two spirals set to geometry[role] = {n, w, s, d}."""
    def replace(found):
        name = found.group(1).lower()
        for role, names in ROLES.items():
            if name in names and role in geometry:
                shape = geometry[role]
                params = f"n={shape['n']:g} w={shape['w']:g} s={shape['s']:g} d={shape['d']:.2f}"
                params += "".join(f" {key}={shape[key]:.5g}" for key in parse.EM_KEYS if shape.get(key))
                return f"{found.group(1)} {found.group(2)} {found.group(3)} {found.group(4)} spiral {params}"
        return found.group(0)
    return SPIRAL.sub(replace, level)


def across(netlist, cell, nets):
    """Switch width (um) and extracted capacitance (F) between two core nets."""
    _, body = parse.subckt(netlist, cell)
    return parse.switch(body, *nets).w * 1e6, parse.coupling(body, *nets)


def shape_for(family, henries, correction=None):
    """The spiral of a family (turns, width, spacing) whose inner diameter gives an inductance, at least the
    PCell's least diameter. A role with EM elements is chosen on its expressions scaled by their ratios, and
    keeps the scaled elements."""
    turns, width, spacing = family
    correction = correction or {}
    diameter = (spiral.d_for(henries / correction.get("l_em", 1.0), turns, width, spacing)
                or spiral.d_min(turns, width, spacing))
    found = spiral.values(turns, width, spacing, diameter)
    shape = {"n": turns, "w": width, "s": spacing, "d": diameter}
    shape.update({key: found[expression] * correction[key] for key, expression in EM_ELEMENTS.items()
                  if correction.get(key, 1.0) != 1.0})
    return shape


def resonance(shape, lead, width, coupling):
    """Parallel resonance of an arm spiral and its leads with the off switch and the wiring across it."""
    found = spiral.values(shape["n"], shape["w"], shape["s"], shape["d"], l_em=shape.get("l_em"),
                          c_em=shape.get("c_em"))
    henry, pair = lead
    capacitance = found["c_across"] + pair + COFF_PER_UM * width + coupling
    return 1 / (2 * math.pi * math.sqrt((found["l"] + henry) * capacitance))


def evaluate(cell, level, netlist, corner="tt", code=2, vdd=None):
    """Step, match, loss and Sdd21 of the cell level in state A and state B at one trim code over the band, at
    the corner's supply or at vdd."""
    with tempfile.TemporaryDirectory(prefix="solve") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(cellsim.SPICEINIT)
        (folder / "core.spice").write_text(netlist)
        (folder / "level.spice").write_text(level)
        name = f"cell{cell.removeprefix('lattice')}"
        lines = [f"solve {cell}", cellsim.header(corner, vdd, models="spiral.lib"), ".include core.spice",
                 ".include level.spice", "vdrv vdrv 0 {vdd}"]
        for index, state in enumerate("AB"):
            ports = [f"p{4 * index + n}" for n in range(1, 5)]
            lines += [f"vp{4 * index + n} p{4 * index + n} 0 dc 0 ac 1 portnum {4 * index + n} z0 50"
                      for n in range(1, 5)]
            enable = ("vdrv 0" if state == "A" else "0 vdrv")
            trim = f"{'vdrv' if code & 1 else '0'} {'vdrv' if code & 2 else '0'}"
            lines.append(f"x{state} {' '.join(ports)} {enable} {trim} vdrv 0 {name}")
        wanted = [f"S_{4 * index + a}_{4 * index + b}" for index in range(2) for a in range(1, 5) for b in range(1, 5)]
        lines += [".control", f"sp lin {len(BAND)} {BAND[0]} {BAND[-1]} 0",
                  f"wrdata s0.txt {' '.join(wanted[:16])}", f"wrdata s1.txt {' '.join(wanted[16:])}",
                  ".endc", ".end", ""]
        (folder / "solve.sp").write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "solve.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)", done.stdout + done.stderr):
            raise RuntimeError(f"ngspice failed on {cell}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
        states = {}
        for index, state in enumerate("AB"):
            table = np.loadtxt(folder / f"s{index}.txt").reshape(len(BAND), -1)
            states[state] = sparams.mixed_mode((table[:, 1::3] + 1j * table[:, 2::3]).reshape(len(BAND), 4, 4))
    a, b = states["A"], states["B"]
    return {
        "step": np.degrees(np.angle(b["sdd21"] / a["sdd21"])),
        "loss_a": -20 * np.log10(abs(a["sdd21"])), "loss_b": -20 * np.log10(abs(b["sdd21"])),
        "match": 20 * np.log10(np.max([abs(a["sdd11"]), abs(a["sdd22"]), abs(b["sdd11"]), abs(b["sdd22"])], axis=0)),
        "sdd21": {"A": a["sdd21"], "B": b["sdd21"]},
    }


def solve(cell, level, netlist, evaluations=20, verbose=True, hold_spirals=False):
    plan = dict(CELLS[cell], **({"roles": ()} if hold_spirals else {}))
    parsed = parse.read_level(level)
    shapes = spirals(parsed)
    leads = inductors(parsed)
    roles = list(plan.get("roles", ["ls", "line_in", "line_out"] if plan.get("symmetric") else
                                    ["ls", "lx", "line_in", "line_out"]))
    caps = list(plan.get("caps", ["cs"] if plan.get("symmetric") else ["cs", "cx", "cb"]))
    held = {role: {**shapes[names[0]], **{key: value for key, value in dict(item.parameters).items()
                                          if key in parse.EM_KEYS}}
            for role, names in ROLES.items() for item in parsed.spirals if item.name == names[0]}

    # each role moves within the family of its present spiral: turns, width and spacing stay, d moves
    families = {role: (shape["n"], shape["w"], shape["s"]) for role, shape in held.items()}
    offset = center_trim.drawn_cs(netlist, "cx") - center_trim.drawn_cs(netlist, "cs") if plan.get("symmetric") else 0.0
    scales = corrections(parsed)
    inductance = {role: spiral.values(**{key: shapes[ROLES[role][0]][key] for key in "nwsd"})["l"] * scales[role]["l_em"]
                  for role in roles}
    # variables are one plus the log of each value over its start: scipy takes its finite-difference step
    # relative to the variable, so this gives each value a step of about 2%
    start = np.array([inductance[role] for role in roles] + [center_trim.drawn_cs(netlist, cap) for cap in caps])
    arms = {arm: across(netlist, cell, nets) for arm, (_, nets) in ARMS.items()}

    def unpack(x):
        values = start * np.exp(x - 1)
        geometry = {role: shape_for(families[role], henries, scales[role]) for role, henries in zip(roles, values)}
        geometry = {**{role: shape for role, shape in held.items() if role not in roles}, **geometry}
        if plan.get("symmetric"):
            geometry["lx"] = dict(geometry["ls"])
        trial = netlist
        for cap, farads in zip(caps, values[len(roles):]):
            trial = center_trim.with_cs(trial, farads, cap)
        if plan.get("symmetric"):
            trial = center_trim.with_cs(trial, values[len(roles)] + offset, "cx")
        return geometry, trial

    def residuals(x):
        geometry, trial = unpack(x)
        got = evaluate(cell, with_spirals(level, geometry), trial)
        step = (got["step"] - plan["target"] + 180) % 360 - 180
        out = list(step / 0.5) + list(10 ** (got["match"] / 20) / 0.05)
        out.append((got["loss_a"][1] - got["loss_b"][1]) / 0.3)
        for arm, (lead, _) in ARMS.items():
            width, coupling = arms[arm]
            hertz = resonance(geometry[arm], lead_sum(leads, lead), width, coupling)
            out.append(max(0.0, RESONANCE_HZ - hertz) / 0.2e9)
        if verbose:
            print(cell, " ".join(f"{role} {henries * 1e9:.3f}n" for role, henries in zip(roles, start * np.exp(x - 1))),
                  " ".join(f"{cap} {center_trim.drawn_cs(trial, cap) * 1e15:.1f}f" for cap in caps),
                  "step", step.round(2), "match", got["match"].round(1),
                  "loss", got["loss_a"][1].round(2), got["loss_b"][1].round(2), flush=True)
        return out

    # the least cap_cmim and the least spiral bound the search
    least_cap = plan.get("least_cap", LEAST_CAP_F)
    lower = 1 + np.log(np.array([LEAST_SPIRAL_H] * len(roles) + [least_cap] * len(caps)) / start)
    upper = np.full(len(start), np.inf)
    if "cs_max" in plan:
        upper[len(roles)] = 1 + np.log(plan["cs_max"] / start[len(roles)])
    result = least_squares(residuals, np.maximum(1.0, lower + 1e-3), bounds=(lower, upper), diff_step=0.02,
                           max_nfev=evaluations, x_scale=0.3)
    geometry, trial = unpack(result.x)
    got = evaluate(cell, with_spirals(level, geometry), trial)
    drawn_caps = ("cs", "cx") if plan.get("symmetric") else tuple(caps)
    sizes = {cap: next(iter(center_trim.arm_caps(trial, cap).values())) for cap in drawn_caps}
    record = {
        "cell": cell, "spirals": geometry,
        "caps_f": {cap: center_trim.drawn_cs(trial, cap) for cap in drawn_caps},
        "caps_side_um": {cap: math.sqrt(width * length) * 1e6 for cap, (width, length, _) in sizes.items()},
        "resonance_ghz": {arm: resonance(geometry[arm], lead_sum(leads, lead), *arms[arm]) / 1e9
                          for arm, (lead, _) in ARMS.items()},
        "inductance_nh": {role: spiral.values(shape["n"], shape["w"], shape["s"], shape["d"], l_em=shape.get("l_em"),
                                              c_em=shape.get("c_em"))["l"] * 1e9 for role, shape in geometry.items()},
        "figures": {key: np.round(value, 3).tolist() for key, value in got.items() if key != "sdd21"},
    }
    return record


def netlist_text(path):
    """A cell's subcircuit netlist without its .end, to include in a deck."""
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make netlists, and signoff extract for lattice45")
    return "\n".join(line for line in path.read_text().splitlines() if line.strip().lower() != ".end")


def inputs(cell):
    """(SPICE level, netlist without its .end) of a cell, as the solve reads them."""
    netlist = netlist_text(CELLS[cell]["netlist"])
    return (ROOT / "spice" / f"cell{cell.removeprefix('lattice')}.spice").read_text(), netlist


def main(chosen, hold_spirals=False):
    read = {cell: inputs(cell) for cell in chosen}
    with ProcessPoolExecutor(max_workers=3) as pool:
        jobs = {cell: pool.submit(solve, cell, *read[cell], hold_spirals=hold_spirals) for cell in chosen}
        records = {cell: job.result() for cell, job in jobs.items()}
    (HERE / "sweeps").mkdir(exist_ok=True)
    for cell, record in records.items():
        (HERE / "sweeps" / f"solve_{cell}.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
        print(f"\n{cell}")
        for role, shape in record["spirals"].items():
            predicted = "".join(f" {key}={shape[key]:.4g}" for key in parse.EM_KEYS if shape.get(key))
            print(f"  {role:<9} n={shape['n']:g} w={shape['w']:g} s={shape['s']:g} d={shape['d']:.2f}{predicted}  "
                  f"{record['inductance_nh'][role]:.3f} nH")
        for cap, farads in record["caps_f"].items():
            print(f"  {cap:<9} {farads * 1e15:.1f} fF, cap_cmim {record['caps_side_um'][cap]:.2f} um square")
        for arm, hertz in record["resonance_ghz"].items():
            print(f"  {arm} arm resonance {hertz:.1f} GHz")
        figures = record["figures"]
        print(f"  step {figures['step']} deg, match {figures['match']} dB, loss A {figures['loss_a']} B {figures['loss_b']} dB")


if __name__ == "__main__":
    try:
        # --hold-spirals keeps every spiral at the geometry whose EM elements it carries, and solves the caps
        hold = "--hold-spirals" in sys.argv
        main([cell for cell in sys.argv[1:] if cell != "--hold-spirals"] or list(CELLS), hold)
    except (RuntimeError, ValueError, parse.MeasureError) as error:
        sys.exit(f"solve_cells: {error}")
