"""Arm values of a lattice cell solved with every parasitic in place, for a fixed L_s (the split) and fixed widths."""

import math

import numpy as np
from scipy.optimize import least_squares

import cellsim

W0, R0 = 2 * math.pi * 10e9, 100.0
BAND = np.array([9e9, 10e9, 11e9])


def ideal(theta_a, theta_b):
    ls = R0 * math.tan(math.radians(theta_a / 2)) / W0
    cs = 1 / (W0 * R0 * math.tan(math.radians(theta_b / 2)))
    return {"ls": ls, "cx": ls / R0 ** 2, "cs": cs, "lx": cs * R0 ** 2}


def evaluate(cell, size, lc, corner="tt", code=2, frequencies=BAND, vdd=None):
    found = cellsim.run(cell, size, [("A", code), ("B", code)], lc, frequencies, corner, vdd)
    a, b = found[("A", code)], found[("B", code)]
    return {
        "step": np.degrees(np.angle(b["sdd21"] / a["sdd21"])),
        "loss_a": -20 * np.log10(abs(a["sdd21"])), "loss_b": -20 * np.log10(abs(b["sdd21"])),
        "match": 20 * np.log10(np.max([abs(a["sdd11"]), abs(a["sdd22"]), abs(b["sdd11"]), abs(b["sdd22"])], axis=0)),
        "phase_a": np.degrees(np.angle(a["sdd21"])), "phase_b": np.degrees(np.angle(b["sdd21"])),
    }


def solve(cell, size, target, free=("cs", "lx", "cx"), lc=0.1e-9, symmetric=False, verbose=False):
    """Least squares on the step over the band, the match of both states and their loss difference."""
    names = list(free) + ["lc"]
    start = np.log([size[name] for name in free] + [lc])

    def unpack(x):
        trial = dict(size)
        for name, value in zip(names, np.exp(x)):
            trial[name] = value
        if symmetric:
            trial["lx"], trial["cx"] = trial["ls"], trial["cs"] + 2 * trial["unit"]
        return trial, float(np.exp(x[-1]))

    def residuals(x):
        trial, lc_trial = unpack(x)
        got = evaluate(cell, trial, lc_trial)
        step = (got["step"] - target + 180) % 360 - 180
        out = list(step / 0.5)
        out += list(10 ** (got["match"] / 20) / 0.05)
        out.append((got["loss_a"][1] - got["loss_b"][1]) / 0.3)
        # an arm capacitor must stay larger than the Coff that it absorbs
        for cap, width in (("cs", "w2"), ("cx", "w4")):
            drawn = trial[cap] - trial["coff_f_per_um"] * trial[width]
            out.append(max(0.0, 5e-15 - drawn) / 1e-15)
        if verbose:
            print(np.round(np.exp(x) * 1e12, 2), step.round(2), got["match"].round(1), got["loss_a"][1].round(2), got["loss_b"][1].round(2))
        return out

    result = least_squares(residuals, start, diff_step=0.02, max_nfev=35, x_scale=0.3)
    trial, lc_best = unpack(result.x)
    return trial, lc_best, evaluate(cell, trial, lc_best)
