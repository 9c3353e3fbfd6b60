"""Puts each cell's typical step on trim code 2 and sets the trim unit, on the whole cascade at 10 GHz, tt.

Each pass measures every bit's step at codes 0 to 3 from word 0, as the production trim does, and the step's
sensitivity to C_s, then moves C_s so that code 2 gives the ideal step and scales the unit to its planned
degrees a code. Updates
design/lattice_sizes.json. Run from the repository root after size_cells.py.
"""

import json
import pathlib
import subprocess
import tempfile

import numpy as np

import cellsim
import lattice_cell
import write_rf

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("lattice45", "lattice90", "lattice180")
# near a third of each bit's spread over the corners at 27 C, 1.2 V; lattice180 spreads far less than
# the smallest cap_cmim moves it, so its unit is the smallest that the kit draws
DEG_PER_CODE = {"lattice45": 0.2, "lattice90": 0.3, "lattice180": 0.0}
UNIT_MIN = 2.0e-15
PASSES = 4


def cascade_steps(sizes):
    """{cell: [step at code 0..3]} in degrees at 10 GHz, tt, 1.2 V."""
    runs = [("w0", 0, (2, 2, 2))] + [(f"b{bit}c{code}", 1 << bit, tuple(code if k == bit else 2 for k in range(3)))
                                      for bit in range(3) for code in range(4)]
    with tempfile.TemporaryDirectory(prefix="center") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(cellsim.SPICEINIT)
        (folder / "rf.spice").write_text(write_rf.text(sizes))
        lines = ["* trim centring", cellsim.header("tt"),
                 *[lattice_cell.subckt(cell, sizes[cell]) for cell in CELLS],
                 (ROOT / "build/xschem/rail_filter.subckt.spice").read_text().replace("\n.end\n", "\n"),
                 ".include rf.spice",
                 *[f"vp{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50" for n in range(1, 5)],
                 "xdut p1 p2 p3 p4 ea0 ea1 ea2 eb0 eb1 eb2 t0 t1 t2 t3 t4 t5 vdd 0 riblattice_rf",
                 "vvdd vdd 0 1.2",
                 *[f"v{pin} {pin} 0 0" for pin in ("ea0", "ea1", "ea2", "eb0", "eb1", "eb2", "t0", "t1", "t2", "t3", "t4", "t5")],
                 ".control"]
        for name, word, codes in runs:
            for bit in range(3):
                high = word >> bit & 1
                lines += [f"alter vea{bit} dc={0 if high else 1.2}", f"alter veb{bit} dc={1.2 if high else 0}"]
            for bit, code in enumerate(codes):
                lines += [f"alter vt{2 * bit} dc={1.2 if code & 1 else 0}", f"alter vt{2 * bit + 1} dc={1.2 if code & 2 else 0}"]
            lines += ["sp lin 1 10e9 10e9 0", f"wrdata {name}.txt S_3_1 S_3_2 S_4_1 S_4_2"]
        lines += [".endc", ".end", ""]
        (folder / "center.sp").write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", "center.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or "rror" in done.stdout:
            raise RuntimeError(done.stdout[-3000:])
        found = {}
        for name, _, _ in runs:
            row = np.loadtxt(folder / f"{name}.txt")
            s = row[1::3] + 1j * row[2::3]
            found[name] = 0.5 * (s[0] - s[1] - s[2] + s[3])
    steps = {}
    for bit, cell in enumerate(CELLS):
        steps[cell] = [float(np.degrees(np.angle(found[f"b{bit}c{code}"] / found["w0"]))) for code in range(4)]
    return steps


def main():
    path = ROOT / "design/lattice_sizes.json"
    sizes = json.loads(path.read_text())
    for number in range(PASSES):
        steps = cascade_steps(sizes)
        # the step's sensitivity to C_s, from a second run with every C_s 1% larger
        nudged = {cell: dict(sizes[cell], cs=sizes[cell]["cs"] * 1.01) for cell in CELLS}
        moved = cascade_steps(nudged)
        for cell in CELLS:
            size, target = sizes[cell], sizes[cell]["step"]
            by_code = np.unwrap(np.radians(steps[cell]))
            slope = float(np.degrees(by_code[0] - by_code[3]) / 3)
            widest = float(np.degrees(np.max(-np.diff(by_code))))
            error = float((np.degrees(by_code[2]) - target + 180) % 360 - 180)
            per_farad = float((moved[cell][2] - steps[cell][2] + 180) % 360 - 180) / (0.01 * size["cs"])
            print(f"pass {number}: {cell} steps {np.round(steps[cell], 2).tolist()}, {slope:.3f} deg a code, "
                  f"widest {widest:.3f}, code 2 off by {error:+.3f} deg")
            size["cs"] -= error / per_farad
            # the step per code is widest at the low codes, where C_s is least
            size["unit"] = max(UNIT_MIN, size["unit"] * DEG_PER_CODE[cell] / widest)
            size["wt0"] = max(1.0, round(0.45 * size["unit"] * 1e15, 1))
            size["wt1"] = 2 * size["wt0"]
    path.write_text(json.dumps(sizes, indent=1) + "\n")
    for cell, values in cascade_steps(sizes).items():
        print(f"final: {cell} steps {np.round(values, 2).tolist()}")


if __name__ == "__main__":
    main()
