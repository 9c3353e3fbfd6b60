"""Generates the synthetic lattice Touchstone cases in this folder.

Writes phase_k0.s4p to phase_k7.s4p (one file a phase state, 8 to 12 GHz),
truncated.s4p, garbled.s4p and shifted_grid.s4p. Run it with the project
venv from the repository root: build/venv/bin/python tests/cases/make_cases.py
"""

import os

import numpy as np
import skrf

HERE = os.path.dirname(os.path.abspath(__file__))
FREQUENCY_HZ = np.array([8e9, 9e9, 10e9, 11e9, 12e9])
DELAY_S = 83e-12
LOSS_DB = 4.0
PHASE_ERROR_DEG = 3.0
PHASE_WEIGHT = np.array([2.0, 0.5, 1.0, 0.8, 0.6])
GAIN_ERROR_DB = 0.5
GAIN_WEIGHT = np.array([0.4, 0.6, 1.0, 1.2, 0.2])
SDD11 = 0.05
SDD11_PEAK = (6, 1, 0.2)
SDD22 = 0.04
SCC11 = 0.3
SCC21 = 0.5 * np.exp(-1j * np.radians(30.0))
SDC21 = 0.01j
SCD21 = 0.02

# single-ended to mixed mode, rows d1 d2 c1 c2
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2.0)


def phase_error_deg(state):
    """+3, -3, +3, ... deg on states 1 to 7, scaled by PHASE_WEIGHT over frequency."""
    if state == 0:
        return np.zeros_like(FREQUENCY_HZ)
    sign = 1.0 if state % 2 else -1.0
    return sign * PHASE_ERROR_DEG * PHASE_WEIGHT


def gain_db(state):
    """-4 dB, +0.5 dB on even states and -0.5 dB on odd ones, scaled by GAIN_WEIGHT."""
    sign = 1.0 if state % 2 == 0 else -1.0
    return -LOSS_DB + sign * GAIN_ERROR_DB * GAIN_WEIGHT


def sdd21(state):
    phase = -360.0 * FREQUENCY_HZ * DELAY_S + 45.0 * state + phase_error_deg(state)
    return 10 ** (gain_db(state) / 20) * np.exp(1j * np.radians(phase))


def single_ended(state):
    points = FREQUENCY_HZ.size
    mixed = np.zeros((points, 4, 4), dtype=complex)
    through = sdd21(state)
    mixed[:, 0, 0] = SDD11
    peak_state, peak_index, peak_value = SDD11_PEAK
    if state == peak_state:
        mixed[peak_index, 0, 0] = peak_value
    mixed[:, 1, 1] = SDD22
    mixed[:, 1, 0] = through
    mixed[:, 0, 1] = through
    mixed[:, 2, 2] = SCC11
    mixed[:, 3, 3] = SCC11
    mixed[:, 3, 2] = SCC21
    mixed[:, 2, 3] = SCC21
    mixed[:, 1, 2] = SDC21
    mixed[:, 3, 0] = SCD21
    return MODES.T @ mixed @ MODES


def write(name, s, frequency=FREQUENCY_HZ):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    path = os.path.join(HERE, name)
    network.write_touchstone(path, form="ri")
    return path


def main():
    for state in range(8):
        write(f"phase_k{state}.s4p", single_ended(state))

    write("shifted_grid.s4p", single_ended(3), FREQUENCY_HZ + 1e8)

    with open(os.path.join(HERE, "phase_k0.s4p"), encoding="utf-8") as handle:
        lines = handle.read().splitlines(keepends=True)

    # cut inside the last point, two lines short and the third line half written
    cut = lines[:-2]
    cut[-1] = cut[-1][: len(cut[-1]) // 2]
    with open(os.path.join(HERE, "truncated.s4p"), "w", encoding="utf-8") as handle:
        handle.writelines(cut)

    # one value replaced by a word in the middle of the data
    garbled = list(lines)
    middle = len(garbled) - 8
    tokens = garbled[middle].split()
    tokens[1] = "0.1O5"
    garbled[middle] = " " + " ".join(tokens) + "\n"
    with open(os.path.join(HERE, "garbled.s4p"), "w", encoding="utf-8") as handle:
        handle.writelines(garbled)


if __name__ == "__main__":
    main()
