import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import common, tables
from benches import model as bench
from measure import MeasureError, trim
from measure import model as figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "rtl" / "riblattice_model.sv"
TAU_NS = 0.1
TRIM_HZ = 10e9

spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


# reference: cells from the table, cascaded by transfer matrices

def cell(entries, frequency, bit, state, code, hertz):
    """(s11, s21, s12, s22) of one table interpolated linearly at hertz."""
    return tuple(np.interp(hertz, frequency, value.real) + 1j * np.interp(hertz, frequency, value.imag)
                 for value in entries[(bit, state, code)])


def transfer(s11, s21, s12, s22):
    return np.array([[-(s11 * s22 - s12 * s21) / s21, s11 / s21], [-s22 / s21, 1 / s21]])


def cascade(cells):
    total = np.eye(2, dtype=complex)
    for parameters in cells:
        total = total @ transfer(*parameters)
    return {"s11": total[0, 1] / total[1, 1], "s21": 1 / total[1, 1], "s22": -total[1, 0] / total[1, 1]}


def word_cells(entries, frequency, word, codes, hertz=TRIM_HZ):
    return [cell(entries, frequency, bit, 1 if word >> bit & 1 else 0, codes[bit], hertz) for bit in range(3)]


def blend(start, goal, decay):
    return tuple(g + (s - g) * decay for s, g in zip(start, goal))


# Icarus runs

def compile_bench(folder, name, sources, *options):
    program = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), *options, "-o", str(program),
                           *map(str, sources)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return program


def run(program, *arguments):
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def model_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_tb")
    return compile_bench(folder, "model_tb", [ROOT / "benches" / "model_tb.sv", MODEL],
                         f"-Pmodel_tb.GATE_TAU_NS={TAU_NS}")


@pytest.fixture(scope="module")
def gate_tb(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_tb")
    return compile_bench(folder, "gate_tb", [CASES / "model_gate_tb.sv", MODEL])


@pytest.fixture(scope="module")
def gate_tb_instant(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate_tb_instant")
    return compile_bench(folder, "gate_tb", [CASES / "model_gate_tb.sv", MODEL], "-Pmodel_gate_tb.GATE_TAU_NS=0")


def run_model_tb(program, table, codes=None):
    arguments = [f"+tables={table}"] + ([f"+codes={codes}"] if codes else [])
    done = run(program, *arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def samples(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "sample":
            values = [float(field) for field in fields[5:]]
            found[fields[1]] = {"valid": fields[3] == "1", "moving": fields[4] == "1",
                                "s21": complex(values[0], values[1]), "s11": complex(values[2], values[3]),
                                "s22": complex(values[4], values[5])}
    return found


# tables: writing and reading

def test_lines_case_reads_back_known_phase():
    frequency, entries = tables.read(CASES / "model_lines.tab")
    assert np.array_equal(frequency, [9.5e9, 10e9, 10.5e9])
    s11, s21, s12, s22 = entries[(1, 2, 3)]
    assert np.degrees(np.angle(s21[1])) == pytest.approx(-73.0, abs=1e-9)
    assert abs(s21[1]) == pytest.approx(0.9, abs=1e-12)
    assert np.all(s11 == 0) and np.all(s22 == 0) and np.array_equal(s12, s21)


def test_write_read_round_trip(tmp_path):
    frequency = cases.FREQUENCY_HZ
    entries = cases.reflective_entries()
    tables.write(tmp_path / "t.tab", frequency, entries)
    grid, read = tables.read(tmp_path / "t.tab")
    assert np.array_equal(grid, frequency)
    for key, values in entries.items():
        for wanted, got in zip(values, read[key]):
            assert np.allclose(got, wanted, rtol=1e-11, atol=1e-12)


def lines_text():
    return (CASES / "model_lines.tab").read_text().splitlines()


def mutate(kind):
    lines = lines_text()
    if kind == "short":
        lines = lines[:-5]
    elif kind == "long":
        lines = lines + [lines[-1]]
    elif kind == "header":
        lines[0] = "riblattice_table 3"
    elif kind == "count":
        lines[0] = "riblattice_tables 4"
    elif kind == "garbled":
        fields = lines[40].split()
        fields[6] = "0.1O5"
        lines[40] = " ".join(fields)
    elif kind == "order":
        lines[10], lines[13] = lines[13], lines[10]
    elif kind == "fields":
        lines[20] = " ".join(lines[20].split()[:-1])
    elif kind == "blank":
        lines.insert(30, "")
    elif kind == "nan":
        fields = lines[50].split()
        fields[5] = "nan"
        lines[50] = " ".join(fields)
    elif kind == "grid":
        fields = lines[60].split()
        fields[3] = "10000000001.000000"
        lines[60] = " ".join(fields)
    elif kind == "descending":
        for index in (1, 2):
            fields = lines[index].split()
            fields[3] = ("10000000000.000000", "9500000000.000000")[index - 1]
            lines[index] = " ".join(fields)
    return "\n".join(lines) + "\n"


BAD_TABLES = ["short", "long", "header", "count", "garbled", "order", "fields", "blank", "nan", "grid", "descending"]


@pytest.mark.parametrize("kind", BAD_TABLES)
def test_reader_rejects_bad_table(tmp_path, kind):
    path = tmp_path / f"{kind}.tab"
    path.write_text(mutate(kind))
    with pytest.raises(tables.TableError):
        tables.read(path)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(tables.TableError, match="no such table"):
        tables.read(tmp_path / "absent.tab")


def test_writer_rejects_missing_entry_and_nan(tmp_path):
    entries = cases.lines_entries()
    del entries[(2, 1, 3)]
    with pytest.raises(tables.TableError, match="no entry"):
        tables.write(tmp_path / "t.tab", cases.FREQUENCY_HZ, entries)
    entries = cases.lines_entries()
    entries[(0, 0, 0)][1][1] = np.nan
    with pytest.raises(tables.TableError, match="non-finite"):
        tables.write(tmp_path / "t.tab", cases.FREQUENCY_HZ, entries)


# tables: the deck and the conversion to a differential two-port

KNOWN = {"sdd11": 0.1 - 0.05j, "sdd21": 0.8 * np.exp(-0.5j), "sdd12": 0.7 * np.exp(-0.4j), "sdd22": -0.03j}


def single_ended(bit, state, code):
    """A 4-port whose differential part is KNOWN with a phase offset of bit, state and code, plus a common mode."""
    offset = np.exp(1j * np.radians(10 * bit + 3 * state + code))
    mixed = np.zeros((4, 4), dtype=complex)
    mixed[0, 0], mixed[1, 0] = KNOWN["sdd11"], KNOWN["sdd21"] * offset
    mixed[0, 1], mixed[1, 1] = KNOWN["sdd12"] * offset, KNOWN["sdd22"]
    mixed[2, 2] = mixed[3, 3] = 0.4
    mixed[3, 2] = mixed[2, 3] = 0.5j
    modes = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2.0)
    return modes.T @ mixed @ modes, offset


def fake_ngspice(folder, name, deck):
    """Writes the wrdata file of every sp line in the deck, as ngspice would."""
    (folder / f"{name}.sp").write_text(deck)
    label, cell_name = name.split("_", 1)
    bit = tables.CELLS.index(cell_name)
    frequency = np.linspace(9e9, 11e9, 3)
    for state_index, state in enumerate(tables.STATES):
        for code in tables.CODES:
            s, _ = single_ended(bit, state_index, code)
            rows = []
            for hertz in frequency:
                rows.append(" ".join(f"{hertz:.10e} {value.real:.14e} {value.imag:.14e}" for value in s.reshape(16)))
            (folder / f"{tables.run_name(label, cell_name, state, code)}.txt").write_text("\n".join(rows) + "\n")
    return ""


def test_make_converts_to_differential(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "run", fake_ngspice)
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    tables.make(where, tmp_path, "production", 27.0, 1.2, (9e9, 11e9, 3))

    frequency, entries = tables.read(tmp_path / "production.tab")
    assert np.allclose(frequency, [9e9, 10e9, 11e9])
    for bit in range(3):
        for state in range(3):
            for code in range(4):
                _, offset = single_ended(bit, state, code)
                s11, s21, s12, s22 = entries[(bit, state, code)]
                assert np.allclose(s11, KNOWN["sdd11"], atol=1e-11)
                assert np.allclose(s21, KNOWN["sdd21"] * offset, atol=1e-11)
                assert np.allclose(s12, KNOWN["sdd12"] * offset, atol=1e-11)
                assert np.allclose(s22, KNOWN["sdd22"], atol=1e-11)
    touchstone = (tmp_path / "production_lattice90_B_c3.s2p").read_text()
    assert "# Hz S RI R 100.0" in touchstone


def test_deck_sets_conditions_and_pins(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = tables.cell_deck(where, "lattice180", "production", 27.0, 1.2, (9e9, 11e9, 9))
    lines = deck.splitlines()
    assert "option temp=27" in lines and "alter vvdd dc=1.2" in lines
    assert lines.count("sp lin 9 9e+09 1.1e+10 0") == 12
    index = next(n for n, line in enumerate(lines) if "production_lattice180_B_c1.txt" in line)
    assert lines[index - 5:index - 1] == ["alter va dc=0", "alter vb dc=1.2", "alter vt0 dc=1.2", "alter vt1 dc=0"]
    index = next(n for n, line in enumerate(lines) if "production_lattice180_BREAK_c2.txt" in line)
    assert lines[index - 5:index - 1] == ["alter va dc=0", "alter vb dc=0", "alter vt0 dc=0", "alter vt1 dc=1.2"]


def test_make_fails_when_a_run_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "run", lambda folder, name, deck: "")
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(common.BenchError, match="was not written"):
        tables.make(where, tmp_path, "own", 85.0, 1.08, (9e9, 11e9, 3))


# the model against known answers

def test_cascade_of_matched_lines_adds_phases(model_tb):
    frequency, entries = tables.read(CASES / "model_lines.tab")
    result = figures.parse(run_model_tb(model_tb, CASES / "model_lines.tab", "1,3,0"), (1, 3, 0))
    for label in ("default", "trim", "given"):
        codes = result["cascade"][label]["codes"]
        for word in range(8):
            phase = sum(cases.line_phase_deg(bit, word >> bit & 1, codes[bit])[1] for bit in range(3))
            wanted = 0.9 ** 3 * np.exp(1j * np.radians(phase))
            assert abs(result["cascade"][label]["s21"][word] - wanted) < 1e-10
            assert abs(result["cascade"][label]["s11"][word]) < 1e-12
            assert abs(result["cascade"][label]["s22"][word]) < 1e-12


def test_cascade_with_reflections_matches_transfer_matrices(model_tb):
    frequency, entries = tables.read(CASES / "model_reflective.tab")
    result = figures.parse(run_model_tb(model_tb, CASES / "model_reflective.tab", "0,1,3"), (0, 1, 3))
    for label in ("default", "given"):
        codes = result["cascade"][label]["codes"]
        for word in range(8):
            wanted = cascade(word_cells(entries, frequency, word, codes))
            for name in ("s21", "s11", "s22"):
                assert abs(result["cascade"][label][name][word] - wanted[name]) < 1e-10, (label, word, name)


def test_gate_moves_first_order_and_holds(gate_tb):
    frequency, entries = tables.read(CASES / "model_reflective.tab")
    done = run(gate_tb, f"+tables={CASES / 'model_reflective.tab'}")
    assert done.returncode == 0, done.stdout + done.stderr
    found = samples(done.stdout)

    def at(states, codes=(2, 2, 2), hertz=TRIM_HZ, moving=None):
        parameters = [cell(entries, frequency, bit, states[bit], codes[bit], hertz) for bit in range(3)]
        if moving:
            bit, start_state, decay = moving
            start = cell(entries, frequency, bit, start_state, codes[bit], hertz)
            parameters[bit] = blend(start, parameters[bit], decay)
        return cascade(parameters)

    expected = {
        "start": at((0, 0, 0)),
        "instant": at((0, 0, 0)),
        "tau": at((1, 0, 0), moving=(0, 0, math.exp(-1.0))),
        "late": at((1, 0, 0)),
        "resumed": at((1, 1, 0), moving=(1, 0, math.exp(-1.0))),
        "returned": at((1, 1, 0)),
        "trimmed": at((1, 1, 0), (2, 2, 0)),
        "between": at((1, 1, 0), (2, 2, 0), 9.75e9),
    }
    for label, wanted in expected.items():
        assert found[label]["valid"], label
        for name in ("s21", "s11", "s22"):
            assert abs(found[label][name] - wanted[name]) < 1e-10, (label, name)

    # bit 0 left B for A at 90 ns and was sent back at 90.5 ns: it turns from where it was, with no jump
    for label, decay in (("before_return", math.exp(-0.48)), ("after_return", math.exp(-0.5))):
        wanted = at((0, 1, 0), moving=(0, 1, decay))
        assert abs(found[label]["s21"] - wanted["s21"]) < 1e-10, label

    assert not found["late"]["moving"] and not found["returned"]["moving"]
    for label, previous in (("illegal", "late"), ("unknown", "between")):
        assert not found[label]["valid"]
        assert found[label]["s21"] == found[previous]["s21"]
    assert found["known"]["valid"] and found["known"]["s21"] == found["between"]["s21"]


def test_gate_of_zero_time_constant_moves_at_once(gate_tb_instant):
    frequency, entries = tables.read(CASES / "model_reflective.tab")
    done = run(gate_tb_instant, f"+tables={CASES / 'model_reflective.tab'}")
    assert done.returncode == 0, done.stdout + done.stderr
    found = samples(done.stdout)
    wanted = cascade([cell(entries, frequency, bit, state, 2, TRIM_HZ) for bit, state in enumerate((1, 0, 0))])
    for label in ("instant", "tau", "late"):
        assert abs(found[label]["s21"] - wanted["s21"]) < 1e-10, label
        assert not found[label]["moving"]


# the model refusing what it cannot use

def test_frequency_outside_grid_is_fatal(gate_tb):
    done = run(gate_tb, f"+tables={CASES / 'model_lines.tab'}", "+outside")
    assert done.returncode != 0
    assert "outside the tables' grid" in done.stdout + done.stderr
    assert "model_gate_tb done" not in done.stdout


@pytest.mark.parametrize("kind", BAD_TABLES)
def test_model_rejects_bad_table(gate_tb, tmp_path, kind):
    path = tmp_path / f"{kind}.tab"
    path.write_text(mutate(kind))
    done = run(gate_tb, f"+tables={path}")
    assert done.returncode != 0, kind
    assert "riblattice_model:" in done.stdout + done.stderr
    assert "sample" not in done.stdout


@pytest.mark.parametrize("arguments, message", [
    ([], "no table file"),
    (["+tables=/nonexistent/riblattice.tab"], "cannot open"),
])
def test_model_needs_its_tables(gate_tb, arguments, message):
    done = run(gate_tb, *arguments)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


@pytest.mark.parametrize("codes", ["1,2", "1,2,4", "a,b,c"])
def test_bad_code_plusarg_is_fatal(model_tb, codes):
    done = run(model_tb, f"+tables={CASES / 'model_lines.tab'}", f"+codes={codes}")
    assert done.returncode != 0
    assert "model_tb done" not in done.stdout


def test_bench_stops_on_a_garbled_table(tmp_path):
    (tmp_path / "own.tab").write_text(mutate("garbled"))
    program = bench.compile_bench(tmp_path)
    with pytest.raises(common.BenchError, match="failed"):
        bench.run_bench(tmp_path, program, "own")
    assert "riblattice_model:" in (tmp_path / "model_tb_own.log").read_text()


def test_bench_stops_without_its_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(common.BenchError, match="cannot run iverilog"):
        bench.compile_bench(tmp_path)


# the trim procedure

@pytest.mark.parametrize("case, steps, codes", [
    ("model_trim_falling.tab", cases.TRIM_FALLING, (1, 2, 1)),
    ("model_trim_rising.tab", cases.TRIM_RISING, (3, 0, 3)),
])
def test_procedure_picks_nearest_code(model_tb, case, steps, codes):
    result = figures.parse(run_model_tb(model_tb, CASES / case))
    assert result["codes"] == codes
    for bit in range(3):
        by_code = {code: result["steps"][(bit, code)] for code in range(4)}
        assert trim.best_code(by_code, figures.IDEAL_DEG[bit]) == codes[bit]
        for code in range(4):
            pin = steps[bit][code] - cases.TRIM_A_DEG * (code - 2)
            assert trim.step_error(result["steps"][(bit, code)], pin) == pytest.approx(0.0, abs=2e-6)
    assert result["cascade"]["trim"]["codes"] == codes


def test_trim_lowers_model_error_on_falling_case(model_tb):
    frequency, entries = tables.read(CASES / "model_trim_falling.tab")
    result = figures.parse(run_model_tb(model_tb, CASES / "model_trim_falling.tab"))
    default = figures.rms_deg(result["cascade"]["default"]["s21"])
    trimmed = figures.rms_deg(result["cascade"]["trim"]["s21"])
    reference = {word: cascade(word_cells(entries, frequency, word, (1, 2, 1)))["s21"] for word in range(8)}
    assert trimmed == pytest.approx(figures.rms_deg(reference), abs=1e-6)
    assert default - trimmed > 0.1


# figures from the model output

def model_output(**changes):
    lines = []
    for bit in range(3):
        for code in range(4):
            lines.append(f"trim_step {bit} {code} {45.0 * (1 << bit) + 0.5 * (2 - code):.6f}")
        lines.append(f"trim_code {bit} 2")
    for label, codes in (("default", "2 2 2"), ("trim", "2 2 2")):
        for word in range(8):
            value = np.exp(1j * np.radians(45.0 * word))
            lines.append(f"cascade {label} {codes} {word} {value.real:.12e} {value.imag:.12e} 0 0 0 0")
    lines.append("model_tb done")
    text = "\n".join(lines) + "\n"
    for old, new in changes.items():
        text = text.replace(old.replace("_", " "), new, 1) if old != "tail" else text + new
    return text


def test_parse_reads_a_full_output():
    result = figures.parse("VCD info: ignored\n" + model_output())
    assert result["codes"] == (2, 2, 2)
    assert result["steps"][(1, 3)] == pytest.approx(89.5)
    assert figures.rms_deg(result["cascade"]["trim"]["s21"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("text", [
    model_output().replace("model_tb done\n", ""),
    model_output().replace("trim_step 2 3", "trim_step 2 2"),
    model_output().replace("trim_step 0 1 45.500000", "trim_step 0 1 45.5OO"),
    model_output().replace("cascade trim 2 2 2 7", "cascade trim 2 2 2 6"),
    model_output().replace("trim_code 1 2", "trim_code 1"),
    model_output().replace("trim_code 0 2", "trim_code 0 1"),
    model_output().replace("cascade default 2 2 2 3", "cascade default 2 2 1 3"),
    model_output().replace("trim_step 0 0", "trim_step 0 4"),
    model_output().replace("model_tb done", "model_tb stopped"),
    model_output().replace("cascade trim", "cascade other"),
    "",
])
def test_parse_rejects_incomplete_or_garbled(text):
    with pytest.raises(MeasureError):
        figures.parse(text)


def test_parse_requires_the_given_set():
    with pytest.raises(MeasureError, match="given"):
        figures.parse(model_output(), (1, 2, 3))


def states_with_errors(errors):
    return {word: np.exp(1j * np.radians(45.0 * word + (errors[word - 1] if word else 0.0) - 30.0))
            for word in range(8)}


def test_rms_of_known_errors():
    assert figures.rms_deg(states_with_errors([2, -2, 2, -2, 2, -2, 2])) == pytest.approx(2.0)
    assert figures.rms_deg(states_with_errors([4, -4, 4, -4, 4, -4, 4])) == pytest.approx(4.0)
    assert figures.rms_deg(states_with_errors([0, 0, 0, 0, 0, 0, 7])) == pytest.approx(7 / math.sqrt(7))


@pytest.mark.parametrize("first, second", [((2, 0.5), (5, 1.5)), ((5, 1.5), (2, 0.5))])
def test_state_difference_takes_the_largest(first, second):
    errors = [0.0] * 7
    for word, error in (first, second):
        errors[word - 1] = error
    model_states = states_with_errors(errors)
    transistor_states = states_with_errors([0.0] * 7)
    assert figures.state_difference_deg(model_states, transistor_states) == pytest.approx(1.5)
    assert figures.state_difference_deg(transistor_states, model_states) == pytest.approx(1.5)


def test_state_difference_ignores_a_common_phase():
    rotated = {word: value * np.exp(0.7j) for word, value in states_with_errors([1.0] * 7).items()}
    assert figures.state_difference_deg(rotated, states_with_errors([0.0] * 7)) == pytest.approx(1.0)


def test_slope_sign_and_size():
    assert figures.slope_deg({0: 45.9, 1: 45.3, 2: 44.7, 3: 44.1}, 45.0) == pytest.approx(-0.6)
    assert figures.slope_deg({0: 44.1, 1: 44.7, 2: 45.3, 3: 45.9}, 45.0) == pytest.approx(0.6)
    assert figures.slope_deg({0: 179.5, 1: -179.9, 2: -179.3, 3: -178.7}, 180.0) == pytest.approx(0.6)
    assert figures.slope_deg({0: -179.7, 1: 179.9, 2: 179.5, 3: 179.1}, 180.0) == pytest.approx(-0.4)


def test_slope_least_squares_of_falling_case():
    steps = cases.TRIM_FALLING[0]
    assert figures.slope_deg(dict(enumerate(steps)), 45.0) == pytest.approx(-1.36)


@pytest.mark.parametrize("steps", [{0: 45.0, 1: 44.0, 2: 43.0}, {0: 45.0, 1: "x", 2: 43.0, 3: 42.0}, [45, 44, 43, 42],
                                   {0: 45.0, 1: float("nan"), 2: 43.0, 3: 42.0}])
def test_slope_rejects_bad_steps(steps):
    with pytest.raises(MeasureError):
        figures.slope_deg(steps, 45.0)


def test_agreement_both_orders():
    assert figures.agreement_deg(0.9, 0.4) == pytest.approx(0.5)
    assert figures.agreement_deg(0.4, 0.9) == pytest.approx(0.5)
