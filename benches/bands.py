"""bands bench: the code set of each temperature band, chosen by the cascade's 9-11 GHz rms on the model's tables,
against the single set that the production procedure finds at 27 C.

Every table is made at 1.2 V on the corner's process, passives and mismatch sample. The corner's own temperature
and supply are not used.
"""

import itertools
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common, tables  # noqa: E402
from benches import model as model_bench  # noqa: E402
from measure import model, trim  # noqa: E402
from measure.common import MeasureError  # noqa: E402

VOLTS = 1.2
PRODUCTION_C = 27.0
BANDS = (("cold", -40.0, 0.0), ("room", 0.0, 45.0), ("hot", 45.0, 85.0))
ENDS = ("low", "high")
CODE_SETS = tuple(itertools.product(trim.CODES, repeat=len(tables.CELLS)))


def label_of(temp):
    return "t" + f"{temp:g}".replace("-", "m").replace(".", "p")


def spice_sources():
    return {path.name: path.read_bytes() for path in sorted((common.ROOT / "spice").iterdir()) if path.is_file()}


def band_rms(folder, program, label, codes):
    result = model_bench.run_bench(folder, program, label, codes)
    return model.band_rms_deg(result["sweep"]["given"])


def rms_by_set(folder, program, label):
    """The 9-11 GHz rms of the cascade at every code set, on one table."""
    return {codes: band_rms(folder, program, label, codes) for codes in CODE_SETS}


def checked(rms, end):
    if not isinstance(rms, dict):
        raise common.BenchError(f"the {end} end gives no rms by code set")
    missing = [codes for codes in CODE_SETS if codes not in rms]
    if missing:
        raise common.BenchError(f"the {end} end gives no rms for {len(missing)} code sets, the first {missing[0]}")
    for codes in CODE_SETS:
        value = rms[codes]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise common.BenchError(f"the {end} end gives code set {codes} an rms of {value!r}")
    return rms


def band_set(low, high, held):
    """The code set of least rms at the worse end; ties go to the 27 C set, then the lowest codes."""
    low, high = checked(low, "low"), checked(high, "high")
    if tuple(held) not in CODE_SETS:
        raise common.BenchError(f"the 27 C codes {held!r} are not a code set")

    # The worse end is taken, not the rms of the two ends: a part may sit at either end for as long as it runs,
    # and the band's figure is the error it then has.
    worst = {codes: max(low[codes], high[codes]) for codes in CODE_SETS}
    least = min(worst.values())
    tied = [codes for codes in CODE_SETS if worst[codes] <= least + trim.TIE_DEG]
    return tuple(held) if tuple(held) in tied else tied[0]


def main():
    where = common.conditions()
    folder = where["folder"]

    # Every deck reads the cell levels from spice/ as it starts, so an edit made during the run is refused, since
    # the tables would then mix two designs.
    sources = spice_sources()
    ends = sorted({temp for _, *band in BANDS for temp in band})
    for temp in sorted({PRODUCTION_C, *ends}):
        tables.make(where, folder, label_of(temp), temp, VOLTS, model_bench.GRID)
    if spice_sources() != sources:
        raise common.BenchError("spice/ changed while the tables were made; run again on one design")
    # the sweep reads settled values only, which the model holds exactly with no gate time constant, and each
    # Icarus run is then about ten times shorter
    program = model_bench.compile_bench(folder, ["-Pmodel_tb.GATE_TAU_NS=0"])
    held = model_bench.run_bench(folder, program, label_of(PRODUCTION_C))["codes"]
    rms = {temp: rms_by_set(folder, program, label_of(temp)) for temp in ends}

    figures = {f"held_code_{cell.removeprefix('lattice')}": code for cell, code in zip(tables.CELLS, held)}
    for name, low, high in BANDS:
        codes = band_set(rms[low], rms[high], held)
        figures.update({f"{name}_low_c": low, f"{name}_high_c": high})
        for cell, code in zip(tables.CELLS, codes):
            figures[f"{name}_code_{cell.removeprefix('lattice')}"] = code
        for end, temp in zip(ENDS, (low, high)):
            figures[f"{name}_rms_{end}_deg"] = rms[temp][codes]
            figures[f"{name}_rms_{end}_held_deg"] = rms[temp][held]

    figures["seed"] = int(where["seed"] or 0)
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, tables.TableError, MeasureError) as error:
        sys.exit(f"bands: {error}")
