import math
import pathlib

import numpy as np
import pytest

from measure import MeasureError
from measure import em

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "em"
SWEEP = np.linspace(1e9, 30e9, 117)
OMEGA = 2 * np.pi * SWEEP
PORT_L = (5e-12, 7e-12)


def series_rc(resistance, capacitance):
    return 1 / (resistance + 1 / (1j * OMEGA * capacitance))


def pi_y(series, shunt_a, shunt_b):
    y = np.zeros((SWEEP.size, 2, 2), dtype=complex)
    y[:, 0, 0] = shunt_a + series
    y[:, 1, 1] = shunt_b + series
    y[:, 0, 1] = y[:, 1, 0] = -series
    return y


def to_s(z, z0=50.0):
    identity = np.eye(2)
    return (z / z0 - identity) @ np.linalg.inv(z / z0 + identity)


# pi model behind the port sheets

SERIES = 1 / (2.0 + 1j * OMEGA * 1e-9) + 1j * OMEGA * 10e-15
SHUNT_A = series_rc(300.0, 20e-15)
SHUNT_B = series_rc(500.0, 30e-15)


@pytest.fixture(scope="module")
def measured_s():
    z = np.linalg.inv(pi_y(SERIES, SHUNT_A, SHUNT_B))
    z[:, 0, 0] += 1j * OMEGA * PORT_L[0]
    z[:, 1, 1] += 1j * OMEGA * PORT_L[1]
    return to_s(z)


def test_branches_of_a_known_pi(measured_s):
    found = em.branches(SWEEP, em.deembed(SWEEP, measured_s, 50.0, PORT_L))
    series = 1 / SERIES
    expected = {
        "series_l": series.imag / OMEGA, "series_r": series.real, "series_q": series.imag / series.real,
        "shunt_a_c": SHUNT_A.imag / OMEGA, "shunt_a_g": SHUNT_A.real,
        "shunt_b_c": SHUNT_B.imag / OMEGA, "shunt_b_g": SHUNT_B.real,
    }
    assert set(found) == set(expected)
    for name, values in expected.items():
        assert found[name] == pytest.approx(values, rel=1e-6), name
    assert found["shunt_a_c"][0] == pytest.approx(20e-15, rel=1e-3)
    assert found["shunt_b_c"][0] == pytest.approx(30e-15, rel=1e-3)


def test_series_inductance_rises_toward_resonance(measured_s):
    found = em.branches(SWEEP, em.deembed(SWEEP, measured_s, 50.0, PORT_L))
    assert np.all(np.diff(found["series_l"]) > 0)
    assert found["series_l"] == pytest.approx(1e-9 / (1 - OMEGA ** 2 * 1e-9 * 10e-15), rel=1e-3)
    assert found["series_l"][-1] > 1.5e-9


def test_swapped_port_inductance_is_wrong(measured_s):
    found = em.branches(SWEEP, em.deembed(SWEEP, measured_s, 50.0, PORT_L[::-1]))
    assert abs(found["shunt_a_c"][-1] / (SHUNT_A.imag[-1] / OMEGA[-1]) - 1) > 1e-3
    assert abs(found["shunt_b_c"][-1] / (SHUNT_B.imag[-1] / OMEGA[-1]) - 1) > 1e-3


def test_without_port_inductance_the_series_l_is_high(measured_s):
    found = em.branches(SWEEP, em.deembed(SWEEP, measured_s, 50.0, (0.0, 0.0)))
    assert found["series_l"][0] > (1 / SERIES).imag[0] / OMEGA[0] + 5e-12


@pytest.mark.parametrize("change", [
    lambda s: (SWEEP, s, 0.0, PORT_L),
    lambda s: (SWEEP, s, 50.0, (5e-12, -1e-12)),
    lambda s: (SWEEP, s, 50.0, (5e-12,)),
    lambda s: (SWEEP, s[:, :1, :], 50.0, PORT_L),
    lambda s: (SWEEP[:-1], s, 50.0, PORT_L),
    lambda s: (SWEEP, np.where(np.arange(SWEEP.size)[:, None, None] == 3, np.eye(2), s), 50.0, PORT_L),
    lambda s: (SWEEP, np.where(np.arange(SWEEP.size)[:, None, None] == 3, np.nan, s), 50.0, PORT_L),
])
def test_deembed_bad_input(measured_s, change):
    with pytest.raises(MeasureError):
        em.deembed(*change(measured_s))


def test_branches_need_a_series_path():
    y = pi_y(SERIES, SHUNT_A, SHUNT_B)
    y[5, 1, 0] = 0
    with pytest.raises(MeasureError):
        em.branches(SWEEP, y)


# port sheet inductance

def test_strip_inductance():
    short = em.strip_inductance(10e-6, 2e-6)
    assert short == pytest.approx(2e-7 * 10e-6 * (math.log(10) + 0.5 + 0.2235 * 0.2), rel=1e-12)
    assert short == pytest.approx(5.6946e-12, rel=1e-4)
    long = em.strip_inductance(20e-6, 2e-6)
    assert long - 2 * short == pytest.approx(4e-7 * 10e-6 * math.log(2) - 2e-7 * 0.2235 * 2e-6, rel=1e-9)
    assert em.strip_inductance(2e-6, 10e-6) < short / 10


@pytest.mark.parametrize("length, width", [(0.0, 2e-6), (10e-6, 0.0), (-10e-6, 2e-6), (10e-6, float("nan"))])
def test_strip_inductance_bad_input(length, width):
    with pytest.raises(MeasureError):
        em.strip_inductance(length, width)


# one-port views

def test_one_port_of_a_series_inductor():
    inductance, resistance = 1.2e-9, 3.0
    series = 1 / (resistance + 1j * OMEGA * inductance)
    found = em.one_port(SWEEP, pi_y(series, 0.0, 0.0))
    for view in ("grounded", "differential"):
        assert found[f"l_{view}"] == pytest.approx(np.full(SWEEP.size, inductance), rel=1e-9)
        assert found[f"q_{view}"] == pytest.approx(OMEGA * inductance / resistance, rel=1e-9)


def test_one_port_of_a_pi():
    found = em.one_port(SWEEP, pi_y(SERIES, SHUNT_A, SHUNT_B))
    grounded = 1 / (SERIES + SHUNT_A)
    differential = 1 / (SERIES + 1 / (1 / SHUNT_A + 1 / SHUNT_B))
    assert found["l_grounded"] == pytest.approx(grounded.imag / OMEGA, rel=1e-9)
    assert found["l_differential"] == pytest.approx(differential.imag / OMEGA, rel=1e-9)
    assert found["q_differential"] == pytest.approx(differential.imag / differential.real, rel=1e-9)


def test_one_port_without_a_path():
    with pytest.raises(MeasureError):
        em.one_port(SWEEP, pi_y(0.0, SHUNT_A, 0.0))


# self-resonance

def parallel_lc(frequency):
    omega = 2 * np.pi * frequency
    return 1 / (1j * omega * 1e-9) + 1j * omega * 100e-15


def test_self_resonance_inside_the_sweep():
    expected = 1 / (2 * math.pi * math.sqrt(1e-9 * 100e-15))
    assert em.self_resonance_or_none(SWEEP, parallel_lc(SWEEP)) == pytest.approx(expected, rel=5e-3)
    assert expected == pytest.approx(15.92e9, rel=1e-3)


def test_self_resonance_above_the_sweep():
    grid = np.linspace(1e9, 10e9, 37)
    assert em.self_resonance_or_none(grid, parallel_lc(grid)) is None


@pytest.mark.parametrize("y11", [1j * OMEGA * 100e-15, np.zeros(SWEEP.size), parallel_lc(SWEEP)[:-1]])
def test_self_resonance_bad_input(y11):
    with pytest.raises(MeasureError):
        em.self_resonance_or_none(SWEEP, y11)


# Palace port-S.csv

def test_read_port_s():
    frequency, s = em.read_port_s(CASES / "port_s.csv")
    assert frequency == pytest.approx([8e9, 8.25e9, 8.5e9], rel=1e-12)
    assert s.shape == (3, 2, 2)
    assert s[0, 1, 0] == pytest.approx(10 ** (-2.880021291962 / 20) * np.exp(1j * np.radians(-42.16185007431)))
    assert s[0, 0, 0] == pytest.approx(10 ** (-3.832480488963 / 20) * np.exp(1j * np.radians(44.70142804788)))
    assert s[2, 1, 0] == pytest.approx(10 ** (-3.20165 / 20) * np.exp(1j * np.radians(-44.4021)))
    assert s[2, 0, 1] == pytest.approx(10 ** (-3.21234 / 20) * np.exp(1j * np.radians(-44.5117)))


def test_port_s_columns_by_name():
    frequency, s = em.read_port_s(CASES / "port_s.csv")
    shuffled_frequency, shuffled = em.read_port_s(CASES / "port_s_reordered.csv")
    assert np.array_equal(frequency, shuffled_frequency)
    assert np.array_equal(s, shuffled)


@pytest.mark.parametrize("name, match", [
    ("port_s_missing_column.csv", "missing columns"),
    ("port_s_bad_number.csv", "not a number"),
    ("port_s_decreasing.csv", "not increasing"),
    ("port_s_short_row.csv", "8 fields"),
    ("no_such_port_s.csv", "no such file"),
])
def test_garbled_port_s(name, match):
    with pytest.raises(MeasureError, match=match):
        em.read_port_s(CASES / name)


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: lines[:2],
    lambda lines: [lines[0].replace("arg(S[1][2])", "arg(S[2][1])")] + lines[1:],
    lambda lines: [lines[0] + ", |S[3][1]| (dB)"] + [line + ", -9.0" for line in lines[1:]],
    lambda lines: lines[:2] + [lines[2].replace("-3.644972736155e+00", "nan")] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("-3.644972736155e+00", "")] + lines[3:],
])
def test_edited_port_s(tmp_path, edit):
    lines = (CASES / "port_s.csv").read_text().splitlines()
    path = tmp_path / "port-S.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError):
        em.read_port_s(path)


# values at one frequency

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_at(values):
    grid = [8e9, 10e9, 12e9]
    assert em.at(grid, values, 10e9) == values[1]
    assert em.at(grid, values, 9e9) == pytest.approx((values[0] + values[1]) / 2)
    assert em.at(grid, values, 11.5e9) == pytest.approx(values[1] + 0.75 * (values[2] - values[1]))
    assert em.at(grid, values, 12e9) == values[2]


@pytest.mark.parametrize("frequency, values, wanted", [
    ([8e9, 10e9, 12e9], [1.0, 2.0, 3.0], 7.9e9),
    ([8e9, 10e9, 12e9], [1.0, 2.0, 3.0], 12.1e9),
    ([8e9, 12e9, 10e9], [1.0, 2.0, 3.0], 9e9),
    ([8e9, 10e9, 12e9], [1.0, 2.0], 9e9),
    ([8e9, 10e9, 12e9], [1.0, np.nan, 3.0], 9e9),
])
def test_at_bad_input(frequency, values, wanted):
    with pytest.raises(MeasureError):
        em.at(frequency, values, wanted)


# Palace log

def log_text():
    return (CASES / "palace.log").read_text()


def test_palace_log():
    found = em.palace_log(log_text())
    assert found == {"unknowns": 548818, "peak_memory": 4.0 * 2 ** 30, "wall": 302.969, "not_converged": 0}


def test_palace_log_counts_gmres_failures():
    text = log_text().replace("GMRES solver converged in 21 iterations",
                              "GMRES solver did NOT converge in 100 iterations")
    assert em.palace_log(text)["not_converged"] == 1


@pytest.mark.parametrize("old, new", [
    ("Peak Memory ", "Peak Usage "),
    ("Total                          302.966", "Sum                            302.966"),
    (" Level 0 (p = 1): 101592 unknowns\n Level 1 (p = 2): 548818 unknowns", ""),
    ("548818 unknowns", "5488l8 unknowns"),
    ("302.969", "302.9x9"),
    ("4.0G        4.0G        4.0G", "4.0G        4.0G        4.0Q"),
])
def test_garbled_palace_log(old, new):
    text = log_text()
    assert old in text
    with pytest.raises(MeasureError):
        em.palace_log(text.replace(old, new))


def test_palace_log_needs_text():
    with pytest.raises(MeasureError):
        em.palace_log(CASES / "palace.log")


# the record and the bounds

def test_record_entry_at_the_production_mesh():
    record = em.read_record(CASES / "record.json")
    entry = em.record_entry(record, 2, 2, 3, 33.04)
    assert entry["mesh_um"] == 3.0 and entry["ten"]["series_l_nh"] == 0.3
    assert em.record_entry(record, 3, 2.0, 8.0, 193.29)["ten"]["series_r_ohm"] == 40.0


@pytest.mark.parametrize("shape", [(2, 2, 3, 33.05), (3, 2, 8, 193.3), (2, 2, 5, 33.04)])
def test_geometry_without_a_record_fails(shape):
    record = em.read_record(CASES / "record.json")
    with pytest.raises(MeasureError, match="make em-spirals"):
        em.record_entry(record, *shape)


@pytest.mark.parametrize("text", ["", "{", '{"entries": {}}', '{"mesh_um": 3, "entries": {"a": {"n": 1}}}',
                                  '{"mesh_um": 3, "entries": {"a": {"n": 1, "w": 2, "s": 2, "d": 9, "mesh_um": 3, '
                                  '"branches": [{"f_ghz": 9.0, "series_l_nh": 1, "series_r_ohm": 1}]}}}',
                                  '{"mesh_um": 3, "entries": {"a": {"n": 1, "w": 2, "s": 2, "d": 9, "mesh_um": 3, '
                                  '"branches": [{"f_ghz": 10.0, "series_l_nh": "x", "series_r_ohm": 1}]}}}'])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        em.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        em.read_record(tmp_path / "none.json")


def test_bounds():
    assert em.read_bounds(CASES / "bounds.json") == {"cell45.xlxp": 0.01, "cell45.xlcip": 0.05}


@pytest.mark.parametrize("text", ["{}", '{"bounds": {}}', '{"bounds": {"a": 0}}', '{"bounds": {"a": -0.1}}',
                                  '{"bounds": {"a": "x"}}', "["])
def test_garbled_bounds_fail(tmp_path, text):
    path = tmp_path / "bounds.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        em.read_bounds(path)


@pytest.mark.parametrize("model, recorded, error, ratio", [(5.1, 5.0, 0.02, 2.0), (4.9, 5.0, -0.02, 2.0),
                                                           (5.0, 5.1, -0.0196078, 1.96078)])
def test_agreement_keeps_the_sign(model, recorded, error, ratio):
    found = em.agreement(model, recorded, 0.01)
    assert found == pytest.approx((error, ratio), rel=1e-5)


@pytest.mark.parametrize("values", [(1.0, 0.0, 0.01), (1.0, 1.0, 0.0), (1.0, float("nan"), 0.01)])
def test_agreement_bad_input(values):
    with pytest.raises(MeasureError):
        em.agreement(*values)


# series elements and physical Q

def branch_rows(resistance, henry, farad, points=(9.0, 10.0, 11.0)):
    rows = []
    for f_ghz in points:
        omega = 2 * math.pi * f_ghz * 1e9
        series = 1 / (1 / complex(resistance, omega * henry) + 1j * omega * farad)
        rows.append({"f_ghz": f_ghz, "series_r_ohm": series.real, "series_l_nh": series.imag / omega * 1e9})
    return rows


def test_series_elements_of_a_known_branch():
    (resistance, henry, farad), misfit = em.series_elements(branch_rows(9.0, 2.7e-9, 18e-15))
    assert resistance == pytest.approx(9.0, rel=1e-4)
    assert henry == pytest.approx(2.7e-9, rel=1e-4)
    assert farad == pytest.approx(18e-15, rel=1e-3)
    assert misfit < 1e-6


def test_series_elements_take_the_capacitance_out():
    rows = branch_rows(9.0, 2.7e-9, 18e-15)
    assert rows[1]["series_l_nh"] > 3.2 and rows[1]["series_r_ohm"] > 13
    (resistance, henry, _), _ = em.series_elements(rows)
    assert 2 * math.pi * 1e10 * henry / resistance == pytest.approx(18.85, rel=1e-3)


@pytest.mark.parametrize("rows", [
    [],
    branch_rows(9.0, 2.7e-9, 18e-15)[:2],
    [{**row, "series_r_ohm": float("nan")} for row in branch_rows(9.0, 2.7e-9, 18e-15)],
    [{"f_ghz": row["f_ghz"], "series_l_nh": row["series_l_nh"]} for row in branch_rows(9.0, 2.7e-9, 18e-15)],
    list(reversed(branch_rows(9.0, 2.7e-9, 18e-15))),
    [{**row, "series_r_ohm": -1.0} for row in branch_rows(9.0, 2.7e-9, 18e-15)],
    "9 10 11",
])
def test_series_elements_bad_input(rows):
    with pytest.raises(MeasureError):
        em.series_elements(rows)


@pytest.mark.parametrize("temp, expected", [(27.0, 20.0), (85.0, 20.0 / 1.2204), (-40.0, 20.0 / 0.7454)])
def test_physical_q_follows_the_metal(temp, expected):
    henry = 2e-9
    resistance = 2 * math.pi * 1e10 * henry / 20.0
    assert em.physical_q((resistance, henry, 1e-15), 10e9, temp) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("elements, temp", [((0.0, 2e-9, 0.0), 27.0), ((1.0, -2e-9, 0.0), 27.0),
                                            ((1.0, 2e-9, 0.0), float("nan")), ((1.0, 2e-9), 27.0)])
def test_physical_q_bad_input(elements, temp):
    with pytest.raises((MeasureError, ValueError)):
        em.physical_q(elements, 10e9, temp)
