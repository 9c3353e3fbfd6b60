"""sparam bench: production trim at 10 GHz, then the eight states of the cascade from 8 to 12 GHz.

The trim codes are chosen once for the die, as in production, at 27 C and 1.2 V on the corner's process and
mismatch sample. They are then held while the states are measured at the corner's own temperature and supply.
The same procedure run at the corner's own temperature and supply gives the trim gain rows.
"""

import pathlib
import sys

import numpy as np
import skrf

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from measure import sparams, trim  # noqa: E402
from measure.common import MeasureError  # noqa: E402

PRODUCTION = {"temp": 27.0, "vdd": 1.2}
TRIM_HZ = 10e9
WIDE = (8e9, 12e9, 81)
SUPPLIES = (1.08, 1.32)
BAND = (9e9, 11e9)
CELLS = ("lattice45", "lattice90", "lattice180")


def trim_search(where, folder, name, temp, volts):
    """Each bit toggled from word 0 at each code, at one temperature and supply; the code nearest its ideal step.
    Word 0 is taken at the same codes, since a static trim pin holds both words."""
    lines = [common.cascade_deck(where, f"sparam trim search {name}"), ".control", f"option temp={temp:g}",
             f"alter vvdd dc={volts:g}"]
    runs, reference = [], {}
    for bit in range(3):
        for code in trim.CODES:
            codes = [2, 2, 2]
            codes[bit] = code
            reference[bit, code] = f"{name}_w0_" + "".join(map(str, codes))
            if reference[bit, code] not in [run for run, _, _ in runs]:
                runs.append((reference[bit, code], 0, tuple(codes)))
            runs.append((f"{name}_b{bit}c{code}", 1 << bit, tuple(codes)))
    for run, word, codes in runs:
        lines += common.word_lines(word, codes, volts)
        lines += common.sp_lines(run, 1, TRIM_HZ, TRIM_HZ)
    lines.append(".endc")
    common.run(folder, name, "\n".join(lines))

    transmission = {run: common.sdd21(common.read_sparameters(folder / f"{run}.txt", 1)[1]) for run, _, _ in runs}
    chosen, steps = [], {}
    for bit, cell in enumerate(CELLS):
        by_code = {code: float(trim.phase_step(transmission[reference[bit, code]],
                                               transmission[f"{name}_b{bit}c{code}"])[0])
                   for code in trim.CODES}
        steps[cell] = by_code
        chosen.append(trim.best_code(by_code, common.STEPS[cell]))
    return tuple(chosen), steps


def states(where, folder, name, codes, grid=WIDE, physical=False):
    """Touchstone files of the eight states at the corner's temperature and supply; physical puts every spiral
    on its physical series R in place of the stated Q."""
    start, stop, points = grid
    lines = [common.cascade_deck(where, f"sparam states {name}")]
    if physical:
        lines.append(".param spiral_physical = 1")
    lines.append(".control")
    for word in range(8):
        lines += common.word_lines(word, codes, where["vdd"])
        lines += common.sp_lines(f"{name}{word}", points, start, stop)
    lines.append(".endc")
    common.run(folder, name, "\n".join(lines))
    paths = []
    for word in range(8):
        frequency, s = common.read_sparameters(folder / f"{name}{word}.txt", points)
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
        path = folder / f"{name}{word}.s4p"
        network.write_touchstone(str(path.with_suffix("")))
        paths.append(path)
    return sparams.read_states(paths)


def cell_alone(where, folder, cell):
    """One cell with its arm inductors and port lines: worst Sdd11, Sdd22 and insertion loss of state A and state B
    at code 2 over 9-11 GHz, its 10 GHz step at each trim code, both states at that code, and the largest change
    of its step (state B relative to state A) over 9-11 GHz and the supply range, worst of the four codes."""
    start, stop, points = 9e9, 11e9, 21
    level = f"cell{cell.removeprefix('lattice')}"
    volts = where["vdd"]
    lines = [f"* sparam {cell} alone", f".include {where['header']}", f".include {where['netlist']}",
             f".include {common.ROOT}/spice/{level}.spice", "vvdd vdd 0 {vdd}",
             *[f"vp{n} p{n} 0 dc 0 ac 1 portnum {n} z0 50" for n in range(1, 5)],
             "va en_a 0 0", "vb en_b 0 0", "vt0 trim0 0 0", "vt1 trim1 0 0",
             f"x1 p1 p2 p3 p4 en_a en_b trim0 trim1 vdd 0 {level}", ".control"]
    # the corner's own supply is one of the supply ends at the slow and fast corners, so each point runs once
    runs = [(state, code, supply) for state in "ab" for code in trim.CODES for supply in sorted({volts, *SUPPLIES})]
    for state, code, supply in runs:
        lines += [f"alter vvdd dc={supply:g}", f"alter va dc={supply if state == 'a' else 0:g}",
                  f"alter vb dc={supply if state == 'b' else 0:g}", f"alter vt0 dc={supply if code & 1 else 0:g}",
                  f"alter vt1 dc={supply if code & 2 else 0:g}",
                  *common.sp_lines(f"{cell}_{state}{code}_v{supply * 100:.0f}", points, start, stop)]
    lines.append(".endc")
    common.run(folder, cell, "\n".join(lines))

    found = {}
    for state, code, supply in runs:
        frequency, s = common.read_sparameters(folder / f"{cell}_{state}{code}_v{supply * 100:.0f}.txt", points)
        found[state, code, supply] = sparams.mixed_mode(s)
    at_trim = int(np.argmin(np.abs(frequency - TRIM_HZ)))
    nominal = [found[state, 2, volts] for state in "ab"]
    worst = {name: max(float(np.max(20 * np.log10(np.abs(modes[name])))) for modes in nominal)
             for name in ("sdd11", "sdd22")}
    worst["loss"] = max(float(np.max(-20 * np.log10(np.abs(modes["sdd21"])))) for modes in nominal)
    steps = {code: float(trim.phase_step(found["a", code, volts]["sdd21"][at_trim],
                                         found["b", code, volts]["sdd21"][at_trim]))
             for code in trim.CODES}
    worst["supply"] = max(
        sparams.relative_phase_change({supply: {state: found[state, code, supply]["sdd21"] for state in "ab"}
                                       for supply in SUPPLIES}, frequency, *BAND, "a").value
        for code in trim.CODES)
    return worst, steps


def rms_at_trim(frequency, by_state):
    return sparams.phase_rms(sparams.mode_by_state(by_state, "sdd21"), frequency, TRIM_HZ, TRIM_HZ).value


def main():
    where = common.conditions()
    folder = where["folder"]
    held, steps_held = trim_search(where, folder, "trim27", PRODUCTION["temp"], PRODUCTION["vdd"])
    own, steps_own = trim_search(where, folder, "trimown", where["temp"], where["vdd"])
    for label, codes, steps in (("27 C, 1.2 V", held, steps_held), ("the corner's own conditions", own, steps_own)):
        for cell, code in zip(CELLS, codes):
            print(f"{cell}: steps by code at 10 GHz, {label}: "
                  + ", ".join(f"{c}: {s:.3f}" for c, s in steps[cell].items()) + f"; chosen code {code}")

    frequency, trimmed = states(where, folder, "trim", held)
    _, plain = states(where, folder, "plain", (2, 2, 2))
    sdd21 = sparams.mode_by_state(trimmed, "sdd21")
    sdd21_plain = sparams.mode_by_state(plain, "sdd21")
    _, physical = states(where, folder, "physical", held, physical=True)
    loss_physical = sparams.loss_worst(sparams.mode_by_state(physical, "sdd21"), frequency, *BAND).value
    figures = {
        "phase_rms_trim_deg": sparams.phase_rms(sdd21, frequency, *BAND).value,
        "phase_rms_untrim_deg": sparams.phase_rms(sdd21_plain, frequency, *BAND).value,
        "phase_rms_trim_wide_deg": sparams.phase_rms(sdd21, frequency, 8e9, 12e9).value,
        "il_worst_db": sparams.loss_worst(sdd21, frequency, *BAND).value,
        "amp_rms_db": sparams.amplitude_rms(sdd21, frequency, *BAND).value,
        "s11_worst_db": sparams.return_worst(sparams.mode_by_state(trimmed, "sdd11"), frequency, *BAND).value,
        "s22_worst_db": sparams.return_worst(sparams.mode_by_state(trimmed, "sdd22"), frequency, *BAND).value,
    }
    figures["il_physical_db"] = loss_physical
    figures["loss_physical_excess_db"] = loss_physical - figures["il_worst_db"]
    for bit, code in enumerate(held):
        figures[f"trim_code_{bit}"] = code
    figures["seed"] = int(where["seed"] or 0)

    # trim bank: binary steps, and what the procedure gains at 10 GHz
    figures["trim_departure_units"] = max(trim.step_departure(steps[cell])
                                          for steps in (steps_held, steps_own) for cell in CELLS)
    for cell in CELLS:
        figures[f"trim_unit_{cell.removeprefix('lattice')}_deg"] = trim.unit_deg(steps_own[cell])
    rms_plain = rms_at_trim(frequency, plain)
    rms_held = rms_at_trim(frequency, trimmed)
    rms_own = rms_at_trim(*states(where, folder, "own", own, (TRIM_HZ, TRIM_HZ, 1)))
    for bit, code in enumerate(own):
        figures[f"trim_code_own_{bit}"] = code
    figures["trim_rms_default_deg"] = rms_plain
    figures["trim_gain_deg"] = rms_plain - rms_own
    figures["trim_gain_held_deg"] = rms_plain - rms_held

    for cell in CELLS:
        short = cell.removeprefix("lattice")
        worst, steps = cell_alone(where, folder, cell)
        figures[f"cell{short}_supply_deg"] = worst.pop("supply")
        for name, value in worst.items():
            figures[f"cell{short}_{name}_db"] = value
        for code, step in steps.items():
            figures[f"cell{short}_step_code{code}_deg"] = step
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError) as error:
        sys.exit(f"sparam: {error}")
