import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "seq_tb.sv"
SEQUENCER = ROOT / "rtl" / "riblattice_seq.sv"
CLOCK_GATE = ROOT / "rtl" / "riblattice_clock_gate.sv"
GATES = ROOT / "build" / "synth" / "riblattice_seq_gates.spice"

CATEGORIES = [
    "unknown", "both_high", "break_time", "release", "reset_async", "delayed_fall",
    "delayed_high", "delayed_rise", "make_target", "sequence", "gate_idle", "clock_stop",
    "final_state",
]
PORTS = [
    "clk", "rst_n", "phase0", "phase1", "phase2", "en_a0", "en_a1", "en_a2",
    "en_b0", "en_b1", "en_b2", "delayed", "vdd", "vss",
]


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def load_converter():
    spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "synth" / "gates_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(sequencer, workdir):
    binary = workdir / "seq_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "seq_tb", "-o", str(binary),
         str(BENCH), str(sequencer), str(CLOCK_GATE)],
        check=True,
    )
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    checks = re.search(r"^CHECKS (.*)$", output, re.MULTILINE)
    failures = re.search(r"^FAILURES (\d+)$", output, re.MULTILINE)
    if run.returncode != 0 or not checks or not failures:
        raise RuntimeError(f"testbench did not finish:\n{output[-3000:]}")
    counts = {name: int(value) for name, value in re.findall(r"(\w+)=(\d+)", checks.group(1))}
    failed = re.findall(r"^FAIL (\w+) ", output, re.MULTILINE)
    if len(failed) != int(failures.group(1)):
        raise RuntimeError(f"failure count and FAIL lines disagree:\n{output[-3000:]}")
    return counts, failed, output


def test_rtl_passes_bench(tmp_path):
    counts, failed, output = run_bench(SEQUENCER, tmp_path)
    assert failed == [], output
    assert sorted(counts) == sorted(CATEGORIES)
    unexercised = [name for name in CATEGORIES if counts[name] == 0]
    assert unexercised == []


# each fault must be caught by the check named beside it
FAULTS = {
    "make_on_breaking_edge": (
        "if (run && !made_a[i] && !made_b[i]) begin",
        "if (run) begin",
        "break_time",
    ),
    "both_enables_high": (
        "assign en_a = made_a & ~made_b;\n    assign en_b = made_b & ~made_a;",
        "assign en_a = made_a;\n    assign en_b = made_b;",
        "both_high",
    ),
    "break_shorter_than_clock": (
        "assign run = sync[1];",
        "assign run = rst_n;",
        "break_time",
    ),
    "one_synchroniser_flop": (
        "assign run = sync[1];",
        "assign run = sync[0];",
        "release",
    ),
    "delayed_falls_early": (
        "(next_count != 0)",
        "(next_count > 1)",
        "delayed_fall",
    ),
    "delayed_rises_late": (
        "delayed      <= change | pending",
        "delayed      <= pending",
        "delayed_rise",
    ),
    "synchronous_reset": (
        "always_ff @(posedge gated_clk or negedge rst_n)",
        "always_ff @(posedge gated_clk)",
        "reset_async",
    ),
    "delayed_without_reset": (
        "            delayed      <= 1'b1;\n",
        "",
        "unknown",
    ),
    "clock_never_gated": (
        "assign gate_enable = delayed | change | pending;",
        "assign gate_enable = 1'b1;",
        "gate_idle",
    ),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_catches_fault(fault, tmp_path):
    original, replacement, category = FAULTS[fault]
    source = SEQUENCER.read_text()
    assert source.count(original) == 1, f"fault {fault} no longer applies to the RTL"
    faulty = tmp_path / "riblattice_seq.sv"
    faulty.write_text(source.replace(original, replacement))
    _, failed, output = run_bench(faulty, tmp_path)
    assert category in failed, output


def read_subckt(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def test_gate_netlist():
    subprocess.run(["make", "-f", "synth/synth.mk", "synth"], cwd=ROOT, check=True)
    converter = load_converter()
    kit = converter.read_cell_pins(kit_cells())

    lines = read_subckt(GATES)
    header = lines[0].split()
    assert header[:2] == [".subckt", "riblattice_seq_gates"]
    assert header[2:] == PORTS
    assert lines[-1].split()[0] == ".ends"

    used = set()
    for line in lines[1:-1]:
        fields = line.split()
        assert fields[0][0].lower() == "x", f"not a cell instance: {line}"
        cell = fields[-1]
        assert cell in kit, f"{cell} is not a kit cell"
        assert len(fields) - 2 == len(kit[cell]), f"pin count of {line}"
        used.add(cell)
    assert "sg13g2_lgcp_1" in used
    assert sum(cell.startswith("sg13g2_dfrbp") for cell in used) > 0


def small_design(cell_type, connections, directions):
    return {"modules": {"top": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "y": {"direction": "output", "bits": [3]},
        },
        "cells": {"u1": {"type": cell_type, "connections": connections, "port_directions": directions}},
        "netnames": {},
    }}}


def test_converter_orders_pins_as_kit():
    converter = load_converter()
    kit = converter.read_cell_pins(kit_cells())
    design = small_design("sg13g2_nor2b_1", {"A": [2], "B_N": [2], "Y": [3]},
                          {"A": "input", "B_N": "input", "Y": "output"})
    text = converter.convert(design, kit, "top", "small")
    assert kit["sg13g2_nor2b_1"] == ["Y", "A", "B_N", "VDD", "VSS"]
    assert "x0 y a a vdd vss sg13g2_nor2b_1" in text.splitlines()
    assert text.splitlines()[0] == ".subckt small a y vdd vss"


@pytest.mark.parametrize("cell_type, connections", [
    ("sg13g2_nokit_1", {"A": [2], "Y": [3]}),
    ("sg13g2_inv_1", {"A": [2], "Z": [3]}),
    ("sg13g2_inv_1", {"A": ["1"], "Y": [3]}),
    ("sg13g2_inv_1", {"Y": [3]}),
])
def test_converter_rejects_bad_cells(cell_type, connections):
    converter = load_converter()
    kit = converter.read_cell_pins(kit_cells())
    design = small_design(cell_type, connections, {"A": "input", "Y": "output", "Z": "output"})
    with pytest.raises(converter.NetlistError):
        converter.convert(design, kit, "top", "small")


def test_converter_rejects_missing_library(tmp_path):
    converter = load_converter()
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    with pytest.raises(converter.NetlistError):
        converter.read_cell_pins(empty)
    with pytest.raises(FileNotFoundError):
        converter.read_cell_pins(tmp_path / "missing.spice")
