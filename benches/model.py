"""model bench: the real-number model on tables made at the corner, against the transistor cascade at 10 GHz.

Tables are made at the corner's own temperature and supply and at 27 C and 1.2 V, on the corner's process and
mismatch sample. The production procedure of model_tb runs on both. Its codes from the own tables are simulated on
the transistor cascade, and the codes from the 27 C tables are held and evaluated on the own tables.
"""

import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common, sparam, tables  # noqa: E402
from measure import model, sparams  # noqa: E402
from measure.common import MeasureError  # noqa: E402

GRID = (9e9, 11e9, 9)
PRODUCTION = {"temp": 27.0, "vdd": 1.2}
SOURCES = [common.ROOT / "benches" / "model_tb.sv", common.ROOT / "rtl" / "riblattice_model.sv"]


def tool(arguments, folder):
    try:
        return subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise common.BenchError(f"cannot run {arguments[0]}: {error}") from error


def compile_bench(folder, parameters=()):
    program = folder / "model_tb.vvp"
    done = tool(["iverilog", "-g2012", "-I", str(common.ROOT / "benches"), *parameters, "-o", str(program),
                 *map(str, SOURCES)], folder)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not program.exists():
        raise common.BenchError(f"iverilog failed (exit {done.returncode}); see {folder / 'iverilog.log'}")
    return program


def run_bench(folder, program, label, codes=None):
    arguments = ["vvp", "-n", str(program), f"+tables={folder / f'{label}.tab'}"]
    if codes is not None:
        arguments.append("+codes=" + ",".join(str(code) for code in codes))
    done = tool(arguments, folder)
    log = done.stdout + done.stderr
    (folder / f"model_tb_{label}.log").write_text(log)
    if done.returncode:
        raise common.BenchError(f"the model bench on the {label} tables failed (exit {done.returncode}); "
                                f"see {folder / f'model_tb_{label}.log'}")
    return model.parse(done.stdout, codes)


def main():
    where = common.conditions()
    folder = where["folder"]

    tables.make(where, folder, "production", PRODUCTION["temp"], PRODUCTION["vdd"], GRID)
    tables.make(where, folder, "own", where["temp"], where["vdd"], GRID)
    program = compile_bench(folder)
    production = run_bench(folder, program, "production")
    held = production["codes"]
    own = run_bench(folder, program, "own", held)
    chosen = own["codes"]

    _, states = sparam.states(where, folder, "cascade", chosen, (model.TRIM_HZ, model.TRIM_HZ, 1))
    transistor = {word: values[0] for word, values in sparams.mode_by_state(states, "sdd21").items()}

    cascade = own["cascade"]
    model_default = model.rms_deg(cascade["default"]["s21"])
    model_trim = model.rms_deg(cascade["trim"]["s21"])
    model_held = model.rms_deg(cascade["given"]["s21"])
    transistor_trim = model.rms_deg(transistor)
    slopes = model.slopes_deg(own["steps"])

    for label, result in (("27 C, 1.2 V", production), ("the corner's own conditions", own)):
        for bit, cell in enumerate(tables.CELLS):
            print(f"{cell}: model steps by code at 10 GHz, {label}: "
                  + ", ".join(f"{code}: {result['steps'][(bit, code)]:.3f}" for code in range(4))
                  + f"; chosen code {result['codes'][bit]}")
    figures = {
        "agreement_deg": model.agreement_deg(model_trim, transistor_trim),
        "trim_gain_deg": model_default - model_trim,
        "trim_gain_held_deg": model_default - model_held,
        "state_diff_deg": model.state_difference_deg(cascade["trim"]["s21"], transistor),
        "trim_slope_45_deg": slopes[0],
        "trim_slope_90_deg": slopes[1],
        "trim_slope_180_deg": slopes[2],
        "model_rms_default_deg": model_default,
        "model_rms_trim_deg": model_trim,
        "model_rms_held_deg": model_held,
        "transistor_rms_trim_deg": transistor_trim,
    }
    for bit in range(3):
        figures[f"trim_code_own_{bit}"] = chosen[bit]
        figures[f"trim_code_held_{bit}"] = held[bit]
    figures["seed"] = int(where["seed"] or 0)
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, tables.TableError, MeasureError) as error:
        sys.exit(f"model: {error}")
