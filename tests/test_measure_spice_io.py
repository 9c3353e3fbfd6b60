import os
import pathlib

import numpy as np
import pytest

from measure import MeasureError
from measure import spice_io
from measure.spice_io import read_print_table, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_table_with_names_and_single_scale():
    table = read_print_table(os.path.join(CASES, "wrdata_tran.txt"))
    assert table.shape == (5, 3)
    assert np.allclose(table[:, 1], np.sin(2 * np.pi * 1e9 * table[:, 0]), atol=1e-8)
    assert table[2, 0] == pytest.approx(6e-14)


def test_table_in_pairs_from_path_object():
    table = read_print_table(pathlib.Path(CASES) / "wrdata_pairs.txt")
    assert table.shape == (6, 4)
    assert np.array_equal(table[:, 0], table[:, 2])


def test_table_from_text():
    table = read_print_table(" 0 1\n 1e-9 2.5\n\n 2e-9 -3\n")
    assert table.tolist() == [[0.0, 1.0], [1e-9, 2.5], [2e-9, -3.0]]


@pytest.mark.parametrize("text, message", [
    ("\n\n", "no data rows"),
    (" time v(a)\n", "no data rows"),
    (" 0 1\n 1e-9 2 3\n", "3 columns, expected 2"),
    (" 0 1\n 1e-9\n", "1 columns, expected 2"),
    (" 0 1\n 1e-9 2.O\n", "not numeric"),
    (" 0 1\n 1e-9 nan\n", "non-finite"),
    (" 0\n 1\n", "single column"),
    (" 1e-9 1\n 0 2\n", "decreases"),
])
def test_bad_tables_raise(text, message):
    with pytest.raises(MeasureError, match=message):
        read_print_table(text)


def test_missing_table_raises():
    with pytest.raises(MeasureError, match="no such file"):
        read_print_table(os.path.join(CASES, "absent.txt"))


def test_values_from_log():
    values = read_values(os.path.join(CASES, "meas_log.txt"))
    assert values == {"vmax": pytest.approx(0.1864305), "tcross": pytest.approx(8.334877e-11)}


def test_requested_values():
    values = read_values(os.path.join(CASES, "meas_log.txt"), names=["TCROSS"])
    assert values == {"tcross": pytest.approx(8.334877e-11)}


def test_failed_measure_raises():
    with pytest.raises(MeasureError, match="no value for tbad"):
        read_values(os.path.join(CASES, "meas_log.txt"), names=["vmax", "tbad"])


@pytest.mark.parametrize("text, names, message", [
    ("nothing here\nat all\n", None, "no 'name = value'"),
    ("a = 1\na = 2\n", None, "different values"),
    ("a = inf\nb = 2\n", None, "not finite"),
    ("a = word\nb = x\n", None, "no numeric"),
    ("a = word\nb = 2\n", ["a"], "not a number"),
    ("", ["a"], "no value"),
])
def test_bad_values_raise(text, names, message):
    with pytest.raises(MeasureError, match=message):
        read_values(text + "\n", names=names)


def test_wrong_source_type_raises():
    with pytest.raises(MeasureError):
        read_values(42)


def test_read_pairs_keeps_appended_runs(tmp_path):
    path = tmp_path / "appended.txt"
    path.write_text("0 1 0 -1\n1e-9 2 1e-9 -2\n0 3 0 -3\n1e-9 4 1e-9 -4\n")
    table = spice_io.read_pairs(path, 2)
    assert table.shape == (4, 4)
    assert table[2, 0] == 0.0 and table[3, 3] == -4.0


def test_read_pairs_refuses_bad_input(tmp_path):
    with pytest.raises(MeasureError, match="was not written"):
        spice_io.read_pairs(tmp_path / "absent.txt", 2)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("0 1 0 -1 0 5\n")
    with pytest.raises(MeasureError, match="2 time-value pairs"):
        spice_io.read_pairs(wrong, 2)
    missing = tmp_path / "nan.txt"
    missing.write_text("0 1 0 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        spice_io.read_pairs(missing, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x1\n")
    with pytest.raises(MeasureError):
        spice_io.read_pairs(garbled, 2)
