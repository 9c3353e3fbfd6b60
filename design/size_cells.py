"""Sizing of the three lattice cells at typical: split sweep, width sweep, trim unit from the corner spread.

Prints the chosen sizes and keeps the sweeps and the chosen table under design/sweeps/ as the record of the
run. A new size reaches the design through the schematics. Run from the repository root:
build/venv/bin/python design/size_cells.py [CELL ...]
"""

import json
import math
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

import lattice_cell
import optimize

HERE = pathlib.Path(__file__).resolve().parent
COMMON = {"coff_f_per_um": 0.186e-15, "rbias_l": 40, "rg_l": 0.8, "wbuf_n": 2, "wbuf_p": 4,
          "wire_port": 5e-15, "wire_mid": 3e-15}
CELLS = {
    "lattice45": {"step": 45, "splits": [(17, 28), (20, 25)], "widths": {"w1": 150, "w2": 150, "w3": 30, "w4": 30},
                  "deg_per_unit": 0.2},
    "lattice90": {"step": 90, "splits": [(37, 53), (40, 50)], "widths": {"w1": 150, "w2": 150, "w3": 40, "w4": 40},
                  "deg_per_unit": 0.3},
    "lattice180": {"step": 180, "splits": [(80, 100)], "widths": {"w1": 100, "w2": 100, "w3": 100, "w4": 100},
                   "deg_per_unit": 0.85, "symmetric": True},
}
SCALES = (1.0, 1.25, 1.5)
JUNCTION = 0.2e-15  # F/um of switch width, one terminal


def trim_unit(plan, size):
    """Unit capacitance for the planned degrees per code, from the step's sensitivity to C_s."""
    half = math.radians(plan["step"] - plan["splits"][-1][0]) / 2
    x = math.tan(half)
    per_lnc = math.degrees(2 * x / (1 + x * x))
    return max(2.0e-15, plan["deg_per_unit"] / per_lnc * (size["cs"]))


def with_trim(size, unit):
    size = dict(size, unit=unit)
    size["wt0"] = max(1.0, round(0.45 * unit * 1e15, 1))
    return size


def solve_one(cell, split, widths, unit=None):
    plan = CELLS[cell]
    size = dict(COMMON, **widths, **optimize.ideal(*split))
    size = with_trim(size, unit or trim_unit(plan, size))
    size["cs"] -= 2 * size["unit"]
    free = ("ls", "cs", "cx") if plan.get("symmetric") else ("cs", "lx", "cx", "cbal")
    # the port node takes the cross mid node in state A and the series one in state B
    size["cbal"] = 0.0 if plan.get("symmetric") else max(3e-15, JUNCTION * (widths["w1"] + widths["w2"] - widths["w3"] - widths["w4"]))
    trial, lc, got = optimize.solve(cell, size, plan["step"], free=free, symmetric=plan.get("symmetric", False))
    return {"cell": cell, "split": split, "widths": widths, "size": trial, "lc": lc,
            "figures": {key: np.round(value, 3).tolist() for key, value in got.items()}}


def supply_shift(record):
    """Largest change of either state's phase over 1.08-1.32 V, 9-11 GHz."""
    low = optimize.evaluate(record["cell"], record["size"], record["lc"], vdd=1.08)
    high = optimize.evaluate(record["cell"], record["size"], record["lc"], vdd=1.32)
    return float(max(np.max(abs(low[k] - high[k])) for k in ("phase_a", "phase_b")))


def main(chosen):
    jobs = []
    with ProcessPoolExecutor(max_workers=3) as pool:
        for cell in chosen:
            plan = CELLS[cell]
            for split in plan["splits"]:
                jobs.append(pool.submit(solve_one, cell, split, plan["widths"]))
        splits = [job.result() for job in jobs]
    record = {}
    for cell in chosen:
        mine = [one for one in splits if one["cell"] == cell]
        best = min(mine, key=lambda one: np.ptp(one["figures"]["step"]) + max(0, max(one["figures"]["match"]) + 20) / 4)
        record[cell] = {"split_sweep": mine, "chosen": best}
        (HERE / "sweeps").mkdir(exist_ok=True)
        (HERE / "sweeps" / f"{cell}.json").write_text(json.dumps(record[cell], indent=1, default=float))
    jobs = []
    with ProcessPoolExecutor(max_workers=3) as pool:
        for cell in chosen:
            best = record[cell]["chosen"]
            for scale in SCALES:
                widths = {key: round(value * scale) for key, value in CELLS[cell]["widths"].items()}
                jobs.append(pool.submit(solve_one, cell, best["split"], widths, best["size"]["unit"]))
        sweeps = [job.result() for job in jobs]
        shifts = list(pool.map(supply_shift, sweeps))
    for one, shift in zip(sweeps, shifts):
        one["supply_shift_deg"] = shift
        record[one["cell"]].setdefault("width_sweep", []).append(one)
    for cell in chosen:
        record[cell]["chosen"] = choose(record[cell]["width_sweep"])
        (HERE / "sweeps").mkdir(exist_ok=True)
        (HERE / "sweeps" / f"{cell}.json").write_text(json.dumps(record[cell], indent=1, default=float))
    report(record)


def choose(options):
    """The supply row binds and the cell's match is a budget: the best match among the width sets that move
    0.35 deg or less at tt (about 0.55 deg at slow_hot, which with the other two cells leaves the cascade
    a fifth of its 1 deg), else the least phase change."""
    good = [one for one in options if one["supply_shift_deg"] <= 0.35]
    if good:
        return min(good, key=lambda one: max(one["figures"]["match"]))
    return min(options, key=lambda one: one["supply_shift_deg"])


def report(record):
    path = HERE / "sweeps" / "sizes.json"
    sizes = json.loads(path.read_text()) if path.exists() else {}
    for cell, found in record.items():
        best = found["chosen"]
        sizes[cell] = dict(best["size"], lc=best["lc"], split=best["split"], step=CELLS[cell]["step"])
    path.write_text(json.dumps(sizes, indent=1, default=float) + "\n")
    print(table({cell: sizes[cell] for cell in record}))


def table(sizes):
    """Arm values include Coff; the cap_cmim sides are drawn less it."""
    rows = [f"{'cell':<11} {'split':>7} {'L_s nH':>7} {'L_x nH':>7} {'L_c nH':>7} {'C_s fF':>7} {'C_x fF':>7} "
            f"{'CS um':>6} {'CX um':>6} {'CB um':>6} {'S1/S2/S3/S4 um':>15} {'unit fF':>7} {'CT um':>6} {'ST um':>5}"]
    for cell, size in sizes.items():
        coff = size["coff_f_per_um"]
        drawn_cs = lattice_cell.cmim_side(size["cs"] - coff * size["w2"])
        drawn_cx = lattice_cell.cmim_side(size["cx"] - coff * size["w4"])
        balance = f"{lattice_cell.cmim_side(size['cbal']):6.2f}" if size.get("cbal", 0) > 0 else f"{'-':>6}"
        widths = "/".join(f"{size[key]:g}" for key in ("w1", "w2", "w3", "w4"))
        rows.append(f"{cell:<11} {'/'.join(f'{part:g}' for part in size['split']):>7} {size['ls'] * 1e9:7.3f} "
                    f"{size['lx'] * 1e9:7.3f} {size['lc'] * 1e9:7.3f} {size['cs'] * 1e15:7.1f} {size['cx'] * 1e15:7.1f} "
                    f"{drawn_cs:6.2f} {drawn_cx:6.2f} {balance} {widths:>15} {size['unit'] * 1e15:7.2f} "
                    f"{lattice_cell.cmim_side(size['unit']):6.2f} {size['wt0']:5g}")
    return "\n".join(rows)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--choose"]:
        # choose again from the kept sweeps, without simulating
        cells = sys.argv[2:] or list(CELLS)
        kept = {cell: json.loads((HERE / "sweeps" / f"{cell}.json").read_text()) for cell in cells}
        for cell, found in kept.items():
            found["chosen"] = choose(found["width_sweep"])
            (HERE / "sweeps" / f"{cell}.json").write_text(json.dumps(found, indent=1, default=float))
        report(kept)
    else:
        main(sys.argv[1:] or list(CELLS))
