"""Coefficients of the spiral model's expressions, fitted branch by branch to the EM record.

Each recorded geometry's series branch (-1/Y21 at 9, 10 and 11 GHz) is first reduced to its elements, R + jwL
with C across, and each end's shunt (Y + Y21) to C_ox in series with R_sub parallel C_sub. The coefficients of
design/spiral.py's expressions are then set over all geometries at the record's own mesh by least squares,
each on relative error. The script prints the coefficients for design/spiral.py and spice/spiral.lib, and the
model against EM for every geometry. Run from the repository root:
build/venv/bin/python design/fit_spiral.py
"""

import json
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import least_squares

import spiral

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import em  # noqa: E402
from measure import spiral as parse  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "design/sweeps/em_spirals.json"
LEVELS = ("cell45", "cell90", "cell180")
# IHP's measured 2-turn octagon (w 12, s 3, d 200 um) at 10 GHz, and the pass bands of the flow checks
OCTAGON = {"l_differential": 1.92, "q_grounded": 15.0}
OCTAGON_BAND = {"l_differential": 0.10, "q_grounded": 0.20}
HALF_MESH_BAND = {"series_l_nh": 0.01, "series_r_ohm": 0.05}
SERIES_R_WEIGHT = 1 / 3


def shunt_elements(rows, end):
    """(C_ox, R_sub, C_sub) of one end whose C_ox in series with R_sub || C_sub best meets its shunt."""
    omega = np.array([2 * math.pi * row["f_ghz"] * 1e9 for row in rows])
    wanted = np.array([complex(row[f"shunt_{end}_g_us"] * 1e-6, omega_k * row[f"shunt_{end}_c_ff"] * 1e-15)
                       for row, omega_k in zip(rows, omega)])
    start = np.array([rows[1][f"shunt_{end}_c_ff"] * 1e-15 * 2, 1e3, 10e-15])

    def model(x):
        oxide, resistance, capacitance = start * np.exp(x)
        return 1 / (1 / (1j * omega * oxide) + 1 / (1 / resistance + 1j * omega * capacitance))

    def residual(x):
        error = (model(x) - wanted) / abs(wanted)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.zeros(3), x_scale=0.5, bounds=(-8, 8))
    return start * np.exp(found.x), float(np.max(np.abs(residual(found.x))))


def flow_checks(record):
    """The octagon against IHP's measurement, one spiral at half the mesh, and the 2 um spiral's
    low-frequency R against R_dc and its cuts; each printed with its verdict."""
    entries = list(record["entries"].values())
    passed = True
    for entry in entries:
        if "ihp_octagon" in entry["names"]:
            for name, measured in OCTAGON.items():
                value = entry["one_port_10ghz"][name]
                error = value / measured - 1
                ok = abs(error) <= OCTAGON_BAND[name]
                passed &= ok
                print(f"octagon {name}: Palace {value:.3f}, measured {measured:g}, {100 * error:+.1f}% "
                      f"(band {100 * OCTAGON_BAND[name]:.0f}%): {'pass' if ok else 'FAIL'}")
        if entry["mesh_um"] != record["mesh_um"]:
            twin = [other for other in entries if other["mesh_um"] == record["mesh_um"]
                    and all(other[key] == entry[key] for key in "nwsd")]
            if len(twin) != 1:
                print(f"half mesh {entry['names']}: no run at the {record['mesh_um']:g} um mesh: FAIL")
                passed = False
                continue
            for name, band in HALF_MESH_BAND.items():
                fine, coarse = entry["branches"][1][name], twin[0]["branches"][1][name]
                ok = abs(coarse / fine - 1) <= band
                passed &= ok
                print(f"half mesh {entry['names'][0]} {name} at 10 GHz: {coarse:.4f} at {record['mesh_um']:g} um, "
                      f"{fine:.4f} at {entry['mesh_um']:g} um, {100 * (coarse / fine - 1):+.2f}% "
                      f"(band {100 * band:.0f}%): {'pass' if ok else 'FAIL'}")
        if "low" in entry:
            shape = spiral.values(entry["n"], entry["w"], entry["s"], entry["d"], fit={key: 1.0 for key in spiral.FIT})
            expected = shape["r_dc"] + shape["r_cuts"]
            print(f"low frequency {entry['names'][0]}: series R {entry['low']['series_r_ohm']:.2f} ohm at "
                  f"{entry['low']['f_ghz']:g} GHz, R_dc {shape['r_dc']:.2f} + {int(shape['cuts'])} cuts "
                  f"{shape['r_cuts']:.2f} = {expected:.2f} ohm ({100 * (entry['low']['series_r_ohm'] / expected - 1):+.1f}%)")
    return passed


def plot(record, name="cell45_xlxp", path=ROOT / "doc/spiral_lx.png"):
    """Series L and Q of one spiral against frequency: the model (design/spiral.py, physical R) as lines, the
    Palace record as points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    entry = next(entry for entry in record["entries"].values()
                 if name in entry["names"] and entry["mesh_um"] == record["mesh_um"])
    level, _, instance = name.partition("_")
    item = next(item for item in parse.read_level(ROOT / "spice" / f"{level}.spice").spirals if item.name == instance)
    overrides = {key: value for key, value in item.parameters if key in parse.EM_KEYS}
    frequency = np.linspace(8e9, 12e9, 81)
    points = entry["branches"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for label, style, found in (("expressions", "--", spiral.values(*item.geometry)),
                                ("with its EM elements, as in the cell", "-", spiral.values(*item.geometry, **overrides))):
        series = np.array([spiral.branches(found, hertz)[0] for hertz in frequency])
        left.plot(frequency / 1e9, series.imag / (2 * np.pi * frequency) * 1e9, style, label=label)
        right.plot(frequency / 1e9, series.imag / series.real, style, label=f"{label}, physical R")
    left.plot([row["f_ghz"] for row in points], [row["series_l_nh"] for row in points], "o", label="Palace")
    right.plot([row["f_ghz"] for row in points], [row["series_q"] for row in points], "o", label="Palace")
    right.axhline(15, color="grey", linestyle=":", label="stated Q")
    left.set_ylabel("series L, -1/Y21 (nH)")
    right.set_ylabel("series Q")
    for axes in (left, right):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"lattice45 L_x: n={entry['n']:g} w={entry['w']:g} s={entry['s']:g} d={entry['d']:g} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    record = json.loads(RECORD.read_text())
    entries = [entry for entry in record["entries"].values() if entry["mesh_um"] == record["mesh_um"]]
    if len(entries) < 4:
        raise SystemExit(f"{RECORD}: {len(entries)} geometries at the {record['mesh_um']:g} um mesh, too few to fit")
    base = {key: 1.0 for key in spiral.FIT}

    # elements of each geometry
    rows = []
    for entry in entries:
        shape = (entry["n"], entry["w"], entry["s"], entry["d"])
        (resistance, inductance, across), series_misfit = em.series_elements(entry["branches"])
        ends = [shunt_elements(entry["branches"], end) for end in "ab"]
        rows.append({"entry": entry, "shape": shape, "expression": spiral.values(*shape, fit=base),
                     "r": resistance, "l": inductance, "c": across, "series_misfit": series_misfit,
                     "c_ox": sum(end[0][0] for end in ends), "r_sub": np.mean([end[0][1] for end in ends]),
                     "c_sub": np.mean([end[0][2] for end in ends]),
                     "shunt_misfit": max(end[1] for end in ends)})

    # the series branch at every recorded frequency: L to its relative error, R at a third of that weight
    fitting = [row for row in rows if "ihp_octagon" not in row["entry"]["names"]]

    def series_residual(x):
        trial = dict(base, sheet=x[0], feed=x[1], across=x[2], ac=x[3])
        out = []
        for row in fitting:
            found = spiral.values(*row["shape"], fit=trial)
            for point in row["entry"]["branches"]:
                series, _ = spiral.branches(found, point["f_ghz"] * 1e9)
                out.append(series.imag / (2 * math.pi * point["f_ghz"] * 1e9) / (point["series_l_nh"] * 1e-9) - 1)
                out.append(SERIES_R_WEIGHT * (series.real / point["series_r_ohm"] - 1))
        return out

    sheet, feed, across, ac = least_squares(series_residual, np.ones(4), bounds=(0, 10)).x

    # each end's shunt, C and G to their relative errors
    def shunt_residual(x):
        trial = dict(base, oxide=x[0], substrate=x[1], relaxation=x[2])
        out = []
        for row in fitting:
            found = spiral.values(*row["shape"], fit=trial)
            for point in row["entry"]["branches"]:
                _, shunt = spiral.branches(found, point["f_ghz"] * 1e9)
                for end in "ab":
                    out.append(shunt.imag / (2 * math.pi * point["f_ghz"] * 1e9)
                               / (point[f"shunt_{end}_c_ff"] * 1e-15) - 1)
                    out.append(shunt.real / (point[f"shunt_{end}_g_us"] * 1e-6) - 1)
        return out

    # the ends see the substrate resistance through an oxide capacitance of about 300 ohm at 10 GHz, which the
    # branch hardly shows, so its factor is held within a factor of three of the hand value
    oxide, substrate, relaxation = least_squares(shunt_residual, np.ones(3), bounds=([1 / 3, 0.01, 0.01],
                                                                                     [3, 100, 100])).x
    fitted = {"sheet": sheet, "feed": feed, "across": across, "ac": ac, "oxide": oxide, "substrate": substrate,
              "relaxation": relaxation}

    print("coefficients for design/spiral.py FIT and spice/spiral.lib")
    print("FIT = {" + ", ".join(f'"{key}": {value:.4f}' for key, value in fitted.items()) + "}")
    print()
    print("each geometry's elements from its own EM branches (L, C across, R), then its branches at 10 GHz from EM "
          "and from the fitted model: series L = Im(-1/Y21) / w, series R, and the shunt Y11 + Y21 at LA")
    print(f"{'geometry':24} {'L nH':>7} {'C fF':>6} {'R ohm':>6} {'Lser EM':>8} {'model':>7} {'err %':>6} "
          f"{'Rser EM':>7} {'model':>7} {'err %':>6} {'Csh EM':>6} {'model':>6} {'Gsh EM':>6} {'model':>6} "
          f"{'Q EM':>5} {'misfit':>6}")
    for row in rows:
        entry = row["entry"]
        model = spiral.values(*row["shape"], fit=fitted)
        series, shunt = spiral.branches(model, 10e9)
        ten = entry["branches"][1]
        l_model = series.imag / (2 * math.pi * 10e9) * 1e9
        print(f"{entry['names'][0]:24} {row['l'] * 1e9:7.4f} {row['c'] * 1e15:6.2f} {row['r']:6.2f} "
              f"{ten['series_l_nh']:8.4f} {l_model:7.4f} {100 * (l_model / ten['series_l_nh'] - 1):6.2f} "
              f"{ten['series_r_ohm']:7.2f} {series.real:7.2f} {100 * (series.real / ten['series_r_ohm'] - 1):6.1f} "
              f"{ten['shunt_a_c_ff']:6.2f} {shunt.imag / (2 * math.pi * 10e9) * 1e15:6.2f} "
              f"{ten['shunt_a_g_us']:6.1f} {shunt.real * 1e6:6.1f} {ten['series_q']:5.2f} "
              f"{max(row['series_misfit'], row['shunt_misfit']):6.3f}")
    print()
    bounds_path = ROOT / "design/sweeps/spiral_bounds.json"
    bounds = json.loads(bounds_path.read_text())["bounds"] if bounds_path.exists() else {}
    print("each cell spiral's EM elements for its line in spice/cellNN.spice, and its series-L error on the "
          "expressions against its bound (design/sweeps/spiral_bounds.json); the wide spirals' R and ends are "
          "beyond the expressions, so every cell spiral carries all six")
    for level in LEVELS:
        for item in parse.read_level(ROOT / "spice" / f"{level}.spice").spirals:
            row = next((row for row in rows if all(math.isclose(a, b) for a, b in zip(row["shape"], item.geometry))),
                       None)
            if row is None:
                print(f"  {level}.{item.name}: no EM record of its geometry")
                continue
            model = spiral.values(*row["shape"], fit=fitted)
            error = spiral.series_inductance(model, 10e9) * 1e9 / row["entry"]["branches"][1]["series_l_nh"] - 1
            bound = bounds.get(f"{level}.{item.name}")
            print(f"  {level}.{item.name}: {100 * error:+.2f}% against "
                  f"{'no bound' if bound is None else f'{100 * bound:.2f}%'}: l_em={row['l']:.5g} c_em={row['c']:.5g} "
                  f"r_em={row['r']:.5g} cox_em={row['c_ox']:.5g} rsub_em={row['r_sub']:.5g} csub_em={row['c_sub']:.5g}")
    print()
    if "--plot" in sys.argv:
        plot(record)
    return 0 if flow_checks(record) else 1


if __name__ == "__main__":
    sys.exit(main())
