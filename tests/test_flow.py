import json
import pathlib
import shutil

import pytest

from benches import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def copy_case(tmp_path, name="clean"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(folder, file, **values):
    path = folder / file
    data = json.loads(path.read_text())
    data.update(values)
    path.write_text(json.dumps(data))


def test_clean_run_gives_its_figures():
    found, parts = flow.figures(CASES / "clean")
    assert found == {
        "violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.721357),
        "hold_slack_slow_ns": pytest.approx(0.182545),
        "setup_slack_fast_ns": pytest.approx(1.60231),
        "hold_slack_fast_ns": pytest.approx(0.0669199),
    }
    assert set(parts) == {key for keys in flow.VIOLATIONS.values() for key in keys}


def test_failing_run_keeps_signs_and_adds_every_violation():
    found, parts = flow.figures(CASES / "failing")
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.153)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.0212)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.182545)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.60231)
    assert parts["detailedroute__route__drc_errors"] == 3
    assert parts["detailedroute__antenna__violating__nets"] == 1
    assert parts["finish__timing__drv__max_slew"] == 2
    assert parts["finish__timing__drv__max_fanout"] == 1
    assert found["violations"] == 7


def test_corners_are_not_taken_from_the_overall_worst(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder, "6_report.json", **{"finish__timing__setup__ws": -0.5, "finish__timing__hold__ws": -0.4})
    found, _ = flow.figures(folder)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.721357)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0669199)


@pytest.mark.parametrize("file", ["5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, file):
    folder = copy_case(tmp_path)
    (folder / file).unlink()
    with pytest.raises(flow.FlowError, match=file):
        flow.figures(folder)


@pytest.mark.parametrize("file", ["5_2_route.json", "6_report.json"])
def test_truncated_report_fails(tmp_path, file):
    folder = copy_case(tmp_path)
    text = (folder / file).read_text()
    (folder / file).write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(folder)


@pytest.mark.parametrize("file, key", [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__setup__ws__corner:fast"),
    ("6_report.json", "finish__timing__hold__ws__corner:slow"),
])
def test_missing_metric_fails(tmp_path, file, key):
    folder = copy_case(tmp_path)
    data = json.loads((folder / file).read_text())
    del data[key]
    (folder / file).write_text(json.dumps(data))
    with pytest.raises(flow.FlowError, match=f"no {key}"):
        flow.figures(folder)


@pytest.mark.parametrize("file, key, value", [
    ("5_2_route.json", "detailedroute__route__drc_errors", "N/A"),
    ("5_2_route.json", "detailedroute__route__drc_errors", -1),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", 1.5),
    ("6_report.json", "finish__timing__setup__ws__corner:slow", None),
    ("6_report.json", "finish__timing__hold__ws__corner:fast", "0.2"),
    ("6_report.json", "finish__timing__hold__ws__corner:slow", float("nan")),
    ("6_report.json", "finish__timing__setup__ws__corner:fast", 1e39),
    ("6_report.json", "finish__timing__setup__ws__corner:slow", -1e39),
])
def test_garbled_metric_fails(tmp_path, file, key, value):
    folder = copy_case(tmp_path)
    edit(folder, file, **{key: value})
    with pytest.raises(flow.FlowError, match=key):
        flow.figures(folder)


def test_report_that_is_no_table_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "6_report.json").write_text("[0.72, 0.18]")
    with pytest.raises(flow.FlowError, match="not a table"):
        flow.figures(folder)


def test_work_goes_to_the_signoff_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.work_home() == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.work_home() == flow.ROOT / "build" / "flow"


@pytest.mark.parametrize("flow_home", [None, "nowhere"])
def test_missing_flow_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys, flow_home):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if flow_home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / flow_home))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err


@pytest.mark.parametrize("recipe, message", [
    ("\t@echo routing failed; exit 2", "exit code 2"),
    ("\t@echo done", "5_2_route.json"),
])
def test_failed_or_empty_flow_fails(monkeypatch, tmp_path, capsys, recipe, message):
    stand_in = tmp_path / "orfs"
    stand_in.mkdir()
    (stand_in / "Makefile").write_text(f"all:\n{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(stand_in))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_flow_runs_without_the_caller_make_flags(monkeypatch, tmp_path):
    stand_in = tmp_path / "orfs"
    stand_in.mkdir()
    (stand_in / "Makefile").write_text('all:\n\t@echo "flags [$$MAKEFLAGS] level [$$MAKELEVEL]"\n')
    monkeypatch.setenv("FLOW_HOME", str(stand_in))
    monkeypatch.setenv("MAKEFLAGS", "-j4 --jobserver-auth=fifo:/nowhere")
    monkeypatch.setenv("MAKELEVEL", "3")
    work = tmp_path / "run"
    flow.run_flow(work)
    log = (work / "make.log").read_text()
    assert "-j4" not in log and "jobserver" not in log
    assert "level [1]" in log
