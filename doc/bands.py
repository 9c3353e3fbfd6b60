"""Prints doc/bands.md from what `make bands` kept in build/bands.

Usage, from the repository root: build/venv/bin/python doc/bands.py [build/bands]
"""

import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "design/bands.toml"
BENCH = "bands"
CELLS = ("45", "90", "180")
LATTICES = tuple(f"lattice{cell}" for cell in CELLS)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
BAND_FIGURES = ("low_c", "high_c", *(f"code_{cell}" for cell in CELLS), "rms_low_deg", "rms_high_deg",
                "rms_low_held_deg", "rms_high_held_deg")


class BandsError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise BandsError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BandsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BandsError(f"{where}: '{text}' is not finite")
    return value


def code(text, where):
    if not re.fullmatch(r"[0-3]", text):
        raise BandsError(f"{where}: '{text}' is not a trim code 0 to 3")
    return int(text)


def corners(config):
    """The corners that the configuration itself adds, in its order, with their process and passives."""
    try:
        found = tomllib.loads(read(config)).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise BandsError(f"{config}: {error}") from None
    if not found:
        raise BandsError(f"{config} adds no corner")
    if any("name" not in corner or "process" not in corner for corner in found):
        raise BandsError(f"{config}: a corner has no name or no process")
    return [{"name": corner["name"], "process": corner["process"], "passives": corner.get("res", "typical")}
            for corner in found]


def figures(text, where):
    """{name: text} of a command log, in which every line must be one figure."""
    found = {}
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise BandsError(f"{where} line {index} is not a figure: {line!r}")
        if match[1] in found:
            raise BandsError(f"{where} gives {match[1]} twice")
        found[match[1]] = match[2]
    return found


def bands_of(found, where):
    """The 27 C codes and each band, in the order that the bench printed them."""
    def get(name):
        if name not in found:
            raise BandsError(f"{where} does not give {name}")
        return found[name]

    if number(get("seed"), f"{where} seed") != 0:
        raise BandsError(f"{where} ran mismatch sample {found['seed']}, not the nominal one")
    held = tuple(code(get(f"held_code_{cell}"), f"{where} held_code_{cell}") for cell in CELLS)
    names = [name.removesuffix("_low_c") for name in found if name.endswith("_low_c")]
    if not names:
        raise BandsError(f"{where} gives no band")
    bands = []
    for name in names:
        values = {key: get(f"{name}_{key}") for key in BAND_FIGURES}
        band = {"name": name, "codes": tuple(code(values[f"code_{cell}"], f"{where} {name}_code_{cell}")
                                             for cell in CELLS)}
        for key in BAND_FIGURES:
            if not key.startswith("code_"):
                band[key] = number(values[key], f"{where} {name}_{key}")
        if not band["low_c"] < band["high_c"]:
            raise BandsError(f"{where}: band {name}'s high end is not above its low end")
        if any(band[key] < 0 for key in BAND_FIGURES if key.startswith("rms_")):
            raise BandsError(f"{where}: band {name} has a negative rms error")
        # the 27 C set is one of those the bench weighs, so a band set worse at both ends means a wrong pick
        if band["rms_low_deg"] > band["rms_low_held_deg"] and band["rms_high_deg"] > band["rms_high_held_deg"]:
            raise BandsError(f"{where}: band {name}'s codes are worse than the 27 C codes at both ends")
        bands.append(band)
    return held, bands


def design_state(folder):
    """Date, commit, change hash and changed paths at the start and the end of the runs."""
    states = []
    for name in ("state", "state.end"):
        lines = read(folder / name).splitlines()
        if len(lines) < 3 or not all(re.fullmatch(r"[0-9a-f]{40}", line) for line in lines[1:3]):
            raise BandsError(f"{folder / name} does not hold a date, a commit and a change hash")
        states.append({"date": lines[0], "commit": lines[1], "changes": lines[2], "paths": lines[3:]})
    return states


def netlists(folder):
    """Lattice cells simulated from their schematic and those simulated from their extraction. signoff names a
    schematic netlist CELL.schematic.spice and an extracted one CELL.spice."""
    schematic, extracted = [], []
    for cell in LATTICES:
        found = [kind for kind, name in ((schematic, f"{cell}.schematic.spice"), (extracted, f"{cell}.spice"))
                 if (folder / name).is_file()]
        if len(found) != 1:
            raise BandsError(f"{folder} holds {len(found)} netlists of {cell}, not one")
        found[0].append(cell)
    return schematic, extracted


def listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def temperature(value):
    return f"{value:g}"


def codes_text(codes):
    return ", ".join(str(code) for code in codes)


def table(heads, lines):
    return "\n".join(["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads),
                      *("| " + " | ".join(line) + " |" for line in lines)])


def report(folder, config=CONFIG):
    status = read(folder / "exit").strip()
    if status != "0":
        raise BandsError(f"signoff sim exited with {status or 'nothing'}; see {folder / 'sim.log'}")
    start, end = design_state(folder)
    if read(folder / "spice") != read(folder / "spice.end"):
        raise BandsError("spice/ changed while the runs were made, so the corners may be on different designs; "
                         "run again")
    if not read(folder / "spice").strip():
        raise BandsError(f"{folder / 'spice'} lists no file of spice/")
    schematic, extracted = netlists(folder / "sim" / "netlists")

    lines = []
    for corner in corners(config):
        where = folder / "sim" / "spec" / BENCH / corner["name"] / "command.log"
        held, bands = bands_of(figures(read(where), where), where)
        process = corner["process"] if corner["passives"] == "typical" else f"{corner['process']}, {corner['passives']}"
        for band in bands:
            lines.append([process, f"{temperature(band['low_c'])} to {temperature(band['high_c'])}",
                          codes_text(band["codes"]), codes_text(held),
                          *(f"{band[key]:.2f}" for key in ("rms_low_deg", "rms_high_deg", "rms_low_held_deg",
                                                          "rms_high_held_deg"))])

    run = f"from `make bands` started on {start['date']} at commit {start['commit'][:12]}"
    if start["paths"]:
        run += ", with uncommitted changes to " + ", ".join(path[3:] for path in start["paths"])
    text = [f"<!-- generated by doc/bands.py {run}; do not edit -->", "", "# Trim codes by temperature band", ""]

    about = ("The trim pins are static, so a system may store one code set for each temperature band and apply the "
             "set of the band it is in. The rms phase error is the worst over 9 to 11 GHz of the rms error of the "
             "seven non-reference states, at 1.2 V and at one end of the band. A band's codes are the set, of all "
             "64, whose rms error at the worse of the band's two ends is least on the model's tables. Each band "
             "is given with its own codes and with the single code set that the production procedure finds at "
             "27 C and 1.2 V. Each process is at its nominal mismatch sample, with the passives at the corner "
             "named beside it. Codes are given in the order trim45, trim90, trim180.")
    if not extracted:
        source = "The tables were made from the schematics of the lattice cells."
    elif not schematic:
        source = "The tables were made from the extracted lattice cells."
    else:
        source = f"The tables were made from {listed(extracted)} extracted and {listed(schematic)} as schematics."
    note = []
    if (start["commit"], start["changes"]) != (end["commit"], end["changes"]):
        note = ["", f"Tracked files changed while the runs were made (they ended on {end['date']}), so a figure "
                "may come from a state between the two."]
    heads = ["Process", "Band (C)", "Band codes", "27 C codes", "Low end, band codes (deg)",
             "High end, band codes (deg)", "Low end, 27 C codes (deg)", "High end, 27 C codes (deg)"]
    return "\n".join([*text, about, "", source, *note, "", table(heads, lines)]) + "\n"


def main(arguments):
    folder = pathlib.Path(arguments[0]) if arguments else ROOT / "build/bands"
    try:
        sys.stdout.write(report(folder))
    except (BandsError, OSError) as error:
        sys.exit(f"bands: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
