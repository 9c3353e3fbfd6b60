"""Exits non-zero unless every row that the named benches hold got a value in a signoff sim run.

signoff sim gives the same exit status for a missed row and for a bench that failed, and a failed bench leaves
its rows out of spec/values.csv. The rows on the open list are named, with their reasons.
"""

import argparse
import csv
import pathlib
import sys
import tomllib


class Unmeasured(RuntimeError):
    pass


def rows_of(config, benches, corner=None, samples=True):
    """{row: figure} of every [[spec]] in the configuration and its includes whose figure comes from a bench,
    held at the corner, leaving out mismatch rows when the run had no samples."""
    found = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not path.exists():
            raise Unmeasured(f"{path} does not exist")
        table = tomllib.loads(path.read_text())
        includes = table.get("include", [])
        pending += [pathlib.Path(name) for name in ([includes] if isinstance(includes, str) else includes)]
        for spec in table.get("spec", []):
            if spec["figure"].split(".", 1)[0] not in benches:
                continue
            if corner is not None and corner not in spec.get("corners", [corner]):
                continue
            if "samples" in spec and not samples:
                continue
            found[spec["name"]] = spec["figure"]
    return found


def measured(values):
    if not values.exists():
        raise Unmeasured(f"{values} does not exist: signoff sim did not finish")
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise Unmeasured(f"{values} has no row and value columns")
        return {line["row"] for line in reader if line["value"] not in ("", None)}


def open_items(path):
    items = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            items[key] = reason.strip()
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("pending", type=pathlib.Path)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corner", help="the corner of the run")
    parser.add_argument("--samples", type=int, default=1, help="0 when the run had no mismatch samples")
    args = parser.parse_args(argv)
    try:
        expected = rows_of(args.config, set(args.benches), args.corner, args.samples > 0)
        if not expected:
            raise Unmeasured(f"{args.config} holds no row on {', '.join(args.benches)}")
        missing = sorted(set(expected) - measured(args.values))
        items = open_items(args.pending)
    except (Unmeasured, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"measured: {error}")
    name = args.config.stem
    for row in sorted(expected):
        key = f"{name}:spec:{row}"
        if key in items:
            print(f"{row}: on the open list, {items[key]}")
    if missing:
        sys.exit(f"measured: no value for {', '.join(missing)}: a bench failed, see the lines above")
    print(f"every row of {', '.join(args.benches)} was measured")


if __name__ == "__main__":
    main()
