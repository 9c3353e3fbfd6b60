import pytest

from benches import measured

LIMITS = """
[[spec]]
name = "loss"
figure = "sparam.il_db"
max = 10

[[spec]]
name = "flag"
figure = "settle.flag_ns"
min = 0
"""

CONFIG = """
include = "LIMITS"

[[spec]]
name = "cell_match"
figure = "sparam.cell_db"
max = -20

[[spec]]
name = "shift"
figure = "supply.shift_deg"
max = 1
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "design.toml").write_text(CONFIG.replace("LIMITS", "limits.toml"))
    (tmp_path / "pending").write_text("# open\ndesign:spec:cell_match   misses its budget by 3 dB\n")
    return tmp_path


def values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def run(folder, rows, *benches):
    return measured.main(["design.toml", str(values(folder, rows)), "pending", *benches])


def test_rows_follow_includes_and_benches(project):
    assert measured.rows_of(project / "design.toml", {"sparam"}) == {"loss": "sparam.il_db", "cell_match": "sparam.cell_db"}
    assert measured.rows_of(project / "design.toml", {"supply", "settle"}) == {"shift": "supply.shift_deg",
                                                                              "flag": "settle.flag_ns"}


def test_every_row_measured_passes_and_names_open_items(project, capsys):
    run(project, ["loss,tt,4.3,dB,schematic", "cell_match,tt,-17,dB,schematic", "shift,tt,0.4,deg,schematic"],
        "sparam", "supply")
    out = capsys.readouterr().out
    assert "cell_match: on the open list, misses its budget by 3 dB" in out
    assert "every row of sparam, supply was measured" in out


def test_a_failed_bench_fails(project):
    with pytest.raises(SystemExit, match="no value for shift"):
        run(project, ["loss,tt,4.3,dB,schematic", "cell_match,tt,-17,dB,schematic"], "sparam", "supply")


def test_an_empty_value_fails(project):
    with pytest.raises(SystemExit, match="no value for loss"):
        run(project, ["loss,tt,,dB,schematic", "cell_match,tt,-17,dB,schematic"], "sparam")


@pytest.mark.parametrize("text", ["", "garbage\n1,2\n"])
def test_garbled_values_fail(project, text):
    (project / "values.csv").write_text(text)
    with pytest.raises(SystemExit):
        measured.main(["design.toml", "values.csv", "pending", "sparam"])


def test_missing_files_fail(project):
    with pytest.raises(SystemExit, match="does not exist"):
        measured.main(["design.toml", "nothing.csv", "pending", "sparam"])
    with pytest.raises(SystemExit, match="does not exist"):
        measured.main(["other.toml", str(values(project, [])), "pending", "sparam"])


def test_a_bench_with_no_rows_fails(project):
    with pytest.raises(SystemExit, match="holds no row"):
        run(project, ["loss,tt,4.3,dB,schematic"], "p1db")


def test_corner_and_sample_rows_left_out(project):
    (project / "limits.toml").write_text(LIMITS + """
[[spec]]
name = "mismatch"
figure = "sparam.il_db"
max = 10
samples = 8

[[spec]]
name = "gain"
figure = "sparam.gain_db"
min = 0.1
corners = ["slow"]
""")
    design = project / "design.toml"
    assert set(measured.rows_of(design, {"sparam"})) == {"loss", "cell_match", "mismatch", "gain"}
    assert set(measured.rows_of(design, {"sparam"}, "tt", samples=False)) == {"loss", "cell_match"}
    assert set(measured.rows_of(design, {"sparam"}, "slow", samples=True)) == {"loss", "cell_match", "mismatch", "gain"}
    with pytest.raises(SystemExit, match="no value for mismatch"):
        run(project, ["loss,tt,4.3,dB,schematic", "cell_match,tt,-17,dB,schematic"], "sparam", "--corner", "tt")
    run(project, ["loss,tt,4.3,dB,schematic", "cell_match,tt,-17,dB,schematic"], "sparam", "--corner", "tt",
        "--samples", "0")
