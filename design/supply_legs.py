"""lattice45's step over the supply range at slow_hot as its supply legs are scaled, for the supply row and the
per-cell supply row. The cell runs alone in its SPICE level on its extraction (`signoff extract
signoff/lattice45.toml lattice45`); each variant scales the legs' caps or switches in a copy, or takes the legs
out, and C_s is centred again on the cell alone at 10 GHz, tt, code 2. The record is design/sweeps/supply_legs.json.
Run from the repository root: build/venv/bin/python design/supply_legs.py
"""

import json
import re
import sys

import numpy as np

import center_trim
import solve_cells

SUPPLIES = (1.08, 1.32)
CORNER = "slow_hot"
CODES = (0, 1, 2, 3)
# the drawn legs, none, and the legs' cap or switch scaled
VARIANTS = (("drawn", 1.0, 1.0), ("none", 0.0, 0.0), ("cap", 1.4, 1.0), ("switch", 1.0, 0.67), ("both", 1.4, 1.5))
LEG_CAP = re.compile(r"^(X\S+ ms[pn] (\S+) cap_cmim l=)([0-9.]+)u( w=28u.*)$", re.MULTILINE)


def scaled(netlist, cap, switch):
    """The netlist with each supply leg's cap height and switch width scaled; a zero cap takes the legs out."""
    inner = {found.group(2) for found in LEG_CAP.finditer(netlist)}
    if len(inner) != 2:
        raise SystemExit(f"expected one supply leg a half, found inner nodes {sorted(inner)}")
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        on_leg = bool(words) and words[0].startswith("X") and bool(inner & set(words[1:4]))
        if on_leg and cap == 0:
            continue
        if on_leg and "sg13_lv_nmos" in words:
            line = re.sub(r"\b(w=)([0-9.]+)u", lambda found: f"{found.group(1)}{float(found.group(2)) * switch:.4g}u", line)
            line = re.sub(r"\b(ad|as)=([0-9.]+)p", lambda found: f"{found.group(1)}={float(found.group(2)) * switch:.4g}p",
                          line)
        lines.append(line)
    text = "\n".join(lines)
    if cap:
        text = LEG_CAP.sub(lambda found: f"{found.group(1)}{float(found.group(3)) * cap:.4g}u{found.group(4)}", text)
    return text


def step(level, netlist, corner, code, vdd=None):
    return solve_cells.evaluate("lattice45", level, netlist, corner, code=code, vdd=vdd)


def centred(level, netlist, target):
    """The netlist with C_s set for the 10 GHz step at code 2, tt, on the cell alone."""
    farads = center_trim.drawn_cs(netlist, "cs")
    error = step(level, netlist, "tt", 2)["step"][1] - target
    for _ in range(6):
        nudged = center_trim.with_cs(netlist, farads * 1.02, "cs")
        slope = (step(level, nudged, "tt", 2)["step"][1] - target - error) / (0.02 * farads)
        farads = max(farads - error / slope, 0.2 * farads)
        error = step(level, center_trim.with_cs(netlist, farads, "cs"), "tt", 2)["step"][1] - target
        if abs(error) < 0.02:
            break
    return center_trim.with_cs(netlist, farads, "cs")


def survey(level, netlist):
    """Largest change of the step over 9-11 GHz and the supply range at slow_hot, each code, with the cell's
    match and its 10 GHz trim unit at tt."""
    changes = {}
    for code in CODES:
        low, high = (step(level, netlist, CORNER, code, vdd=volts)["step"] for volts in SUPPLIES)
        changes[code] = float(np.max(np.abs(high - low)))
    typical = [step(level, netlist, "tt", code) for code in CODES]
    unit = -np.polyfit(CODES, [found["step"][1] for found in typical], 1)[0]
    return changes, float(np.max(typical[2]["match"])), float(unit)


def main():
    level, netlist = solve_cells.inputs("lattice45")
    target = step(level, netlist, "tt", 2)["step"][1]
    found = {}
    for name, cap, switch in VARIANTS:
        trial = centred(level, scaled(netlist, cap, switch), target)
        changes, match, unit = survey(level, trial)
        found[name] = {"cap_scale": cap, "switch_scale": switch, "c_s_f": center_trim.drawn_cs(trial, "cs"),
                       "step_change_deg": changes, "match_db": match, "unit_deg": unit}
        print(f"{name:<7} cap x{cap:<4g} switch x{switch:<5g} C_s {found[name]['c_s_f'] * 1e15:6.1f} fF  step change "
              + " ".join(f"{changes[code]:.3f}" for code in CODES)
              + f" deg at codes 0-3  match {match:6.2f} dB  unit {unit:.3f} deg", flush=True)
    (solve_cells.HERE / "sweeps" / "supply_legs.json").write_text(json.dumps(found, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"supply_legs: {error}")
