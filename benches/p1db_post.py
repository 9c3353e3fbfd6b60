"""p1db post: input 1 dB compression of each state from the stepped transients, and the worst state."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import compression, spice_io  # noqa: E402
from measure.common import MeasureError  # noqa: E402

CARRIER = 10e9
DIFFERENTIAL_OHM = 100.0


def blocks(table):
    """Split an appended wrdata table into its transients, where time starts again."""
    starts = [0, *(np.nonzero(np.diff(table[:, 0]) < 0)[0] + 1), len(table)]
    return [table[a:b] for a, b in zip(starts, starts[1:])]


def sweep(path):
    table = spice_io.read_pairs(path, 4)
    pin, pout = [], []
    parts = blocks(table)
    if len(parts) < 3:
        raise MeasureError(f"{path}: {len(parts)} power steps, too few for a compression point")
    for block in parts:
        time = block[:, 0]
        out = block[:, 1] - block[:, 3]
        source = block[:, 5] - block[:, 7]
        # available power of the open-circuit source into 100 ohm, and power delivered to the 100 ohm load
        available = compression.tone_amplitude(time, source, CARRIER) ** 2 / (8 * DIFFERENTIAL_OHM)
        delivered = compression.tone_amplitude(time, out, CARRIER) ** 2 / (2 * DIFFERENTIAL_OHM)
        pin.append(10 * np.log10(available / 1e-3))
        pout.append(10 * np.log10(delivered / 1e-3))
    return np.array(pin), np.array(pout)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    points = {}
    for word in range(8):
        pin, pout = sweep(folder / f"p1db_w{word}.txt")
        points[word] = compression.p1db(pin, pout)
        print(f"state {word}: input P1dB {points[word]:.2f} dBm")
    worst = min(points, key=points.get)
    print(f"worst state {worst}")
    print(f"ip1db_dbm = {points[worst]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"p1db: {error}")
