import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import logic, tables
from benches.common import BenchError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests" / "cases" / "logic_tables.tab"
PATCH = ROOT / "tests" / "faults" / "make_on_breaking_edge.patch"
DESIGN_FILES = [
    "rtl/riblattice_seq.sv", "rtl/riblattice_clock_gate.sv", "rtl/riblattice_model.sv",
    "benches/logic_tb.sv", "benches/reset_tb.sv", "benches/trim_procedure.svh",
]

# a run takes about 2 s at this gate time constant, against 30 s at the bench's own, and the model still lags each
# make by a few steps
FAST_TAU_NS = 0.02

CATEGORIES = [
    "unknown", "both_high", "break_time", "release", "reset_async", "delayed_rise", "delayed_high", "delayed_fall",
    "settled_phase", "make_target", "sequence", "gate_idle", "clock_stop", "final_state", "model_valid", "trim",
]
# checks that guard the bench itself rather than catch a design fault
GUARDS = {"model_valid"}

SEQ = "rtl/riblattice_seq.sv"
GATE = "rtl/riblattice_clock_gate.sv"
PROCEDURE = "benches/trim_procedure.svh"

# each fault must be caught by every check named beside it
FAULTS = {
    "both_enables_high": (SEQ, [("assign en_a = made_a & ~made_b;\n    assign en_b = made_b & ~made_a;",
                                 "assign en_a = made_a;\n    assign en_b = made_b;")], {"both_high"}),
    "break_shorter_than_clock": (SEQ, [("assign run = sync[1];", "assign run = rst_n;")], {"break_time", "release"}),
    "one_synchroniser_flop": (SEQ, [("assign run = sync[1];", "assign run = sync[0];")], {"release"}),
    "delayed_falls_early": (SEQ, [("(next_count != 0)", "(next_count > 1)")], {"delayed_fall"}),
    "delayed_rises_late": (SEQ, [("delayed      <= change | pending", "delayed      <= pending")],
                           {"delayed_rise", "delayed_high"}),
    "delayed_follows_phase": (SEQ, [
        ("    logic                   change;\n", "    logic                   change;\n    logic                   flag;\n"),
        ("            delayed      <= 1'b1;", "            flag         <= 1'b1;"),
        ("            delayed      <= change", "            flag         <= change"),
        ("    // clock gate", "    assign delayed = flag | change;\n\n    // clock gate")], {"delayed_rise"}),
    "pending_ignored": (SEQ, [("assign pending = ~&settled;", "assign pending = 1'b0;")],
                        {"settled_phase", "delayed_fall"}),
    "made_side_swapped": (SEQ, [("next_a[i] = !phase[i];\n                next_b[i] = phase[i];",
                                 "next_a[i] = phase[i];\n                next_b[i] = !phase[i];")],
                          {"make_target", "final_state"}),
    "change_restarts_every_bit": (
        SEQ, [("end else if ((en_a[i] && !phase[i]) || (en_b[i] && phase[i])) begin",
               "end else if (!change && ((en_a[i] && !phase[i]) || (en_b[i] && phase[i]))) begin")], {"sequence"}),
    "synchronous_reset": (SEQ, [("always_ff @(posedge gated_clk or negedge rst_n)", "always_ff @(posedge gated_clk)")],
                          {"reset_async"}),
    "delayed_without_reset": (SEQ, [("            delayed      <= 1'b1;\n", "")], {"unknown"}),
    "clock_never_gated": (SEQ, [("assign gate_enable = delayed | change | pending;", "assign gate_enable = 1'b1;")],
                          {"gate_idle"}),
    "gate_latch_open_high": (GATE, [("if (!clk)", "if (clk)")], {"clock_stop"}),
    "trim_step_reversed": (PROCEDURE, [("phase_from(s21_re, s21_im, reference_re, reference_im);",
                                        "phase_from(reference_re, reference_im, s21_re, s21_im);")], {"trim"}),
}


def copy_design(tmp_path):
    design = tmp_path / "design"
    for name in DESIGN_FILES:
        (design / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, design / name)
    return design


def mutate(design, name, edits):
    path = design / name
    source = path.read_text()
    for original, replacement in edits:
        assert source.count(original) == 1, f"the fault no longer applies to {name}: {original!r}"
        source = source.replace(original, replacement)
    path.write_text(source)


def run_logic(tmp_path, design, table=TABLE, tau_ns=FAST_TAU_NS):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    sources = [design / "benches/logic_tb.sv", design / SEQ, design / GATE, design / "rtl/riblattice_model.sv"]
    program = logic.compile_bench(folder, "logic_tb", sources, [("GATE_TAU_NS", tau_ns)])
    text = logic.run_bench(folder, program, "logic_tb", [f"+tables={table}"])
    count, failed = logic.parse(text, "logic_tb")
    for line in failed:
        assert re.match(r"FAIL \w+ \d+\.\d{3} \S", line), line
    checks = {name: int(value) for name, value in re.findall(r"(?m)^checks (\w+) (\d+)$", text)}
    return count, {line.split()[1] for line in failed}, checks, text


def run_reset(tmp_path, design):
    folder = tmp_path / "reset"
    folder.mkdir(exist_ok=True)
    program = logic.compile_bench(folder, "reset_tb", [design / "benches/reset_tb.sv", design / SEQ, design / GATE])
    return logic.parse(logic.run_bench(folder, program, "reset_tb"), "reset_tb")


def trim_printout(text):
    found = re.search(r"(?m)^trim codes (\d) (\d) (\d), rms phase error at 10 GHz ([\d.]+) deg untrimmed, "
                      r"([\d.]+) deg trimmed$", text)
    assert found, text[-2000:]
    return tuple(int(code) for code in found.groups()[:3]), float(found[4]), float(found[5])


def shifted_table(path, offset_codes):
    """The case table with every bit's leading state moved so that code 2 - offset_codes gives the ideal step."""
    frequency, entries = tables.read(TABLE)
    for (bit, state, code), values in list(entries.items()):
        if state == 1:
            turn = np.exp(-1j * np.radians(1.5 * offset_codes))
            entries[(bit, state, code)] = (values[0], values[1] * turn, values[2] * turn, values[3])
    tables.write(path, frequency, entries)
    return path


# case table

def test_case_table_is_ideal():
    frequency, entries = tables.read(TABLE)
    assert np.array_equal(frequency, [10e9])
    for bit in range(3):
        for code in range(4):
            lagging = entries[(bit, 0, code)][1][0]
            leading = entries[(bit, 1, code)][1][0]
            step = np.degrees(np.angle(leading * np.conj(lagging)))
            ideal = 45.0 * 2 ** bit + 1.5 * (2 - code)
            assert (step - ideal + 180) % 360 - 180 == pytest.approx(0, abs=1e-9)
            assert abs(lagging) == pytest.approx(0.9) and abs(leading) == pytest.approx(0.9)
            assert abs(entries[(bit, 2, code)][1][0]) == pytest.approx(0.3)


# the logic bench on the clean design

def test_clean_design_passes(tmp_path):
    count, failed, checks, text = run_logic(tmp_path, copy_design(tmp_path))
    assert count == 0 and failed == set(), text[-3000:]
    assert sorted(checks) == sorted(CATEGORIES)
    assert [name for name in CATEGORIES if checks[name] == 0] == []

    settled = dict(re.findall(r"(?m)^word (\d) settled at (-?[\d.]+) deg$", text))
    assert len(settled) == 8
    for word, angle in settled.items():
        assert (float(angle) - 45.0 * int(word) + 180) % 360 - 180 == pytest.approx(0, abs=1e-3)

    codes, untrimmed, trimmed = trim_printout(text)
    assert codes == (2, 2, 2)
    assert untrimmed == pytest.approx(0, abs=1e-6) and trimmed == pytest.approx(0, abs=1e-6)


def test_trim_moves_off_the_default_code(tmp_path):
    table = shifted_table(tmp_path / "shifted.tab", 1)
    count, failed, _, text = run_logic(tmp_path, copy_design(tmp_path), table)
    assert count == 0, text[-3000:]

    # word k is 1.5 deg short on each of its set bits at code 2: rms of -1.5 x (1 1 2 1 2 2 3)
    codes, untrimmed, trimmed = trim_printout(text)
    assert codes == (1, 1, 1)
    assert untrimmed == pytest.approx(1.5 * np.sqrt(24 / 7), abs=1e-4)
    assert trimmed == pytest.approx(0, abs=1e-6)


def test_trim_above_the_default_code(tmp_path):
    table = shifted_table(tmp_path / "shifted.tab", -1)
    count, _, _, text = run_logic(tmp_path, copy_design(tmp_path), table)
    assert count == 0, text[-3000:]
    codes, untrimmed, trimmed = trim_printout(text)
    assert codes == (3, 3, 3)
    assert untrimmed == pytest.approx(1.5 * np.sqrt(24 / 7), abs=1e-4)
    assert trimmed == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_fault(fault, tmp_path):
    name, edits, expected = FAULTS[fault]
    design = copy_design(tmp_path)
    mutate(design, name, edits)
    count, failed, _, text = run_logic(tmp_path, design)
    assert count > 0
    assert expected <= failed, f"{fault} caught by {sorted(failed)}:\n{text[-3000:]}"


def test_every_check_has_a_fault():
    caught = set().union(*(expected for _, _, expected in FAULTS.values()))
    assert set(CATEGORIES) - GUARDS - caught == set()


def test_fault_patch(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    design = copy_design(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=design, check=True)
    count, failed, _, text = run_logic(tmp_path, design)
    assert count > 0
    assert "break_time" in failed, text[-3000:]


def test_unreadable_table_fails(tmp_path):
    broken = tmp_path / "broken.tab"
    broken.write_text(TABLE.read_text().replace("riblattice_tables 1", "riblattice_tables 2"))
    with pytest.raises(BenchError):
        run_logic(tmp_path, copy_design(tmp_path), broken)
    with pytest.raises(BenchError):
        run_logic(tmp_path, copy_design(tmp_path), tmp_path / "missing.tab")


# reset test

def test_reset_clean(tmp_path):
    count, found = run_reset(tmp_path, copy_design(tmp_path))
    assert count == 0 and found == []


@pytest.mark.parametrize("fault", ["delayed_without_reset", "synchronous_reset"])
def test_reset_catches_fault(fault, tmp_path):
    name, edits, _ = FAULTS[fault]
    design = copy_design(tmp_path)
    mutate(design, name, edits)
    count, found = run_reset(tmp_path, design)
    assert count > 0 and len(found) == count


# parsing

FAIL_TEXT = """word 0 settled at 0.000 deg
FAIL break_time 68.000 bit 0 made on its breaking edge
checks unknown 3
FAIL sequence 125.000 word 0 to 7: delayed rose on edge 3 and fell on 9, expected 3 and 7
failures = 2
benches/logic_tb.sv:700: $finish called at 6255000 (1ps)
"""


def test_parse_reads_counts():
    count, items = logic.parse(FAIL_TEXT, "logic_tb")
    assert count == 2
    assert items[0].startswith("FAIL break_time") and items[1].startswith("FAIL sequence")

    count, items = logic.parse("reset rounds 60, samples 24340\nunknown_outputs = 0\n", "reset_tb")
    assert (count, items) == (0, [])
    text = "UNKNOWN 5.010 round 0 (clk x, phase xxx, rst_n 0): delayed is x\nunknown_outputs = 1\n"
    assert logic.parse(text, "reset_tb")[0] == 1


@pytest.mark.parametrize("text", [
    "",
    FAIL_TEXT.replace("failures = 2", "failures = two"),
    FAIL_TEXT.replace("failures = 2", "failures = 3"),
    FAIL_TEXT.replace("failures = 2", "failures = 1"),
    FAIL_TEXT.replace("failures = 2", "failures = -2"),
    FAIL_TEXT.replace("failures = 2\n", ""),
    FAIL_TEXT + "failures = 2\n",
    FAIL_TEXT + "checks trim 3\n",
    "FATAL: rtl/riblattice_model.sv:90: cannot open the table file\n" + FAIL_TEXT,
    FAIL_TEXT.replace("failures = 2", "unknown_outputs = 2"),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        logic.parse(text, "logic_tb")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "logic_tb.sv"
    source.write_text("module logic_tb;\n    initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(BenchError):
        logic.compile_bench(tmp_path, "logic_tb", [source])


def test_bench_that_stops_fails(tmp_path):
    source = tmp_path / "logic_tb.sv"
    source.write_text("module logic_tb;\n    initial begin\n        $display(\"failures = 0\");\n"
                      "        $fatal(1, \"stopped\");\n    end\nendmodule\n")
    program = logic.compile_bench(tmp_path, "logic_tb", [source])
    with pytest.raises(BenchError):
        logic.parse(logic.run_bench(tmp_path, program, "logic_tb"), "logic_tb")


def test_command_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures" not in done.stdout and "unknown_outputs" not in done.stdout
