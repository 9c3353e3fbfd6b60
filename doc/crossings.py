"""Prints the table of doc/crossings.rst from what `make crossings` kept in build/crossings.

Usage, from the repository root: build/venv/bin/python doc/crossings.py [build/crossings]
"""

import csv
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from results import limit, margin  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "design/crossings.toml"
PENDING = ROOT / "signoff/pending"
HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICT = re.compile(r"^row (\w+), ([^:]+)")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class CrossingsError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CrossingsError(f"{where}: '{text}' is not a number") from None


def config_rows(path):
    """Every row of the configuration and of the files it includes, by name."""
    found = {}
    data = tomllib.loads(read(path))
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        found.update(config_rows(ROOT / name))
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def pending_rows(path):
    return {line.split()[0].rsplit(":", 1)[-1] for line in read(path).splitlines()
            if line.startswith("riblattice:spec:")}


def design_state(folder):
    """Date, commit, a hash of the tracked changes and the changed paths, from `make crossings`."""
    states = []
    for name in ("state", "state.end"):
        lines = read(folder / name).splitlines()
        if len(lines) < 3 or not all(re.fullmatch(r"[0-9a-f]{40}", line) for line in lines[1:3]):
            raise CrossingsError(f"{folder / name} does not hold a date, a commit and a change hash")
        states.append({"date": lines[0], "commit": lines[1], "changes": lines[2:], "paths": lines[3:]})
    return states


def figures(log, bench, crossing, kept):
    """The figures signoff printed for the run, in order, or None when it printed an error there.

    signoff cuts a long line short ("... and 9 more"). The whole list then comes from the bench's own
    command.log, which must agree with every figure that signoff did print.
    """
    line = next((line for line in log.splitlines() if line.startswith(f"{bench} {crossing}: ")), None)
    if line is None:
        return None
    items = line.split(": ", 1)[1].split(", ")
    cut = re.fullmatch(r"(.*) and (\d+) more", items[-1])
    if cut:
        items[-1] = cut[1]
    found = [FIGURE.match(item) for item in items]
    if not all(found):
        return None
    shown = [(match[1], match[2]) for match in found]
    if not cut:
        return shown

    full = re.findall(r"(?m)^(\w+) = (\S+)$", read(kept / "command.log"))
    agree = len(full) == len(shown) + int(cut[2]) and all(
        name == full_name and math.isclose(number(text, kept), number(full_text, kept), rel_tol=1e-4)
        for (name, text), (full_name, full_text) in zip(shown, full))
    if not agree:
        raise CrossingsError(f"{kept / 'command.log'} does not hold the figures that signoff printed")
    return full


def values(path, crossing):
    """Row values of one run from signoff's values.csv: {row: [values]}."""
    reader = csv.reader(read(path).splitlines())
    if next(reader, None) != HEADER:
        raise CrossingsError(f"{path} does not start with the header {','.join(HEADER)}")
    found = {}
    for entry in reader:
        if len(entry) != len(HEADER) or entry[1].split()[:1] != [crossing]:
            raise CrossingsError(f"{path}: line {reader.line_num} is not a row at {crossing}")
        found.setdefault(entry[0], []).append(number(entry[2], f"{path} line {reader.line_num}"))
    return found


def extracted(path):
    """Cells of the run that were not simulated from their schematic, with the first line of their netlist.

    Each line of the file is a netlist's name and its first line. signoff names a schematic netlist
    CELL.schematic.spice and an extracted one CELL.spice.
    """
    lines = read(path).splitlines()
    if not lines or any(not re.fullmatch(r"[\w.]+\.spice .*", line) for line in lines):
        raise CrossingsError(f"{path} does not list the run's netlists")
    return {name.removesuffix(".spice"): first.lstrip("* ") for name, first in (line.split(" ", 1) for line in lines)
            if not name.endswith(".schematic.spice")}


def shown_path(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def read_run(folder, bench, crossing, rows):
    kept = folder / f"{bench}.{crossing}"
    status = read(kept / "exit").strip()
    if not re.fullmatch(r"\d+", status):
        raise CrossingsError(f"{kept / 'exit'} holds '{status}', not an exit status")
    log = read(kept / "sim.log")
    run = {"bench": bench, "crossing": crossing, "status": int(status), "log": kept / "sim.log", "extracted": {}}

    verdicts = {match[1]: match[2].strip() for match in map(VERDICT.match, log.splitlines()) if match}
    printed = figures(log, bench, crossing, kept)
    unjudged = [name for name, verdict in verdicts.items() if not verdict.startswith(("met ", "missed "))]
    missed = any(verdict.startswith("missed ") for verdict in verdicts.values())
    if printed is None and run["status"] == 0:
        raise CrossingsError(f"{kept / 'sim.log'} holds no line of figures for an exit status of 0")
    if printed is None or unjudged or run["status"] not in (0, 1) or run["status"] == 1 and not missed:
        problem = next((line for line in log.splitlines() if line.startswith(f"{bench} {crossing}: ")), "")
        problem = problem.split(": ", 1)[1] if problem else "no figures printed"
        run["failure"] = f"{problem} (rows left unjudged: {', '.join(unjudged)})" if unjudged else problem
        return run

    run["extracted"] = extracted(kept / "netlists")
    measured = values(kept / "values.csv", crossing)
    if set(measured) != set(verdicts):
        raise CrossingsError(f"{kept}: values.csv and sim.log judge different rows")
    unknown = set(measured) - set(rows)
    if unknown:
        raise CrossingsError(f"{kept}: rows {', '.join(sorted(unknown))} are not in the configuration")
    for name, text in printed:
        number(text, f"{kept / 'sim.log'} figure {name}")
    run.update(figures=printed, measured=measured, verdicts=verdicts)
    return run


def shown(text):
    return text if re.fullmatch(r"-?\d+", text) else f"{float(text):.4g}"


def status_of(row, verdicts, crossings, pending, failed):
    """signoff's verdicts over the crossings in a few words, with what the row's own entry adds.

    signoff's own words on the netlist ("on the schematic") are left out, since it says so with lattice45
    extracted too. The text above the table names the netlists from the run folders instead.
    """
    missed = [crossing for verdict, crossing in verdicts if verdict.startswith("missed ")]
    if missed and len(missed) == len(verdicts) > 1:
        words = ["missed at every crossing"]
    else:
        words = ["missed at " + ", ".join(missed) if missed else "met"]
    if row.get("stretch"):
        words.append("stretch")
    if row.get("corners") and any(crossing not in row["corners"] for crossing in crossings):
        words.append(f"held at {', '.join(row['corners'])} only")
    if row["name"] in pending:
        words.append("pending")
    if failed:
        words.append("not measured at " + ", ".join(failed))
    return ", ".join(words)


def bench_lines(runs, rows, pending, crossings):
    """Table lines of one bench: a figure with no row, or one line for each row that judges the figure."""
    bench = runs[0]["bench"]
    by_crossing = {run["crossing"]: run for run in runs}
    failed = [crossing for crossing in crossings if "failure" in by_crossing.get(crossing, {})]
    names = list(dict.fromkeys(name for run in runs for name, _ in run.get("figures", []))) or [""]
    lines = []
    for name in names:
        judging = [row for row in rows.values() if row.get("figure") == f"{bench}.{name}"
                   and any(row["name"] in run.get("measured", {}) for run in runs)]
        for row in judging or [None]:
            cells, margins, verdicts = [], [], []
            for crossing in crossings:
                run = by_crossing.get(crossing)
                if run is None:
                    cells.append("")
                elif "failure" in run:
                    cells.append("failed")
                elif row is None:
                    cells.append(shown(dict(run["figures"])[name]) if name in dict(run["figures"]) else "")
                elif row["name"] not in run["measured"]:
                    cells.append("")
                else:
                    found = run["measured"][row["name"]]
                    worst = min(found, key=lambda value: margin(row, value))
                    cells.append(f"{worst:.4g}" + (f" (worst of {len(found)})" if len(found) > 1 else ""))
                    margins.append((margin(row, worst), crossing))
                    verdicts.append((run["verdicts"][row["name"]], crossing))
            if row is None:
                lines.append([bench, name, "", "", *cells, "", ""])
                continue
            least, where = min(margins)
            lines.append([bench, name, row["name"], limit(row), *cells, f"{least:.3g} ({where})",
                          status_of(row, verdicts, [crossing for _, crossing in verdicts], pending, failed)])
    return lines


def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def simple_table(heads, lines):
    cells = [[escape(text) for text in line] for line in lines]
    widths = [max(len(text) for text in column) for column in zip(heads, *cells)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells]
    head = "  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule])


def report(folder, config=CONFIG, pending=PENDING):
    rows = config_rows(config)
    pending_names = pending_rows(pending)
    start, end = design_state(folder)
    order = [line.split() for line in read(folder / "runs").splitlines() if line.strip()]
    if not order or any(len(pair) != 2 for pair in order):
        raise CrossingsError(f"{folder / 'runs'} does not list one bench and crossing a line")
    runs = [read_run(folder, bench, crossing, rows) for bench, crossing in order]

    text = [f"The runs started on {start['date']} at commit {start['commit'][:12]}."]
    if start["paths"]:
        text.append("The work tree was dirty: " + ", ".join(path[3:] for path in start["paths"]) + ".")
    if start["commit"] != end["commit"]:
        text.append(f"The commit moved to {end['commit'][:12]} before the runs ended on {end['date']}.")
    if (start["commit"], start["changes"][0]) != (end["commit"], end["changes"][0]):
        text.append(f"Tracked files changed while the runs were made (they ended on {end['date']}), "
                    "so a figure may come from a state between the two.")
    moved = sorted(set(start["paths"]) ^ set(end["paths"]))
    if moved:
        text.append("Paths whose status changed while the runs were made: "
                    + ", ".join(sorted({path[3:] for path in moved})) + ".")
    cells = sorted(set().union(*(run["extracted"] for run in runs)))
    for cell in cells:
        where = [f"{run['bench']} at {run['crossing']}" for run in runs if cell in run["extracted"]]
        first = sorted({run["extracted"][cell] for run in runs if cell in run["extracted"]})
        text.append(f"{cell} was simulated from a netlist that is not its schematic ({' and '.join(first)}) "
                    f"in {len(where)} of {len(runs)} runs: {', '.join(where)}.")
    text.append("Every other cell was simulated from its schematic." if cells
                else "Every cell was simulated from its schematic.")

    crossings = list(dict.fromkeys(run["crossing"] for run in runs))
    benches = list(dict.fromkeys(run["bench"] for run in runs))
    lines = [line for bench in benches
             for line in bench_lines([run for run in runs if run["bench"] == bench], rows, pending_names, crossings)]
    table = simple_table(["Bench", "Figure", "Row", "Limit", *crossings, "Least margin", "Status"], lines)

    failed = [run for run in runs if "failure" in run]
    if failed:
        closing = ["Failed runs:", ""]
        for run in failed:
            closing.append(f"- {run['bench']} at {run['crossing']}, exit {run['status']}: "
                           + escape(f"{run['failure']} (log {shown_path(run['log'])})"))
    else:
        closing = ["No run failed."]
    return "\n".join([" ".join(text), "", table, "", *closing]) + "\n"


def main(arguments):
    folder = pathlib.Path(arguments[0]) if arguments else ROOT / "build/crossings"
    try:
        sys.stdout.write(report(folder))
    except (CrossingsError, OSError, csv.Error, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
