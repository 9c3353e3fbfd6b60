"""supply bench: each state's phase shift (its insertion phase relative to word 0) over 9-11 GHz as the driver
supply moves over 1.08-1.32 V.

The trim codes are those that the production procedure chooses at 27 C and 1.2 V on the corner's die, held as a
trimmed part holds them; the process and temperature are the corner's.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common, sparam  # noqa: E402
from measure import sparams  # noqa: E402
from measure.common import MeasureError  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
START, STOP, POINTS = 9e9, 11e9, 21


def run_name(volts, word):
    return f"v{volts * 100:.0f}w{word}"


def main():
    where = common.conditions()
    folder = where["folder"]
    codes, _ = sparam.trim_search(where, folder, "trim27", sparam.PRODUCTION["temp"], sparam.PRODUCTION["vdd"])

    lines = [common.cascade_deck(where, "supply"), ".control"]
    for volts in SUPPLIES:
        lines.append(f"alter vvdd dc={volts:g}")
        for word in range(8):
            lines += common.word_lines(word, codes, volts)
            lines += common.sp_lines(run_name(volts, word), POINTS, START, STOP)
    lines.append(".endc")
    common.run(folder, "supply", "\n".join(lines))

    by_supply = {}
    for volts in SUPPLIES:
        by_supply[volts] = {}
        for word in range(8):
            frequency, s = common.read_sparameters(folder / f"{run_name(volts, word)}.txt", POINTS)
            by_supply[volts][word] = common.sdd21(s)
    shift = sparams.relative_phase_change(by_supply, frequency, START, STOP, 0)

    # each state's own insertion phase, a project figure beside the row
    own = max(sparams.phase_change(by_supply[SUPPLIES[0]][word], by_supply[SUPPLIES[-1]][word]) for word in range(8))

    print(f"trim codes held from 27 C and 1.2 V: {codes[0]}, {codes[1]}, {codes[2]}")
    print(f"worst state {shift.state} at {shift.frequency / 1e9:.2f} GHz")
    figures = {"phase_shift_deg": shift.value, "phase_shift_state": shift.state,
               "insertion_phase_change_deg": own}
    for bit, code in enumerate(codes):
        figures[f"trim_code_{bit}"] = code
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError) as error:
        sys.exit(f"supply: {error}")
