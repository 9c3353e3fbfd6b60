"""bands bench: the production trim procedure run at the centre of each temperature band, on the model's tables.

Each band's codes are found at its centre and 1.2 V, and the 9-11 GHz rms phase error is taken at both ends of the
band with those codes and with the single code set found at 27 C and 1.2 V. Every table is made on the corner's
process, passives and mismatch sample. The corner's own temperature and supply are not used.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common, tables  # noqa: E402
from benches import model as model_bench  # noqa: E402
from measure import model  # noqa: E402
from measure.common import MeasureError  # noqa: E402

VOLTS = 1.2
PRODUCTION_C = 27.0
BANDS = (("cold", -40.0, -20.0, 0.0), ("room", 0.0, 22.5, 45.0), ("hot", 45.0, 65.0, 85.0))
ENDS = ("low", "high")


def label_of(temp):
    return "t" + f"{temp:g}".replace("-", "m").replace(".", "p")


def spice_sources():
    return {path.name: path.read_bytes() for path in sorted((common.ROOT / "spice").iterdir()) if path.is_file()}


def band_rms(folder, program, temp, codes):
    result = model_bench.run_bench(folder, program, label_of(temp), codes)
    return model.band_rms_deg(result["sweep"]["given"])


def main():
    where = common.conditions()
    folder = where["folder"]

    # Every deck reads the cell levels from spice/ as it starts, so an edit made during the run is refused, since
    # the tables would then mix two designs.
    sources = spice_sources()
    temps = sorted({PRODUCTION_C} | {temp for _, *band in BANDS for temp in band})
    for temp in temps:
        tables.make(where, folder, label_of(temp), temp, VOLTS, model_bench.GRID)
    if spice_sources() != sources:
        raise common.BenchError("spice/ changed while the tables were made; run again on one design")
    # the procedure reads settled values only, which the model holds exactly with no gate time constant, and
    # each Icarus run is then about ten times shorter
    program = model_bench.compile_bench(folder, ["-Pmodel_tb.GATE_TAU_NS=0"])
    held = model_bench.run_bench(folder, program, label_of(PRODUCTION_C))["codes"]

    figures = {f"held_code_{cell.removeprefix('lattice')}": code for cell, code in zip(tables.CELLS, held)}
    for name, low, centre, high in BANDS:
        codes = model_bench.run_bench(folder, program, label_of(centre))["codes"]
        figures.update({f"{name}_low_c": low, f"{name}_centre_c": centre, f"{name}_high_c": high})
        for cell, code in zip(tables.CELLS, codes):
            figures[f"{name}_code_{cell.removeprefix('lattice')}"] = code
        for end, temp in zip(ENDS, (low, high)):
            figures[f"{name}_rms_{end}_deg"] = band_rms(folder, program, temp, codes)
            figures[f"{name}_rms_{end}_held_deg"] = band_rms(folder, program, temp, held)

    figures["seed"] = int(where["seed"] or 0)
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, tables.TableError, MeasureError) as error:
        sys.exit(f"bands: {error}")
