"""Prints the results tables from a signoff run of signoff/riblattice.toml.

Usage, from the repository root: build/venv/bin/python doc/results.py build/signoff/riblattice [--datasheet]
The plain form prints the README's table (every row, its limit, the worst figure at each corner); --datasheet
prints the datasheet's table of the worst, typical and best figures over the corners with their source.
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
SOURCES = {
    "model": "model (tables from extracted lattice45 and schematic)",
    "logic": "RTL in Icarus",
    "flow": "routed layout (stock flow)",
}
CASCADE = "extracted lattice45 and schematic"
# benches that run once, whatever the corner
ONCE = {"logic": "none (RTL)", "flow": "the flow's own"}


def rows():
    found = []
    for name in ("signoff/riblattice.limits.toml", "signoff/riblattice.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    words = []
    if "min" in row:
        words.append(f">= {row['min']:g}")
    if "max" in row:
        words.append(f"<= {row['max']:g}")
    return " and ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    """Distance inside the limit, negative when missed; 0 for a row with no limit."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides, default=0.0)


def within(row, value):
    return margin(row, value) >= 0


def read_values(folder):
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return values


def datasheet(folder):
    """Min, typical (tt, nominal seed) and max of each row of the specification over the corners and samples."""
    values = read_values(folder)
    locked = tomllib.loads((ROOT / "signoff/riblattice.limits.toml").read_text()).get("spec", [])
    print("| Parameter | Limit | Min | Typ | Max | Corners | Source |")
    print("|---|---|---|---|---|---|---|")
    for row in locked:
        measured = values.get(row["name"], {})
        every = [value for found in measured.values() for value in found]
        if not every:
            continue
        typical = measured.get("tt") if "samples" not in row else None
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, CASCADE)
        cells = [f"{min(every):.3g}", "" if not typical else f"{typical[0]:.3g}", f"{max(every):.3g}"]
        corners = ONCE.get(bench, ", ".join(corner for corner in CORNERS if corner in measured))
        print(f"| {row.get('about', row['name'])} | {limit(row)} | " + " | ".join(cells) + f" | {corners} | {source} |")


def main(folder):
    values = read_values(folder)
    pending = {line.split()[0].rsplit(":", 1)[-1] for line in (ROOT / "signoff/pending").read_text().split("\n")
               if line.startswith("riblattice:spec:")}

    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows():
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            found = measured.get(corner)
            if not found:
                cells.append("")
                continue
            worst = min(found, key=lambda value: margin(row, value))
            cells.append(f"{worst:.3g}" + f" ({len(found)} samples)" * (len(found) > 1))
        every = [value for found in measured.values() for value in found]
        if not every:
            status = "not built, pending" if row["name"] in pending else "not measured"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if all(within(row, value) for value in every) else "missed")
        elif all(within(row, value) for value in every):
            status = "met"
        else:
            status = "missed, pending" if row["name"] in pending else "missed"
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")


if __name__ == "__main__":
    if sys.argv[2:] == ["--datasheet"]:
        datasheet(pathlib.Path(sys.argv[1]))
    else:
        main(pathlib.Path(sys.argv[1]))
