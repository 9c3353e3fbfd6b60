import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build" / "synth" / "riblattice_seq_gates.spice"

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
