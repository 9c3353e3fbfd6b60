"""supply bench: phase change of each state over 9-11 GHz as the driver supply moves from 1.08 to 1.32 V.

The trim codes stay at their default (2) and the process and temperature are the corner's.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from measure import sparams  # noqa: E402
from measure.common import MeasureError  # noqa: E402

SUPPLIES = (1.08, 1.32)
START, STOP, POINTS = 9e9, 11e9, 21


def main():
    where = common.conditions()
    folder = where["folder"]
    lines = [common.cascade_deck(where, "supply"), ".control"]
    for volts in SUPPLIES:
        lines.append(f"alter vvdd dc={volts:g}")
        for word in range(8):
            lines += common.word_lines(word, (2, 2, 2), volts)
            lines += common.sp_lines(f"v{volts * 100:.0f}w{word}", POINTS, START, STOP)
    lines.append(".endc")
    common.run(folder, "supply", "\n".join(lines))

    worst, place = -1.0, None
    for word in range(8):
        low, high = (common.sdd21(common.read_sparameters(folder / f"v{volts * 100:.0f}w{word}.txt", POINTS)[1])
                     for volts in SUPPLIES)
        change = sparams.phase_change(low, high)
        if change > worst:
            index = int(np.argmax(np.abs(np.angle(high / low))))
            worst, place = change, (word, START + index * (STOP - START) / (POINTS - 1))
    print(f"worst state {place[0]} at {place[1] / 1e9:.2f} GHz")
    print(f"phase_shift_deg = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError) as error:
        sys.exit(f"supply: {error}")
