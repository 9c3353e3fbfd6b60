import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
PERIOD = 4e-9
EDGE_TOLERANCE = 20e-12
# half of each 50 ps edge, plus the 10 ps bridge and d_cosim delays
LATENCY = 25e-12 + 10e-12 + 10e-12 + 25e-12
HIGH = 1.2

MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
EXPECTED = [
    "a0_make", "a0_break", "b0_make", "delayed_first_fall", "delayed_rise", "delayed_fall",
    "final_a0", "final_a1", "final_a2", "final_b0", "final_b1", "final_b2", "final_delayed",
]


def parse_measures(text):
    values = {name: float(value) for name, value in MEASURE_LINE.findall(text)}
    missing = [name for name in EXPECTED if name not in values]
    if missing:
        raise ValueError(f"measures missing from the ngspice output: {', '.join(missing)}")
    return values


@pytest.fixture(scope="module")
def measures():
    subprocess.run(["make", "-f", "synth/synth.mk", "cosim"], cwd=ROOT, check=True)
    run = subprocess.run(
        ["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-3000:]
    return parse_measures(output)


def edges(seconds):
    return seconds / PERIOD


def test_make_follows_break_by_one_clock(measures):
    assert measures["b0_make"] - measures["a0_break"] == pytest.approx(PERIOD, abs=EDGE_TOLERANCE)


def test_change_timing(measures):
    # clock edges at 2 ns + k * 4 ns, phase0 rises at 41 ns and is captured at 42 ns
    capture = 42e-9 + LATENCY
    assert measures["delayed_rise"] == pytest.approx(capture, abs=EDGE_TOLERANCE)
    assert measures["a0_break"] == pytest.approx(capture, abs=EDGE_TOLERANCE)
    assert edges(measures["delayed_fall"] - measures["b0_make"]) == pytest.approx(3, abs=0.02)


def test_reset_release(measures):
    # release at 5 ns, synchroniser at 6 and 10 ns, make at 14 ns
    assert measures["a0_make"] == pytest.approx(14e-9 + LATENCY, abs=EDGE_TOLERANCE)
    assert edges(measures["delayed_first_fall"] - measures["a0_make"]) == pytest.approx(3, abs=0.02)


def test_final_state(measures):
    high = {"final_a1", "final_a2", "final_b0"}
    for name in EXPECTED:
        if name.startswith("final_"):
            expected = HIGH if name in high else 0.0
            assert measures[name] == pytest.approx(expected, abs=0.05), name


def test_parse_measures_rejects_missing():
    with pytest.raises(ValueError):
        parse_measures("a0_make = 1.4e-08\nError: measure a0_break failed\n")


def test_parse_measures_reads_values():
    text = "".join(f"{name:<20}=  {index}.5e-09\n" for index, name in enumerate(EXPECTED))
    values = parse_measures(text)
    assert values["a0_break"] == pytest.approx(1.5e-9)
    assert values["final_delayed"] == pytest.approx(12.5e-9)
