"""Each cell's phase change over the supply range at slow_hot, as its switches are scaled, for the per-cell
supply rows. The cells run alone with their SPICE levels, lattice45 on its schematic netlist so that its
switches can be scaled; the trim code is 2 in both states. Run from the repository root:
build/venv/bin/python design/supply_widths.py [CELL ...]
"""

import json
import re
import sys

import numpy as np

import solve_cells

SUPPLIES = (1.08, 1.32)
# (switches scaled, scale): all four switches of each half, or the series pair S1 and S2 alone
VARIANTS = (("all", 0.75), ("all", 1.0), ("all", 1.25), ("all", 1.5), ("series", 2.0))
CORNER = "slow_hot"
SWITCHES = {"all": re.compile(r"(?m)^(XS[1-4][pn]\s.*\bsg13_lv_nmos\s+w=)([0-9.]+)u"),
            "series": re.compile(r"(?m)^(XS[12][pn]\s.*\bsg13_lv_nmos\s+w=)([0-9.]+)u")}


def scaled(netlist, which, scale):
    return SWITCHES[which].sub(lambda found: f"{found.group(1)}{float(found.group(2)) * scale:.4g}u", netlist)


def supply_change(cell, level, netlist):
    """Largest phase change of either state over 9-11 GHz between the ends of the supply range, deg, with the
    cell's match and loss at 1.2 V beside it."""
    low, high = (solve_cells.evaluate(cell, level, netlist, CORNER, vdd=volts) for volts in SUPPLIES)
    change = max(solve_cells.sparams.phase_change(low["sdd21"][state], high["sdd21"][state]) for state in "AB")
    middle = solve_cells.evaluate(cell, level, netlist, CORNER, vdd=1.2)
    return change, float(np.max(middle["match"])), float(np.max([middle["loss_a"], middle["loss_b"]]))


def main(cells):
    found = {}
    for cell in cells:
        level, netlist = solve_cells.inputs(cell)
        if cell == "lattice45":
            netlist = solve_cells.netlist_text(solve_cells.ROOT / "build/xschem/lattice45.subckt.spice")
        for which, scale in VARIANTS:
            change, match, loss = supply_change(cell, level, scaled(netlist, which, scale))
            found[f"{cell} {which} {scale:g}"] = {"change_deg": change, "match_db": match, "loss_db": loss}
            print(f"{cell:<10} {which:<6} switches x{scale:<5g} supply change {change:6.3f} deg  match {match:6.1f} dB  "
                  f"loss {loss:5.2f} dB", flush=True)
    (solve_cells.HERE / "sweeps" / "supply_widths.json").write_text(json.dumps(found, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:] or list(solve_cells.CELLS))
