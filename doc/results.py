"""Prints the README's results table from a signoff run: every row, its limit, the worst figure at each corner.

Usage, from the repository root: build/venv/bin/python doc/results.py build/signoff/riblattice
"""

import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")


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


def main(folder):
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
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
    main(pathlib.Path(sys.argv[1]))
