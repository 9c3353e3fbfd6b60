"""Writes xschem/lattice45.sch, lattice90.sch and lattice180.sch from design/lattice_sizes.json."""

import json
from pathlib import Path

import lattice_cell
from schematic import Device, write_schematic

ROOT = Path(__file__).resolve().parent.parent


def main():
    sizes = json.loads((ROOT / "design/lattice_sizes.json").read_text())
    for cell in ("lattice45", "lattice90", "lattice180"):
        parts = [Device(one["name"], one["kind"], one["pins"], one["params"], one["note"])
                 for one in lattice_cell.devices(sizes[cell])]
        write_schematic(ROOT / "xschem" / f"{cell}.sch", cell, lattice_cell.PORTS, parts)


if __name__ == "__main__":
    main()
