import re

import numpy as np
import pytest
from scipy.optimize import brentq

from benches import common, p1db_post, settle_post
from benches.common import BenchError
from measure import MeasureError
from measure.compression import p1db, tone_amplitude

CARRIER_HZ = 10e9
OMEGA = 2 * np.pi * CARRIER_HZ
VOLTS = 1.2
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


def figures(text):
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def write_wrdata(path, time, *columns):
    """Pairs of scale and value, as ngspice's wrdata writes real vectors."""
    table = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, table, fmt="% .8e", delimiter=" ")


# s-parameter file

def port_values(points):
    """S_a_b = (10a + b) / 100 + j (b - a) / 10, moved a little with frequency."""
    s = np.empty((points, 4, 4), dtype=complex)
    drift = 1e-3 * np.arange(points)
    for a in range(1, 5):
        for b in range(1, 5):
            s[:, a - 1, b - 1] = (10 * a + b) / 100 + drift + 1j * ((b - a) / 10 - drift)
    return s


def write_sparameters(path, frequency, s):
    rows = []
    for index, hertz in enumerate(frequency):
        fields = []
        for a in range(4):
            for b in range(4):
                value = s[index, a, b]
                fields += [hertz, value.real, value.imag]
        rows.append("".join(f"{field: .8e} " for field in fields))
    path.write_text("\n".join(rows) + "\n")


def test_read_sparameters_layout(tmp_path):
    frequency = np.array([8e9, 10e9, 12e9])
    path = tmp_path / "w3.txt"
    write_sparameters(path, frequency, port_values(3))

    read_frequency, s = common.read_sparameters(path, 3)

    assert s.shape == (3, 4, 4)
    assert np.array_equal(read_frequency, frequency)
    assert np.allclose(s, port_values(3), atol=1e-8)
    assert s[1, 2, 0] == pytest.approx(0.311 - 0.201j, abs=1e-8)
    assert s[1, 0, 2] == pytest.approx(0.131 + 0.199j, abs=1e-8)


def test_read_sparameters_single_point(tmp_path):
    path = tmp_path / "trim.txt"
    write_sparameters(path, [10e9], port_values(1))
    frequency, s = common.read_sparameters(path, 1)
    assert frequency.tolist() == [10e9]
    assert s[0, 3, 1] == pytest.approx(0.42 - 0.2j, abs=1e-8)


@pytest.mark.parametrize("written, asked", [(3, 4), (3, 2)])
def test_read_sparameters_wrong_row_count_raises(tmp_path, written, asked):
    path = tmp_path / "rows.txt"
    write_sparameters(path, np.linspace(8e9, 12e9, written), port_values(written))
    with pytest.raises(BenchError, match="holds"):
        common.read_sparameters(path, asked)


def test_read_sparameters_missing_vector_raises(tmp_path):
    path = tmp_path / "short.txt"
    write_sparameters(path, [9e9, 11e9], port_values(2))
    text = "\n".join(line.rsplit(" ", 4)[0] for line in path.read_text().splitlines())
    path.write_text(text + "\n")
    with pytest.raises(BenchError, match="holds"):
        common.read_sparameters(path, 2)


def test_read_sparameters_missing_file_raises(tmp_path):
    with pytest.raises(BenchError, match="was not written"):
        common.read_sparameters(tmp_path / "absent.txt", 3)


def test_read_sparameters_garbled_file_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    write_sparameters(path, [9e9, 11e9], port_values(2))
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(BenchError):
        common.read_sparameters(path, 2)


def test_read_sparameters_not_finite_raises(tmp_path):
    path = tmp_path / "nan.txt"
    write_sparameters(path, [9e9, 11e9], port_values(2))
    text = path.read_text().split("\n")
    words = text[0].split()
    words[1] = "nan"
    text[0] = " ".join(words)
    path.write_text("\n".join(text))
    with pytest.raises(BenchError, match="not finite"):
        common.read_sparameters(path, 2)


# differential transmission

def through(transmission, crossed=False, reverse=True):
    s = np.zeros((1, 4, 4), dtype=complex)
    outputs = (3, 2) if crossed else (2, 3)
    for source, load in zip((0, 1), outputs):
        s[0, load, source] = transmission
        if reverse:
            s[0, source, load] = transmission
    return s


LINE = np.exp(-1j * np.radians(60.0))


@pytest.mark.parametrize("s, expected", [
    (through(LINE), LINE),
    (through(LINE, crossed=True), -LINE),
    (through(0.5 * LINE, reverse=False), 0.5 * LINE),
    (through(LINE, crossed=True, reverse=False), -LINE),
])
def test_sdd21_known_networks(s, expected):
    assert common.sdd21(s)[0] == pytest.approx(expected, abs=1e-12)


def test_sdd21_phase_sign_and_unequal_lines():
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 2, 0] = [LINE, 0.8]
    s[:, 3, 1] = [LINE, 0.4]
    s[:, 3, 0] = s[:, 2, 1] = [0.0, 0.1]
    result = common.sdd21(s)
    assert np.degrees(np.angle(result[0])) == pytest.approx(-60.0, abs=1e-9)
    assert result[1] == pytest.approx(0.5, abs=1e-12)


# control lines

def pin_levels(lines):
    levels = {}
    for line in lines:
        match = re.fullmatch(r"alter v(\w+) dc=([-+0-9.eE]+)", line)
        assert match, line
        assert match[1] not in levels, f"{match[1]} set twice"
        levels[match[1]] = float(match[2])
    return levels


@pytest.mark.parametrize("word, codes, volts, high", [
    (5, (2, 0, 3), 1.2, {"en_b0", "en_a1", "en_b2", "trim45_1", "trim180_0", "trim180_1"}),
    (6, (1, 2, 0), 1.08, {"en_a0", "en_b1", "en_b2", "trim45_0", "trim90_1"}),
])
def test_word_lines(word, codes, volts, high):
    levels = pin_levels(common.word_lines(word, codes, volts))
    pins = {f"en_{side}{bit}" for side in "ab" for bit in range(3)}
    pins |= {f"trim{step}_{bit}" for step in (45, 90, 180) for bit in range(2)}
    assert set(levels) == pins
    assert levels == {pin: volts if pin in high else 0.0 for pin in pins}


# corner settings

@pytest.fixture
def corner_environment(monkeypatch, tmp_path):
    values = {"CORNER": "slow_hot", "VDD": "1.08", "TEMP": "85", "SEED": "",
              "HEADER": str(tmp_path / "header.spice"), "NETLIST": str(tmp_path / "cells.spice"),
              "DIR": str(tmp_path)}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return values


def test_conditions_read(corner_environment, tmp_path):
    where = common.conditions()
    assert where["corner"] == "slow_hot"
    assert where["vdd"] == 1.08
    assert where["temp"] == 85.0
    assert where["seed"] == ""
    assert where["header"] == tmp_path / "header.spice"
    assert where["netlist"] == tmp_path / "cells.spice"
    assert where["folder"] == tmp_path


def test_conditions_without_header_raises(corner_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        common.conditions()


def test_conditions_with_empty_header_raises(corner_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        common.conditions()


# falling edge

def ramps(time, edges):
    """1.2 V with 1 ns linear falls centred on the edges, and rising again 1 ns later."""
    level = np.full(time.shape, VOLTS)
    for edge in edges:
        level = np.minimum(level, np.interp(time, [edge - 0.5e-9, edge + 0.5e-9, edge + 1e-9, edge + 2e-9],
                                            [VOLTS, 0.0, 0.0, VOLTS], left=VOLTS, right=VOLTS))
    return level


TICKS = np.arange(34) * 0.3e-9


def test_falling_edge_interpolated():
    level = ramps(TICKS, [2.5e-9])
    assert settle_post.falling_edge(TICKS, level, 0.0, VOLTS / 2) == pytest.approx(2.5e-9, abs=1e-15)
    assert settle_post.falling_edge(TICKS, level, 0.0, VOLTS / 4) == pytest.approx(2.75e-9, abs=1e-15)


@pytest.mark.parametrize("after, expected", [(0.0, 2.5e-9), (4e-9, 7.0e-9), (1e-9, 2.5e-9), (7.5e-9, None)])
def test_falling_edge_after(after, expected):
    level = ramps(TICKS, [2.5e-9, 7.0e-9])
    found = settle_post.falling_edge(TICKS, level, after, VOLTS / 2)
    if expected is None:
        assert found is None
    else:
        assert found == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("level", [np.full(TICKS.shape, VOLTS), np.zeros(TICKS.shape),
                                   np.interp(TICKS, [2e-9, 3e-9], [0.0, VOLTS])])
def test_falling_edge_none(level):
    assert settle_post.falling_edge(TICKS, level, 0.0, VOLTS / 2) is None


# settle record

DEAD_S = 4e-9
TAU_S = 1.5e-9
FALL_S = 18e-9
BASE_DEG = 20.0
TOLERANCE_DEG = 2.0


# the deck's 4.9 ps step is kept because 5 ps, rounded to wrdata's 9 digits, can come out
# coarser than the demodulator's 20 points a period and be refused
def settle_waveforms(errors=None, taus=None, falls=None, step=4.9e-12):
    """Ten wrdata columns of a synthetic settle run, and the figures that it must give.

    After each change the phase holds for DEAD_S, then settles exponentially to
    BASE_DEG + 45 word + errors[word]. delayed falls falls[i] after change i.
    """
    errors, taus, falls = errors or {}, taus or {}, falls or {}
    time = np.arange(int(round(settle_post.END / step)) + 1) * step
    words = [0] + [word for _, word in settle_post.CHANGES]
    targets = [BASE_DEG + 45.0 * word + errors.get(word, 0.0) for word in words]

    phase = np.full(time.shape, targets[0])
    edges = [0.0, 30e-9 - 25e-12, 30e-9 + 25e-12]
    levels = [VOLTS, VOLTS, 0.0]
    settle, margin = [], []
    for index, (change, _) in enumerate(settle_post.CHANGES):
        delta = targets[index + 1] - targets[index]
        tau = taus.get(index, TAU_S)
        moving = time > change + DEAD_S
        phase[moving] = targets[index] + delta * (1 - np.exp(-(time[moving] - change - DEAD_S) / tau))
        taken = DEAD_S + tau * np.log(abs(delta) / TOLERANCE_DEG)
        fall = change + falls.get(index, FALL_S)
        settle.append(taken)
        margin.append(fall - change - taken)
        edges += [change + 1.9e-9, change + 1.95e-9, fall - 25e-12, fall + 25e-12]
        levels += [0.0, VOLTS, VOLTS, 0.0]

    carrier = np.sin(OMEGA * time)
    output = 0.05 * np.sin(OMEGA * time + np.radians(phase))
    delayed = np.interp(time, edges, levels)
    columns = (0.3 + output, 0.3 - output, 0.1 * carrier, -0.1 * carrier, delayed)
    expected = {"settle_ns": max(settle) * 1e9, "flag_margin_ns": min(margin) * 1e9}
    return time, columns, expected, int(np.argmax(settle)), int(np.argmin(margin))


def run_settle(tmp_path, monkeypatch, capsys, time, columns):
    write_wrdata(tmp_path / "settle.txt", time, *columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VOLTS))
    settle_post.main()
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("errors, taus, falls, half, quarter, worst_settle, worst_margin", [
    ({}, {4: 3.0e-9}, {1: 10.5e-9}, 8, 8, 4, 1),
    ({3: 30.0}, {}, {8: 12.0e-9}, 7, 7, 8, 8),
    ({5: -15.0}, {}, {}, 8, 7, 8, 8),
])
def test_settle_main(tmp_path, monkeypatch, capsys, errors, taus, falls, half, quarter, worst_settle,
                     worst_margin):
    time, columns, expected, settle_index, margin_index = settle_waveforms(errors, taus, falls)
    assert (settle_index, margin_index) == (worst_settle, worst_margin)

    found = run_settle(tmp_path, monkeypatch, capsys, time, columns)

    assert found["settle_ns"] == pytest.approx(expected["settle_ns"], abs=0.03)
    assert found["flag_margin_ns"] == pytest.approx(expected["flag_margin_ns"], abs=0.03)
    assert found["states_half_lsb"] == half
    assert found["states_quarter_lsb"] == quarter


def test_settle_main_without_fall_raises(tmp_path, monkeypatch, capsys):
    time, columns, _, _, _ = settle_waveforms(falls={5: 45e-9})
    with pytest.raises(MeasureError, match="delayed did not fall"):
        run_settle(tmp_path, monkeypatch, capsys, time, columns)


def test_settle_load_columns(tmp_path):
    time = np.array([0.0, 200e-9, 402e-9])
    path = tmp_path / "settle.txt"
    write_wrdata(path, time, [0.5, 0.4, 0.3], [0.1, 0.3, 0.1], [0.2, -0.2, 0.0], [-0.2, 0.2, 0.1], [1.2, 0.0, 0.6])
    loaded_time, output, source, delayed = settle_post.load(path)
    assert np.allclose(loaded_time, time)
    assert np.allclose(output, [0.4, 0.1, 0.2])
    assert np.allclose(source, [0.4, -0.4, -0.1])
    assert np.allclose(delayed, [1.2, 0.0, 0.6])


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("0 1 0 2 0 3 0 4 0 x\n4.02e-7 1 4.02e-7 2 4.02e-7 3 4.02e-7 4 4.02e-7 5\n", "could not convert"),
    ("0 1 0 2 0 3 0 4 0 5\n3e-7 1 3e-7 2 3e-7 3 3e-7 4 3e-7 5\n", "before"),
    ("0 1 0 2 0 3 0 4\n4.02e-7 1 4.02e-7 2 4.02e-7 3 4.02e-7 4\n", "columns"),
    ("0 1 0 2 0 3 0 4 0 5\n4.02e-7 1 4.02e-7 nan 4.02e-7 3 4.02e-7 4 4.02e-7 5\n", "finite"),
])
def test_settle_load_bad_files_raise(tmp_path, text, message):
    path = tmp_path / "settle.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        settle_post.load(path)


# compression sweep

def tanh_sweep(saturation, gain=0.5, pins_dbm=np.arange(-20.0, 8.1, 2.0), step=3.125e-12):
    """Appended transients of a limiter whose carrier amplitude is saturation tanh(gain Vs / saturation)."""
    time = np.arange(321) * step
    blocks = []
    for pin in pins_dbm:
        source = np.sqrt(8 * p1db_post.DIFFERENTIAL_OHM * 1e-3 * 10 ** (pin / 10))
        output = saturation * np.tanh(gain * source / saturation)
        out = output * np.sin(OMEGA * time + 1.0) + 0.02 * np.sin(3 * OMEGA * time)
        drive = source * np.sin(OMEGA * time)
        blocks.append(np.column_stack([time, 0.5 * out, time, -0.5 * out, time, 0.5 * drive, time, -0.5 * drive]))
    return np.vstack(blocks)


def analytic_p1db(saturation, gain=0.5):
    ratio = 10 ** (-1 / 20)
    drive = brentq(lambda x: np.tanh(x) / x - ratio, 0.1, 2.0)
    source = drive * saturation / gain
    return 10 * np.log10(source ** 2 / (8 * p1db_post.DIFFERENTIAL_OHM) / 1e-3)


def test_blocks_split_where_time_restarts():
    table = np.column_stack([[0, 1, 2, 0, 1, 0, 1, 2, 3], np.arange(9)])
    parts = p1db_post.blocks(table)
    assert [part[:, 1].tolist() for part in parts] == [[0, 1, 2], [3, 4], [5, 6, 7, 8]]
    assert len(p1db_post.blocks(table[:3])) == 1


def test_sweep_powers_and_p1db(tmp_path):
    pins = np.arange(-20.0, 8.1, 2.0)
    path = tmp_path / "p1db_w0.txt"
    np.savetxt(path, tanh_sweep(0.8, pins_dbm=pins), fmt="% .8e")

    pin, pout = p1db_post.sweep(path)

    assert np.allclose(pin, pins, atol=0.01)
    gain_db = 10 * np.log10(0.5 ** 2 * 8 / 2)
    assert pout[0] - pin[0] == pytest.approx(gain_db, abs=0.01)
    assert pout[-1] - pin[-1] < gain_db - 1.5
    assert p1db(pin, pout) == pytest.approx(analytic_p1db(0.8), abs=0.2)


@pytest.mark.parametrize("steps", [1, 2])
def test_sweep_with_too_few_steps_raises(tmp_path, steps):
    path = tmp_path / "p1db_w0.txt"
    np.savetxt(path, tanh_sweep(0.8, pins_dbm=np.arange(steps) - 10.0), fmt="% .8e")
    with pytest.raises(MeasureError, match="too few"):
        p1db_post.sweep(path)


def test_sweep_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        p1db_post.sweep(tmp_path / "p1db_w0.txt")
    path = tmp_path / "p1db_w1.txt"
    path.write_text("0 1 0 2 0 3 0\n1e-12 1 1e-12 2 1e-12 3 1e-12 4\n")
    with pytest.raises(MeasureError):
        p1db_post.sweep(path)


@pytest.mark.parametrize("worst", [1, 6])
def test_p1db_main_picks_worst_state(tmp_path, monkeypatch, capsys, worst):
    saturations = {word: 0.8 + 0.05 * word for word in range(8)}
    saturations[worst] = 0.5
    for word, saturation in saturations.items():
        np.savetxt(tmp_path / f"p1db_w{word}.txt", tanh_sweep(saturation), fmt="% .8e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    p1db_post.main()

    output = capsys.readouterr().out
    assert f"worst state {worst}\n" in output
    assert figures(output)["ip1db_dbm"] == pytest.approx(analytic_p1db(0.5), abs=0.2)


# tone amplitude

def test_tone_amplitude_rejects_offset_and_harmonic():
    time = np.arange(0, 1.05e-9, 2e-12)
    signal = 0.1 + 0.3 * np.sin(OMEGA * time + 0.7) + 0.05 * np.sin(3 * OMEGA * time)
    assert tone_amplitude(time, signal, CARRIER_HZ) == pytest.approx(0.3, abs=1e-3)
    assert tone_amplitude(time, 0.5 * signal, CARRIER_HZ) == pytest.approx(0.15, abs=1e-3)


@pytest.mark.parametrize("time, signal, message", [
    (np.arange(45) * 2e-12, np.zeros(45), "shorter than one period"),
    (np.arange(500) * 2e-12, np.zeros(10), "times against"),
    (np.arange(500)[::-1] * 2e-12, np.zeros(500), "not increasing"),
    (np.arange(500) * 2e-12, np.full(500, np.nan), "non-finite"),
])
def test_tone_amplitude_bad_records_raise(time, signal, message):
    with pytest.raises(MeasureError, match=message):
        tone_amplitude(time, signal, CARRIER_HZ)


def test_read_sparameters_frequency_grids_must_agree(tmp_path):
    path = tmp_path / "grid.txt"
    write_sparameters(path, [9e9, 11e9], port_values(2))
    text = path.read_text().split("\n")
    words = text[1].split()
    words[3] = f"{float(words[3]) * 1.01:.8e}"
    text[1] = " ".join(words)
    path.write_text("\n".join(text))
    with pytest.raises(BenchError, match="frequency grid"):
        common.read_sparameters(path, 2)
