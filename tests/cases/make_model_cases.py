"""Generates the model table cases in this folder.

model_lines.tab: matched cells (S11 = S22 = 0) of gain 0.9 and a phase that differs for every bit, state, code
and frequency, so a cascade is the product of its cells. model_reflective.tab: cells with reflections and
S12 unlike S21, for the cascade against a transfer-matrix reference. model_trim_falling.tab and
model_trim_rising.tab: matched cells whose 10 GHz steps by code are TRIM_FALLING and TRIM_RISING, with the
lagging state moving TRIM_A_DEG a code. Run it with the project venv from the repository root:
build/venv/bin/python tests/cases/make_model_cases.py
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from benches import tables  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
FREQUENCY_HZ = np.array([9.5e9, 10e9, 10.5e9])
GAIN = 0.9
SEED = 7
REFLECTION = 0.3

# steps by code at 10 GHz, one row a bit
TRIM_FALLING = [[47.0, 45.6, 44.0, 43.0],
                [92.5, 91.0, 89.0, 87.5],
                [-178.4, -179.6, 179.0, 178.0]]
TRIM_RISING = [[41.0, 42.0, 43.5, 44.7],
               [89.0, 91.0, 92.0, 93.0],
               [177.5, 178.5, 179.0, -179.8]]
TRIM_A_DEG = 0.3
LAG_DEG = (20.0, 40.0, 80.0)


def line_phase_deg(bit, state, code):
    """-(10 + 40 bit + 7 state + 3 code) deg at 10 GHz, proportional to frequency."""
    return -(10.0 + 40.0 * bit + 7.0 * state + 3.0 * code) * FREQUENCY_HZ / 10e9


def lines_entries():
    entries = {}
    for bit in range(3):
        for state in range(3):
            for code in range(4):
                through = GAIN * np.exp(1j * np.radians(line_phase_deg(bit, state, code)))
                zero = np.zeros_like(through)
                entries[(bit, state, code)] = (zero, through, through, zero)
    return entries


def reflective_entries():
    generator = np.random.default_rng(SEED)

    def draw(size):
        return size * generator.uniform(0.2, 1.0, FREQUENCY_HZ.size) * np.exp(
            2j * np.pi * generator.uniform(0, 1, FREQUENCY_HZ.size))

    entries = {}
    for bit in range(3):
        for state in range(3):
            for code in range(4):
                entries[(bit, state, code)] = (draw(REFLECTION), draw(0.9), draw(0.7), draw(REFLECTION))
    return entries


def trim_phase_deg(bit, state, code, steps):
    """Lagging state -LAG_DEG + TRIM_A_DEG (code - 2); leading state the lagging state at code 2 plus the step;
    BREAK -90 deg."""
    lagging = -LAG_DEG[bit]
    if state == 0:
        return lagging + TRIM_A_DEG * (code - 2)
    if state == 1:
        return lagging + steps[bit][code]
    return -90.0


def trim_entries(steps):
    entries = {}
    for bit in range(3):
        for state in range(3):
            for code in range(4):
                phase = np.full(FREQUENCY_HZ.size, trim_phase_deg(bit, state, code, steps))
                through = GAIN * np.exp(1j * np.radians(phase))
                zero = np.zeros_like(through)
                entries[(bit, state, code)] = (zero, through, through, zero)
    return entries


def main():
    tables.write(HERE / "model_lines.tab", FREQUENCY_HZ, lines_entries())
    tables.write(HERE / "model_reflective.tab", FREQUENCY_HZ, reflective_entries())
    tables.write(HERE / "model_trim_falling.tab", FREQUENCY_HZ, trim_entries(TRIM_FALLING))
    tables.write(HERE / "model_trim_rising.tab", FREQUENCY_HZ, trim_entries(TRIM_RISING))


if __name__ == "__main__":
    main()
