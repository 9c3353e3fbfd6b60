"""logic bench: the sequencer around the real-number model on tables made at tt, and the reset test.

Prints failures (failed checks of benches/logic_tb.sv) and unknown_outputs (benches/reset_tb.sv).
"""

import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common, tables  # noqa: E402

GRID = (10e9, 10e9, 1)
RTL = [common.ROOT / "rtl" / "riblattice_seq.sv", common.ROOT / "rtl" / "riblattice_clock_gate.sv"]
MODEL = common.ROOT / "rtl" / "riblattice_model.sv"
SUMMARY = {"logic_tb": "failures", "reset_tb": "unknown_outputs"}
ITEM = {"logic_tb": "FAIL", "reset_tb": "UNKNOWN"}


def compile_bench(folder, top, sources, parameters=()):
    """Compile in the run folder, so that the bench's include is found beside the bench and nowhere else."""
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(pathlib.Path(sources[0]).parent),
               "-s", top, *[f"-P{top}.{name}={value}" for name, value in parameters], "-o", str(program),
               *map(str, sources)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not program.exists():
        raise common.BenchError(f"iverilog failed on {top} (exit {done.returncode}); "
                                f"see {folder / f'{top}.iverilog.log'}")
    return program


def run_bench(folder, program, top, arguments=()):
    # both benches stop themselves on a watchdog in simulated time
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    if done.returncode:
        raise common.BenchError(f"{top} stopped with exit {done.returncode}; see {folder / f'{top}.log'}")
    return log


def parse(text, top):
    """The count that the bench prints last, checked against its item lines."""
    name, item = SUMMARY[top], ITEM[top]
    lines = [line for line in text.splitlines() if line.strip()]
    if any(re.match(r"(ERROR|FATAL|VVP error|Error)\b", line) for line in lines):
        raise common.BenchError(f"{top} printed an error")
    summary = [index for index, line in enumerate(lines) if line.startswith(f"{name} =")]
    if len(summary) != 1:
        raise common.BenchError(f"{top} printed {len(summary)} '{name} =' lines, not one")
    found = re.fullmatch(rf"{name} = (\d+)", lines[summary[0]].strip())
    if not found:
        raise common.BenchError(f"{top}: '{lines[summary[0]]}' is not a count")
    # vvp may add its own $finish line after the summary, and nothing else may follow
    if any("$finish called at" not in line for line in lines[summary[0] + 1:]):
        raise common.BenchError(f"{top}: the bench printed more after '{name} ='")
    count = int(found[1])
    items = [line for line in lines if line.startswith(f"{item} ")]
    if len(items) != count:
        raise common.BenchError(f"{top} reports {name} = {count} but prints {len(items)} {item} lines")
    return count, items


def main():
    where = common.conditions()
    folder = where["folder"]
    tables.make(where, folder, "logic", where["temp"], where["vdd"], GRID)

    program = compile_bench(folder, "logic_tb", [common.ROOT / "benches" / "logic_tb.sv", *RTL, MODEL])
    failures, failed = parse(run_bench(folder, program, "logic_tb", [f"+tables={folder / 'logic.tab'}"]),
                             "logic_tb")
    program = compile_bench(folder, "reset_tb", [common.ROOT / "benches" / "reset_tb.sv", *RTL])
    unknown, found = parse(run_bench(folder, program, "reset_tb"), "reset_tb")

    for line in failed + found:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, tables.TableError) as error:
        sys.exit(f"logic: {error}")
