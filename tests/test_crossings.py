import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", REPO / "doc/crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

COMMIT = "0123456789abcdef0123456789abcdef01234567"
CLEAN = "e69de29bb2d1d6434b8b29ae775ad8c2e48c5391"

LIMITS = """\
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "phase_error"
figure = "sparam.phase_deg"
max = 8
unit = "deg"

[[spec]]
name = "phase_error_mismatch"
figure = "sparam.phase_deg"
max = 8
unit = "deg"
samples = 3
corners = ["tt"]

[[spec]]
name = "wide_error"
figure = "sparam.wide_deg"
max = 10
unit = "deg"
stretch = true

[[spec]]
name = "flag_margin"
figure = "settle.flag_ns"
min = 0
unit = "ns"
"""

PROJECT_ROW = """
[[spec]]
name = "cell_match"
figure = "sparam.match_db"
max = -20
unit = "dB"
"""

# sparam at hot: every row judged, one missed, mismatch samples of the tt-only row
SPARAM_HOT = ("""\
sparam hot: phase_deg=1.25, wide_deg=3.5, match_db=-15.5, code=2
sparam hot mismatch: phase_deg=1.5..2.5(sigma 0.4)
row phase_error, met on the schematic: 1.25 deg (at most 8) at hot
row phase_error_mismatch, met on the schematic: 2.5 deg (at most 8) at hot sample 2; 3 values from 1.5 to 2.5
row wide_error, met on the schematic: 3.5 deg (at most 10) at hot
row cell_match, missed on the schematic: -15.5 dB (at most -20) at hot
Not a sign-off. Schematic of cell; runs in build/signoff/crossings.sim.sparam/spec
""", """\
row,where,value,unit,netlist
phase_error,hot,1.25,deg,schematic
phase_error_mismatch,hot sample 1,1.5,deg,schematic
phase_error_mismatch,hot sample 2,2.5,deg,schematic
phase_error_mismatch,hot sample 3,2.0,deg,schematic
wide_error,hot,3.5,deg,schematic
cell_match,hot,-15.5,dB,schematic
""")

# sparam at cold: a line that signoff cut short, so the figures come from the bench's own log
SPARAM_COLD = ("""\
sparam cold: phase_deg=2, wide_deg=4 and 2 more
row phase_error, met on the schematic: 2 deg (at most 8) at cold
row phase_error_mismatch, met on the schematic: 3 deg (at most 8) at cold sample 2; 3 values from 1 to 3
row wide_error, met on the schematic: 4 deg (at most 10) at cold
row cell_match, met on the schematic: -21 dB (at most -20) at cold
Not a sign-off. Schematic of cell; runs in build/signoff/crossings.sim.sparam/spec
""", """\
row,where,value,unit,netlist
phase_error,cold,2.0,deg,schematic
phase_error_mismatch,cold sample 1,1.0,deg,schematic
phase_error_mismatch,cold sample 2,3.0,deg,schematic
phase_error_mismatch,cold sample 3,2.0,deg,schematic
wide_error,cold,4.0,deg,schematic
cell_match,cold,-21.0,dB,schematic
""")
SPARAM_COLD_COMMAND = """\
lattice45: steps by code at 10 GHz: 0: 45.22, 1: 44.56; chosen code 1
phase_deg = 2.00001
wide_deg = 4
match_db = -21
code = 1
"""

SETTLE_HOT = ("""\
settle hot: settle_ns=9.5, flag_ns=2.5
row flag_margin, met on the schematic: 2.5 ns (at least 0) at hot
Not a sign-off. Schematic of cell; runs in build/signoff/crossings.sim.settle/spec
""", """\
row,where,value,unit,netlist
flag_margin,hot,2.5,ns,schematic
""")

IDLE_HOT = ("""\
idle hot: ngspice: Error: unknown subckt: xseq, Simulation interrupted due to error!; see run.log
Not a sign-off. Schematic of cell; runs in build/signoff/crossings.sim.idle/spec
""", None)

SCHEMATICS = """\
cell.schematic.spice ** sch_path: xschem/cell.sch
inductor.schematic.spice * inductor
"""
EXTRACTED = """\
cell.spice * cell, extracted by Magic
inductor.schematic.spice * inductor
"""

EXPECTED = """\
The runs started on 2026-01-01 10:00 UTC at commit 0123456789ab. Every cell was simulated from its schematic.

======  =========  ====================  =========  ================  ==============  ============  ======================
Bench   Figure     Row                   Limit      hot               cold            Least margin  Status
======  =========  ====================  =========  ================  ==============  ============  ======================
sparam  phase_deg  phase_error           <= 8 deg   1.25              2               6 (cold)      met
sparam  phase_deg  phase_error_mismatch  <= 8 deg   2.5 (worst of 3)  3 (worst of 3)  5 (cold)      met, held at tt only
sparam  wide_deg   wide_error            <= 10 deg  3.5               4               6 (cold)      met, stretch
sparam  match_db   cell_match            <= -20 dB  -15.5             -21             -4.5 (hot)    missed at hot, pending
sparam  code                                        2                 1
settle  settle_ns                                   9.5
settle  flag_ns    flag_margin           >= 0 ns    2.5                               2.5 (hot)     met
idle                                                failed
======  =========  ====================  =========  ================  ==============  ============  ======================

Failed runs:

- idle at hot, exit 1: ngspice: Error: unknown subckt: xseq, Simulation interrupted due to error!; see run.log (log {log})
"""


def write_case(folder):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n' + PROJECT_ROW)
    (folder / "pending").write_text("riblattice:spec:cell_match    missed, see failures\n")
    kept = folder / "kept"
    kept.mkdir()
    for name in ("state", "state.end"):
        (kept / name).write_text(f"2026-01-01 10:00 UTC\n{COMMIT}\n{CLEAN}\n")
    (kept / "runs").write_text("sparam hot\nsparam cold\nsettle hot\nidle hot\n")
    for run, status, (log, values) in (("sparam.hot", 1, SPARAM_HOT), ("sparam.cold", 0, SPARAM_COLD),
                                       ("settle.hot", 0, SETTLE_HOT), ("idle.hot", 1, IDLE_HOT)):
        (kept / run).mkdir()
        (kept / run / "exit").write_text(f"{status}\n")
        (kept / run / "sim.log").write_text(log)
        (kept / run / "netlists").write_text(SCHEMATICS if values is not None else "")
        if values is not None:
            (kept / run / "values.csv").write_text(values)
    (kept / "sparam.cold" / "command.log").write_text(SPARAM_COLD_COMMAND)
    return kept


def report(folder):
    return crossings.report(folder / "kept", folder / "config.toml", folder / "pending")


def test_known_runs_give_the_known_table(tmp_path):
    kept = write_case(tmp_path)
    assert report(tmp_path) == EXPECTED.format(log=kept / "idle.hot" / "sim.log")


@pytest.mark.parametrize("order", [[1.5, 2.5, 2.0], [2.5, 2.0, 1.5]])
def test_worst_sample_of_a_max_row_is_the_largest(order):
    row = {"name": "phase_error_mismatch", "figure": "sparam.phase_deg", "max": 8, "unit": "deg"}
    run = {"bench": "sparam", "crossing": "hot", "figures": [("phase_deg", "1.5")],
           "measured": {row["name"]: order}, "verdicts": {row["name"]: "met on the schematic"}}
    [line] = crossings.bench_lines([run], {row["name"]: row}, set(), ["hot"])
    assert line[4:6] == ["2.5 (worst of 3)", "5.5 (hot)"]


@pytest.mark.parametrize("order", [[3.0, 1.0], [1.0, 3.0]])
def test_worst_sample_of_a_min_row_is_the_smallest(order):
    row = {"name": "flag_margin", "figure": "settle.flag_ns", "min": 0, "unit": "ns"}
    run = {"bench": "settle", "crossing": "hot", "figures": [("flag_ns", "1")],
           "measured": {row["name"]: order}, "verdicts": {row["name"]: "met on the schematic"}}
    [line] = crossings.bench_lines([run], {row["name"]: row}, set(), ["hot"])
    assert line[4:6] == ["1 (worst of 2)", "1 (hot)"]


@pytest.mark.parametrize("order", [["hot", "cold"], ["cold", "hot"]])
def test_least_margin_is_taken_over_the_crossings(order):
    row = {"name": "s11_worst", "figure": "sparam.s11_db", "max": -9, "unit": "dB"}
    found = {"hot": -12.5, "cold": -9.5}
    runs = [{"bench": "sparam", "crossing": crossing, "figures": [("s11_db", str(found[crossing]))],
             "measured": {row["name"]: [found[crossing]]}, "verdicts": {row["name"]: "met on the schematic"}}
            for crossing in order]
    [line] = crossings.bench_lines(runs, {row["name"]: row}, set(), order)
    assert line[-2] == "0.5 (cold)"


def test_a_row_missed_at_every_crossing_says_so(tmp_path):
    kept = write_case(tmp_path)
    log, values = SPARAM_COLD
    (kept / "sparam.cold" / "sim.log").write_text(log.replace("cell_match, met", "cell_match, missed"))
    (kept / "sparam.cold" / "exit").write_text("1\n")
    assert "missed at every crossing, pending" in report(tmp_path)


def test_an_extracted_cell_is_named_with_its_runs(tmp_path):
    kept = write_case(tmp_path)
    (kept / "sparam.cold" / "netlists").write_text(EXTRACTED)
    (kept / "settle.hot" / "netlists").write_text(EXTRACTED)
    assert report(tmp_path).splitlines()[0] == (
        "The runs started on 2026-01-01 10:00 UTC at commit 0123456789ab. cell was simulated from a netlist that "
        "is not its schematic (cell, extracted by Magic) in 2 of 4 runs: sparam at cold, settle at hot. "
        "Every other cell was simulated from its schematic.")


def test_a_row_names_the_crossings_where_its_run_failed(tmp_path):
    kept = write_case(tmp_path)
    (kept / "sparam.cold" / "sim.log").write_text("sparam cold: the command of bench sparam exited with 1\n")
    (kept / "sparam.cold" / "exit").write_text("1\n")
    lines = report(tmp_path).splitlines()
    assert lines[5].split("  ")[-1].strip() == "met, not measured at cold"
    assert lines[5].split()[6:8] == ["1.25", "failed"]


def test_a_work_tree_that_changed_during_the_runs_is_said(tmp_path):
    kept = write_case(tmp_path)
    (kept / "state").write_text(f"2026-01-01 10:00 UTC\n{COMMIT}\n{CLEAN}\n M spice/riblattice_rf.spice\n")
    (kept / "state.end").write_text(f"2026-01-01 10:30 UTC\n{COMMIT}\n{COMMIT}\n M spice/riblattice_rf.spice\n")
    text = report(tmp_path)
    assert "The work tree was dirty: spice/riblattice_rf.spice." in text
    assert "Tracked files changed while the runs were made (they ended on 2026-01-01 10:30 UTC)" in text
    assert "Paths whose status" not in text and "commit moved" not in text


def test_a_file_added_during_the_runs_is_named(tmp_path):
    kept = write_case(tmp_path)
    (kept / "state.end").write_text(f"2026-01-01 10:30 UTC\n{COMMIT}\n{CLEAN}\n?? benches/cell45.sp\n")
    text = report(tmp_path)
    assert "Paths whose status changed while the runs were made: benches/cell45.sp." in text
    assert "Tracked files changed" not in text


def test_a_row_left_unjudged_is_a_failed_run(tmp_path):
    kept = write_case(tmp_path)
    log, _ = SETTLE_HOT
    (kept / "settle.hot" / "sim.log").write_text(log.replace(
        "met on the schematic: 2.5 ns", "not measured: 1 of 1 runs gave no value"))
    lines = report(tmp_path).splitlines()
    assert [line.split() for line in lines if line.startswith("settle")] == [["settle", "failed"]]
    assert "- settle at hot, exit 0: settle_ns=9.5, flag_ns=2.5 (rows left unjudged: flag_margin)" in lines[-2]


@pytest.mark.parametrize("damage", [
    lambda kept: (kept / "sparam.hot" / "values.csv").unlink(),
    lambda kept: (kept / "sparam.hot" / "values.csv").write_text("row;value\nphase_error;1.25\n"),
    lambda kept: (kept / "sparam.hot" / "values.csv").write_text(SPARAM_HOT[1].replace("1.25", "one")),
    lambda kept: (kept / "sparam.hot" / "values.csv").write_text(SPARAM_HOT[1].replace("wide_error,hot,3.5,", "")),
    lambda kept: (kept / "sparam.hot" / "values.csv").write_text(SPARAM_HOT[1].replace(",hot,", ",cold,")),
    lambda kept: (kept / "sparam.cold" / "command.log").unlink(),
    lambda kept: (kept / "sparam.cold" / "command.log").write_text(SPARAM_COLD_COMMAND.replace("= 2.00001", "= 2.02")),
    lambda kept: (kept / "sparam.cold" / "command.log").write_text(SPARAM_COLD_COMMAND.replace("= 2.00001", "= -2")),
    lambda kept: (kept / "sparam.cold" / "command.log").write_text(SPARAM_COLD_COMMAND.replace("code = 1\n", "")),
    lambda kept: (kept / "settle.hot" / "netlists").unlink(),
    lambda kept: (kept / "settle.hot" / "netlists").write_text(""),
    lambda kept: (kept / "settle.hot" / "netlists").write_text("cell\n"),
    lambda kept: (kept / "settle.hot" / "exit").write_text("ok\n"),
    lambda kept: (kept / "settle.hot" / "sim.log").unlink(),
    lambda kept: (kept / "settle.hot" / "sim.log").write_text(SETTLE_HOT[0].replace("flag_ns=2.5", "flag_ns=2.5ns")),
    lambda kept: (kept / "settle.hot" / "sim.log").write_text(SETTLE_HOT[0].replace("flag_ns=2.5", "flag_ns")),
    lambda kept: (kept / "runs").write_text("sparam hot\nsupply hot\n"),
    lambda kept: (kept / "runs").write_text(""),
    lambda kept: (kept / "state").write_text("2026-01-01\n"),
    lambda kept: (kept / "state.end").unlink(),
])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    damage(write_case(tmp_path))
    with pytest.raises(crossings.CrossingsError):
        report(tmp_path)


def test_the_command_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        crossings.main([str(tmp_path / "nothing")])
    assert stopped.value.code != 0
