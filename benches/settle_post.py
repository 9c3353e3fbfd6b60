"""settle post: output phase against the source at 10 GHz, settling after each word change, state phases, flag margin."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import demod, spice_io  # noqa: E402
from measure.common import MeasureError, wrap_deg  # noqa: E402

CARRIER = 10e9
# word changes at the pins (s), as in benches/settle.sp; the first word, 0, is made after reset
CHANGES = [(42.1e-9, 1), (82.1e-9, 3), (122.1e-9, 2), (162.1e-9, 6), (202.1e-9, 7),
           (242.1e-9, 5), (282.1e-9, 4), (322.1e-9, 0), (362.1e-9, 7)]
END = 402e-9
FINAL_WINDOW = 5e-9
TOLERANCE_DEG = 2.0


def load(path):
    table = spice_io.read_pairs(path, 5)
    if table[-1, 0] < END * 0.999:
        raise MeasureError(f"{path} ends at {table[-1, 0]:g} s, before {END:g} s")
    return table[:, 0], table[:, 1] - table[:, 3], table[:, 5] - table[:, 7], table[:, 9]


def falling_edge(time, level, after, threshold):
    """First time after 'after' at which the level falls through the threshold."""
    index = np.nonzero((time[:-1] > after) & (level[:-1] >= threshold) & (level[1:] < threshold))[0]
    if index.size == 0:
        return None
    i = int(index[0])
    return float(time[i] + (level[i] - threshold) / (level[i] - level[i + 1]) * (time[i + 1] - time[i]))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    time, output, source, delayed = load(folder / "settle.txt")
    centres, phase = demod.phase_track(time, output, source, CARRIER)

    finals = {0: demod.final_phase(centres, phase, CHANGES[0][0], FINAL_WINDOW)}
    settle, margin = [], []
    ends = [change for change, _ in CHANGES[1:]] + [END]
    for (change, word), end in zip(CHANGES, ends):
        taken = demod.settle_time(centres, phase, change, end, TOLERANCE_DEG, final_window=FINAL_WINDOW)
        settle.append(taken)
        finals.setdefault(word, demod.final_phase(centres, phase, end, FINAL_WINDOW))
        fall = falling_edge(time, delayed, change, volts / 2)
        if fall is None or fall > end:
            raise MeasureError(f"delayed did not fall between {change * 1e9:.1f} and {end * 1e9:.1f} ns")
        margin.append(fall - (change + taken))
        print(f"word {word} at {change * 1e9:.1f} ns: settled in {taken * 1e9:.2f} ns, "
              f"delayed fell {(fall - change) * 1e9:.2f} ns after the change")

    half, quarter = demod.classify_states(finals)
    for word in sorted(finals):
        relative = float(wrap_deg(finals[word] - finals[0]))
        print(f"state {word}: {relative:.2f} deg from state 0, error {float(wrap_deg(relative - 45 * word)):.2f} deg")
    print(f"settle_ns = {max(settle) * 1e9:.6g}")
    print(f"states_half_lsb = {half}")
    print(f"states_quarter_lsb = {quarter}")
    print(f"flag_margin_ns = {min(margin) * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"settle: {error}")
