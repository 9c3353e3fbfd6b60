"""Datasheet plots from one signoff run of signoff/riblattice.toml.

Usage, from the repository root: build/venv/bin/python doc/plots.py build/signoff/riblattice
The layout plot comes from doc/layout.py.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import settle_post  # noqa: E402
from measure import demod, sparams  # noqa: E402
from measure.common import MeasureError, wrap_deg  # noqa: E402

DOC = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
CELLS = ("lattice45", "lattice90", "lattice180")
IDEAL = {"lattice45": 45.0, "lattice90": 90.0, "lattice180": 180.0}
NETLISTS = "lattice45 extracted (C), other cells schematic"


def finish(figure, axes, name):
    for axis in axes:
        axis.grid(True, color="0.8")
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=80)
    plt.close(figure)


def states(run):
    folder = run / "spec" / "sparam" / "tt"
    frequency, by_state = sparams.read_states([folder / f"trim{word}.s4p" for word in range(8)])
    gigahertz = frequency / 1e9
    sdd21 = sparams.mode_by_state(by_state, "sdd21")
    errors = sparams.phase_errors(sdd21)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for word in range(1, 8):
        top.plot(gigahertz, wrap_deg(errors[word]), label=f"{45 * word} deg")
    for word in range(8):
        bottom.plot(gigahertz, 20 * np.log10(np.abs(sdd21[word])), label=f"state {word}")
    for axis in (top, bottom):
        axis.axvspan(9, 11, color="0.92")
        axis.legend(ncol=4, fontsize=7)
    top.set_ylabel("phase error (deg)")
    bottom.set_ylabel("Sdd21 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    figure.suptitle(f"eight states at tt, trimmed codes, {NETLISTS}", fontsize=9)
    finish(figure, (top, bottom), "states_tt.png")

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    for axis, name in zip(axes, ("sdd11", "sdd22")):
        for word, s in sparams.mode_by_state(by_state, name).items():
            axis.plot(gigahertz, 20 * np.log10(np.abs(s)), label=f"state {word}")
        axis.axvspan(9, 11, color="0.92")
        axis.axhline(-9, color="k", linewidth=0.8)
        axis.set_title(name.capitalize(), fontsize=9)
        axis.set_xlabel("frequency (GHz)")
    axes[0].set_ylabel("dB")
    axes[1].legend(ncol=2, fontsize=7)
    figure.suptitle(f"match at tt, {NETLISTS}", fontsize=9)
    finish(figure, axes, "match_tt.png")


def settle(run):
    folder = run / "spec" / "settle" / "tt"
    time, output, source, delayed = settle_post.load(folder / "settle.txt")
    centres, phase = demod.phase_track(time, output, source, settle_post.CARRIER)
    reference = demod.final_phase(centres, phase, settle_post.CHANGES[0][0], settle_post.FINAL_WINDOW)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.2, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(centres * 1e9, (phase - reference + 22.5) % 360 - 22.5, ".", markersize=1.5)
    for change, word in settle_post.CHANGES:
        top.axvline(change * 1e9, color="0.6", linewidth=0.6)
        top.annotate(str(word), (change * 1e9 + 1, 340), fontsize=7)
    top.set_yticks(range(0, 316, 45))
    top.set_ylabel("phase from state 0 (deg)")
    bottom.plot(time * 1e9, delayed, linewidth=0.8)
    bottom.set_ylabel("delayed (V)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle(f"settle bench at tt, 10 GHz carrier, word changed every 40 ns, {NETLISTS}", fontsize=9)
    finish(figure, (top, bottom), "settle_tt.png")


STEPS = re.compile(r"^(lattice\d+): steps by code at 10 GHz, the corner's own conditions: (.*); chosen code \d$")


def trim_steps(log):
    """Each cell's 10 GHz step against code, from the sparam bench's log."""
    found = {}
    for line in log.read_text().splitlines():
        match = STEPS.match(line)
        if match:
            pairs = [item.split(":") for item in match.group(2).split(", ")]
            found[match.group(1)] = {int(code): float(step) for code, step in pairs}
    if set(found) != set(CELLS):
        raise MeasureError(f"{log}: steps found for {sorted(found)}, not for every cell")
    return found


def trim(run):
    figure, axes = plt.subplots(1, 3, figsize=(8.4, 3.2))
    for corner in CORNERS:
        steps = trim_steps(run / "spec" / "sparam" / corner / "command.log")
        for axis, cell in zip(axes, CELLS):
            codes = sorted(steps[cell])
            error = [float(wrap_deg(steps[cell][code] - IDEAL[cell])) for code in codes]
            axis.plot(codes, error, "o-", label=corner)
    for axis, cell in zip(axes, CELLS):
        axis.axhline(0, color="k", linewidth=0.8)
        axis.set_xticks(range(4))
        axis.set_title(cell, fontsize=9)
        axis.set_xlabel("trim code")
    axes[0].set_ylabel("10 GHz step minus ideal (deg)")
    axes[2].legend(fontsize=7)
    figure.suptitle(f"each bit's step against its code, corner's own conditions, {NETLISTS}", fontsize=9)
    finish(figure, axes, "trim_steps.png")


def main(run):
    states(run)
    settle(run)
    trim(run)


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]))
    except (MeasureError, IndexError, OSError) as error:
        sys.exit(f"plots: {error}")
