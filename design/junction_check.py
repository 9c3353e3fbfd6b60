"""lattice45 alone at tt with and without switch junction areas: the port-node load that the lines absorb.

Takes lattice45 from the last sizing record (design/sweeps/sizes.json), prints the match and step of both
cases and keeps them in design/sweeps/junctions.json. Run from the repository root.
"""

import json
import pathlib
import re

import numpy as np

import lattice_cell
import optimize

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCIES = np.linspace(9e9, 11e9, 5)


def without_junctions(text):
    # a given area is taken as it is; 1e-18 m2 leaves the junctions out
    return re.sub(r"(sg13_lv_nmos w=\S+ l=\S+ ng=\S+)", r"\1 as=1e-18 ad=1e-18 ps=1e-9 pd=1e-9", text)


def main():
    size = json.loads((HERE / "sweeps" / "sizes.json").read_text())["lattice45"]
    record = {}
    plain = lattice_cell.subckt
    for name, change in (("with_junctions", None), ("without_junctions", without_junctions)):
        lattice_cell.subckt = plain if change is None else (lambda cell, values: change(plain(cell, values)))
        got = optimize.evaluate("lattice45", size, size["lc"], frequencies=FREQUENCIES)
        record[name] = {"match_db": np.round(got["match"], 2).tolist(), "step_deg": np.round(got["step"], 2).tolist()}
        print(name, record[name])
    lattice_cell.subckt = plain
    (HERE / "sweeps" / "junctions.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    main()
