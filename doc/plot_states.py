"""Plots the eight states of the cascade from a sparam run folder: relative phase error and insertion loss.

Writes doc/states_tt.png. Usage, from the repository root after `signoff run` or `make typical`:
build/venv/bin/python doc/plot_states.py build/signoff/riblattice/spec/sparam/tt
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import sparams  # noqa: E402
from measure.common import wrap_deg  # noqa: E402


def main(folder, target):
    frequency, states = sparams.read_states([folder / f"trim{word}.s4p" for word in range(8)])
    sdd21 = sparams.mode_by_state(states, "sdd21")
    errors = sparams.phase_errors(sdd21)
    gigahertz = frequency / 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for word in range(1, 8):
        top.plot(gigahertz, wrap_deg(errors[word]), label=f"{45 * word} deg")
    for word in range(8):
        bottom.plot(gigahertz, 20 * np.log10(np.abs(sdd21[word])), label=f"state {word}")
    for axis in (top, bottom):
        axis.axvspan(9, 11, color="0.92")
        axis.grid(True, color="0.8")
    top.set_ylabel("phase error (deg)")
    top.legend(ncol=4, fontsize=7)
    bottom.set_ylabel("Sdd21 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.legend(ncol=4, fontsize=7)
    figure.suptitle(f"riblattice, lattice45 extracted, other cells schematic, {folder.name}, trimmed codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]), pathlib.Path(__file__).resolve().parent / "states_tt.png")
