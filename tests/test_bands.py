import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import bands as bench
from benches import tables
from measure import MeasureError
from measure import model as figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE = CASES / "bands"
MODEL = ROOT / "rtl" / "riblattice_model.sv"

spec = importlib.util.spec_from_file_location("bands_doc", ROOT / "doc" / "bands.py")
doc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(doc)

spec = importlib.util.spec_from_file_location("make_model_cases", CASES / "make_model_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


# rms phase error over the band

def sweep_with_errors(frequency, errors_by_point):
    """A sweep whose word k lies at 45 k deg plus its error at each point, all words turned by -30 deg."""
    s21 = {}
    for word in range(8):
        error = np.array([errors[word - 1] if word else 0.0 for errors in errors_by_point])
        s21[word] = 0.8 * np.exp(1j * np.radians(45.0 * word + error - 30.0))
    return {"codes": (2, 2, 2), "frequency": np.array(frequency, dtype=float), "s21": s21}


def test_band_rms_of_known_errors():
    sweep = sweep_with_errors([9e9, 10e9, 11e9], [[2, -2, 2, -2, 2, -2, 2], [4, -4, 4, -4, 4, -4, 4],
                                                  [0, 0, 0, 0, 0, 0, 7]])
    assert figures.band_rms_deg(sweep) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_band_rms_takes_the_worst_frequency(first, second):
    sweep = sweep_with_errors([9e9, 11e9], [[first] * 7, [second] * 7])
    assert figures.band_rms_deg(sweep) == pytest.approx(3.0, abs=1e-9)


def test_band_rms_leaves_out_points_beyond_the_band():
    sweep = sweep_with_errors([8e9, 9e9, 11e9, 12e9], [[9.0] * 7, [1.0] * 7, [2.0] * 7, [9.0] * 7])
    assert figures.band_rms_deg(sweep) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [[9.5e9, 10e9, 11e9], [9e9, 10e9, 10.5e9]])
def test_band_rms_needs_both_band_edges(frequency):
    with pytest.raises(MeasureError, match="does not cover"):
        figures.band_rms_deg(sweep_with_errors(frequency, [[1.0] * 7] * 3))


def test_band_rms_needs_every_word():
    sweep = sweep_with_errors([9e9, 11e9], [[1.0] * 7] * 2)
    del sweep["s21"][5]
    with pytest.raises(MeasureError):
        figures.band_rms_deg(sweep)


# sweep lines of model_tb

def model_output(sweep_words=range(8), frequency=(9e9, 10e9, 11e9), codes="1 3 0", error=0.0):
    lines = []
    for bit in range(3):
        lines += [f"trim_step {bit} {code} {45.0 * (1 << bit):.6f}" for code in range(4)]
        lines.append(f"trim_code {bit} 2")
    for label, set_codes in (("default", "2 2 2"), ("trim", "2 2 2"), ("given", codes)):
        for word in range(8):
            value = np.exp(1j * np.radians(45.0 * word))
            lines.append(f"cascade {label} {set_codes} {word} {value.real:.12e} {value.imag:.12e} 0 0 0 0")
    for word in sweep_words:
        for index, hertz in enumerate(frequency):
            value = np.exp(1j * np.radians(45.0 * word + (error * index if word == 3 else 0.0)))
            lines.append(f"sweep given {codes} {word} {hertz:.6f} {value.real:.12e} {value.imag:.12e} 0 0 0 0")
    lines.append("model_tb done")
    return "\n".join(lines) + "\n"


def test_parse_reads_the_sweep():
    result = figures.parse(model_output(error=2.0), (1, 3, 0))
    sweep = result["sweep"]["given"]
    assert sweep["codes"] == (1, 3, 0)
    assert np.array_equal(sweep["frequency"], [9e9, 10e9, 11e9])
    assert np.degrees(np.angle(sweep["s21"][3][2])) == pytest.approx(139.0, abs=1e-9)
    assert figures.band_rms_deg(sweep) == pytest.approx(4.0 / math.sqrt(7), abs=1e-9)


@pytest.mark.parametrize("text", [
    model_output(sweep_words=range(7)),
    model_output(sweep_words=()),
    model_output(codes="1 3 1"),
    model_output().replace("sweep given 1 3 0 4 10000000000.000000", "sweep given 1 3 0 4 9000000000.000000"),
    model_output().replace("sweep given 1 3 0 2 9000000000.000000", "sweep given 1 3 0 2 9000000000.0OO"),
    model_output().replace("sweep given 1 3 0 6 11000000000.000000 ", "sweep given 1 3 0 6 "),
])
def test_parse_rejects_a_bad_sweep(text):
    with pytest.raises(MeasureError):
        figures.parse(text, (1, 3, 0))


def test_testbench_sweeps_the_given_codes_over_the_table_grid(tmp_path):
    program = tmp_path / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-Pmodel_tb.GATE_TAU_NS=0.1", "-o",
                           str(program), str(ROOT / "benches" / "model_tb.sv"), str(MODEL)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(program), f"+tables={CASES / 'model_lines.tab'}", "+codes=1,3,0"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    sweep = figures.parse(done.stdout, (1, 3, 0))["sweep"]["given"]
    assert np.array_equal(sweep["frequency"], cases.FREQUENCY_HZ)
    for word in range(8):
        phase = sum(cases.line_phase_deg(bit, word >> bit & 1, (1, 3, 0)[bit]) for bit in range(3))
        assert np.allclose(sweep["s21"][word], 0.9 ** 3 * np.exp(1j * np.radians(phase)), rtol=0, atol=1e-10)


# the bench

def test_table_labels_are_distinct():
    temps = [-40.0, -20.0, 0.0, 22.5, 27.0, 45.0, 65.0, 85.0]
    assert bench.label_of(-20.0) == "tm20" and bench.label_of(22.5) == "t22p5"
    assert len({bench.label_of(temp) for temp in temps}) == len(temps)


def test_bench_stops_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bands.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_CORNER is not set" in done.stderr


def test_bench_refuses_tables_made_across_an_edit(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.common, "conditions", lambda: {"folder": tmp_path})
    made = []

    def make(where, folder, label, temp, volts, frequencies):
        made.append(label)
        if len(made) == 2:
            monkeypatch.setattr(bench, "spice_sources", lambda: {"cell45.spice": b"edited"})

    monkeypatch.setattr(bench.tables, "make", make)
    monkeypatch.setattr(bench.model_bench, "compile_bench",
                        lambda folder, parameters=(): pytest.fail("the run went on after the edit"))
    with pytest.raises(bench.common.BenchError, match="spice/ changed"):
        bench.main()
    assert len(made) == 5


# the choice of a band's codes

def rms_of(values, rest=9.0):
    """Every code set at rest, except those given."""
    return {codes: values.get(codes, rest) for codes in bench.CODE_SETS}


@pytest.mark.parametrize("low, high", [((1.0, 2.0), (3.0, 2.0)), ((3.0, 2.0), (1.0, 2.0))])
def test_band_set_takes_the_worse_end(low, high):
    chosen = bench.band_set(rms_of({(0, 1, 2): low[0], (3, 2, 1): low[1]}),
                            rms_of({(0, 1, 2): high[0], (3, 2, 1): high[1]}), (2, 2, 2))
    assert chosen == (3, 2, 1)


@pytest.mark.parametrize("first, second, chosen", [(1.5, 1.6, (0, 1, 2)), (1.6, 1.5, (3, 2, 1))])
def test_band_set_takes_the_least(first, second, chosen):
    rms = rms_of({(0, 1, 2): first, (3, 2, 1): second})
    assert bench.band_set(rms, rms, (2, 2, 2)) == chosen


def test_band_set_is_not_the_rms_of_the_ends():
    low = rms_of({(1, 1, 1): 0.1, (2, 2, 2): 2.0})
    high = rms_of({(1, 1, 1): 2.1, (2, 2, 2): 2.0})
    assert bench.band_set(low, high, (0, 0, 0)) == (2, 2, 2)


@pytest.mark.parametrize("held, chosen", [((3, 0, 3), (3, 0, 3)), ((2, 2, 2), (1, 3, 0))])
def test_band_set_gives_a_tie_to_the_27_c_set_then_the_lowest_codes(held, chosen):
    rms = rms_of({(3, 0, 3): 1.0, (1, 3, 0): 1.0, (2, 1, 1): 1.0 + 1e-12})
    assert bench.band_set(rms, rms, held) == chosen


@pytest.mark.parametrize("low, held, message", [
    ({codes: 1.0 for codes in bench.CODE_SETS[1:]}, (2, 2, 2),
     r"low end gives no rms for 1 code sets, the first \(0, 0, 0\)"),
    (rms_of({(1, 2, 3): math.nan}), (2, 2, 2), r"low end gives code set \(1, 2, 3\) an rms of nan"),
    (rms_of({(1, 2, 3): -0.5}), (2, 2, 2), "an rms of -0.5"),
    ([1.0] * 64, (2, 2, 2), "low end gives no rms by code set"),
    (rms_of({}), (2, 4, 2), r"27 C codes \(2, 4, 2\) are not a code set"),
])
def test_band_set_refuses_a_missing_or_garbled_rms(low, held, message):
    with pytest.raises(bench.common.BenchError, match=message):
        bench.band_set(low, rms_of({}), held)


# the bench on made-up tables

LAG_DEG = (20.0, 40.0, 80.0)
UNIT_DEG = (1.0, 0.8, 0.6)
OPTIMUM_CODE = (1.3, 2.2, 1.6)
DRIFT_CODE = (-1.0, 0.5, -1.5)


def step_error_deg(bit, code, temp):
    """Each step misses its ideal by UNIT_DEG a code from an optimum code that drifts DRIFT_CODE per 100 C."""
    return UNIT_DEG[bit] * (code - OPTIMUM_CODE[bit] - DRIFT_CODE[bit] * temp / 100.0)


def cascade_rms_deg(codes, temp):
    """Matched cells add their phases, so word k misses k x 45 deg by the sum of its bits' step errors."""
    errors = [sum(step_error_deg(bit, codes[bit], temp) for bit in range(3) if word >> bit & 1)
              for word in range(1, 8)]
    return math.sqrt(sum(error ** 2 for error in errors) / len(errors))


def made_up_tables(where, folder, label, temp, volts, frequencies):
    """Matched cells of gain 0.9, flat over 9 to 11 GHz: lagging state, leading state with its step, BREAK."""
    frequency = np.array([9e9, 11e9])
    entries = {}
    for bit in range(3):
        for code in range(4):
            phases = (-LAG_DEG[bit], -LAG_DEG[bit] + 45.0 * (1 << bit) + step_error_deg(bit, code, temp), -90.0)
            for state, phase in enumerate(phases):
                through = np.full(frequency.size, 0.9 * np.exp(1j * np.radians(phase)))
                entries[(bit, state, code)] = (np.zeros_like(through), through, through, np.zeros_like(through))
    tables.write(folder / f"{label}.tab", frequency, entries)


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bands")
    printed = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench.common, "conditions", lambda: {"folder": folder, "seed": ""})
        patch.setattr(bench.tables, "make", made_up_tables)
        patch.setattr(bench.common, "print_figures", printed.update)
        bench.main()
    return printed


def test_bench_holds_the_procedure_codes_at_27_c(bench_run):
    assert [bench_run[f"held_code_{cell}"] for cell in ("45", "90", "180")] == [1, 2, 1]
    assert bench_run["seed"] == 0


# none is an end's nearest codes bit by bit: -40 C (2, 2, 2), 0 C (1, 2, 2), 45 C (1, 2, 1), 85 C (0, 3, 0)
@pytest.mark.parametrize("band, low, high, codes", [
    ("cold", -40.0, 0.0, (2, 2, 1)),
    ("room", 0.0, 45.0, (1, 3, 1)),
    ("hot", 45.0, 85.0, (1, 3, 0)),
])
def test_bench_finds_the_known_band_codes(bench_run, band, low, high, codes):
    assert (bench_run[f"{band}_low_c"], bench_run[f"{band}_high_c"]) == (low, high)
    assert tuple(bench_run[f"{band}_code_{cell}"] for cell in ("45", "90", "180")) == codes
    for end, temp in (("low", low), ("high", high)):
        assert bench_run[f"{band}_rms_{end}_deg"] == pytest.approx(cascade_rms_deg(codes, temp), abs=1e-6)
        assert bench_run[f"{band}_rms_{end}_held_deg"] == pytest.approx(cascade_rms_deg((1, 2, 1), temp), abs=1e-6)
    worst = max(cascade_rms_deg(codes, low), cascade_rms_deg(codes, high))
    others = [max(cascade_rms_deg(other, low), cascade_rms_deg(other, high)) for other in bench.CODE_SETS
              if other != codes]
    assert worst < min(others) - 0.01


def test_bench_stops_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.common, "conditions", lambda: {"folder": tmp_path, "seed": ""})

    def make(where, folder, label, temp, volts, frequencies):
        if temp != -40.0:
            made_up_tables(where, folder, label, temp, volts, frequencies)

    monkeypatch.setattr(bench.tables, "make", make)
    with pytest.raises(bench.common.BenchError, match="the model bench on the tm40 tables failed"):
        bench.main()


def test_configuration_has_one_corner_a_process():
    corners = doc.corners(doc.CONFIG)
    assert [(corner["process"], corner["passives"]) for corner in corners] == [
        ("tt", "typical"), ("ss", "wcs"), ("ff", "bcs")]
    assert doc.CONFIG.parent.name != "signoff"


# the datasheet table

@pytest.fixture
def folder(tmp_path):
    shutil.copytree(CASE, tmp_path / "bands")
    return tmp_path / "bands"


def report(folder):
    return doc.report(folder, folder / "bands.toml")


def test_report_gives_every_process_and_band(folder):
    text = report(folder)
    lines = text.splitlines()
    assert lines[0].startswith("<!-- generated by doc/bands.py from `make bands` started on 2026-01-05 10:00 UTC "
                               "at commit 0123456789ab")
    rows = [line for line in lines if line.startswith("| ") and line[2].islower()]
    assert rows == [
        "| tt | -40 to 0 | 3, 2, 1 | 2, 1, 3 | 1.01 | 1.02 | 1.03 | 1.04 |",
        "| tt | 0 to 45 | 2, 2, 2 | 2, 1, 3 | 1.11 | 1.12 | 1.13 | 1.14 |",
        "| tt | 45 to 85 | 1, 0, 2 | 2, 1, 3 | 1.21 | 1.22 | 1.23 | 1.24 |",
        "| ss, wcs | -40 to 0 | 3, 2, 1 | 2, 1, 3 | 2.01 | 2.02 | 2.03 | 2.04 |",
        "| ss, wcs | 0 to 45 | 2, 2, 2 | 2, 1, 3 | 2.11 | 2.12 | 2.13 | 2.14 |",
        "| ss, wcs | 45 to 85 | 1, 0, 2 | 2, 1, 3 | 2.21 | 2.22 | 2.23 | 2.24 |",
        "| ff, bcs | -40 to 0 | 3, 2, 1 | 2, 1, 3 | 3.01 | 3.02 | 3.03 | 3.04 |",
        "| ff, bcs | 0 to 45 | 2, 2, 2 | 2, 1, 3 | 3.11 | 3.12 | 3.13 | 3.14 |",
        "| ff, bcs | 45 to 85 | 1, 0, 2 | 2, 1, 3 | 3.21 | 3.22 | 3.23 | 3.24 |",
    ]
    assert "lattice45 extracted and lattice90 and lattice180 as schematics" in text
    assert "uncommitted" not in text and "changed while" not in text


def test_report_names_a_dirty_tree_and_a_change_during_the_runs(folder):
    (folder / "state").write_text((folder / "state").read_text() + " M benches/bands.py\n")
    end = (folder / "state.end").read_text().replace("e69de29bb2d1d6434b8b29ae775ad8c2e48c5391",
                                                     "1111111111111111111111111111111111111111")
    (folder / "state.end").write_text(end)
    text = report(folder)
    assert "with uncommitted changes to benches/bands.py" in text.splitlines()[0]
    assert "Tracked files changed while the runs were made" in text


def edit_log(folder, corner, old, new):
    path = folder / "sim" / "spec" / "bands" / corner / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, figures", [
    ("room_rms_low_deg = 2.11", "room_rms_low_deg = 2.91", "2.91 | 2.12"),
    ("room_rms_high_deg = 2.12", "room_rms_high_deg = 2.92", "2.11 | 2.92"),
])
def test_report_takes_band_codes_worse_at_one_end(folder, old, new, figures):
    edit_log(folder, "bands_ss", old, new)
    assert f"| ss, wcs | 0 to 45 | 2, 2, 2 | 2, 1, 3 | {figures} | 2.13 | 2.14 |" in report(folder).splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda folder: (folder / "sim/spec/bands/bands_ss/command.log").unlink(), "is missing"),
    (lambda folder: edit_log(folder, "bands_ff", "cold_rms_low_deg = 3.01", "cold_rms_low_deg = 3.O1"),
     "not a number"),
    (lambda folder: edit_log(folder, "bands_tt", "seed = 0", "Traceback (most recent call last):\nseed = 0"),
     "is not a figure"),
    (lambda folder: edit_log(folder, "bands_tt", "hot_rms_high_held_deg = 1.24\n", ""), "hot_rms_high_held_deg"),
    (lambda folder: edit_log(folder, "bands_ss", "room_code_90 = 2", "room_code_90 = 4"), "not a trim code"),
    (lambda folder: edit_log(folder, "bands_ss", "held_code_45 = 2", "held_code_45 = 2\nheld_code_45 = 1"),
     "twice"),
    (lambda folder: edit_log(folder, "bands_ff", "seed = 0", "seed = 3"), "not the nominal one"),
    (lambda folder: edit_log(folder, "bands_tt", "hot_high_c = 85", "hot_high_c = 25"), "not above its low end"),
    (lambda folder: (edit_log(folder, "bands_ss", "room_rms_low_deg = 2.11", "room_rms_low_deg = 2.16"),
                     edit_log(folder, "bands_ss", "room_rms_high_deg = 2.12", "room_rms_high_deg = 2.15")),
     "worse than the 27 C codes at both ends"),
    (lambda folder: edit_log(folder, "bands_tt", "cold_rms_high_deg = 1.02", "cold_rms_high_deg = nan"),
     "not finite"),
    (lambda folder: (folder / "exit").write_text("1\n"), "exited with 1"),
    (lambda folder: (folder / "exit").unlink(), "is missing"),
    (lambda folder: (folder / "state.end").write_text("2026-01-05 10:02 UTC\n"), "does not hold"),
    (lambda folder: shutil.rmtree(folder / "sim" / "netlists"), "0 netlists of lattice45"),
    (lambda folder: (folder / "sim/netlists/lattice90.spice").write_text("* lattice90\n"), "2 netlists of lattice90"),
    (lambda folder: (folder / "spice.end").write_text((folder / "spice").read_text().replace("a", "c")),
     "spice/ changed"),
    (lambda folder: [(folder / name).write_text("") for name in ("spice", "spice.end")], "lists no file"),
])
def test_report_fails_on_a_missing_or_garbled_run(folder, change, message):
    change(folder)
    with pytest.raises(doc.BandsError, match=message):
        report(folder)


def test_script_exits_non_zero_on_a_failure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "bands.py"), str(tmp_path / "absent")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "is missing" in done.stderr and done.stdout == ""
