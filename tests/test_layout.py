import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FIXUP = REPO / "layout" / "gds_fixup.py"
RESISTORS = REPO / "tests" / "cases" / "resistor_gds.py"


def klayout(script, **values):
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    paths = {}
    for bare in (False, True):
        path = folder / ("bare.gds" if bare else "painted.gds")
        result = klayout(RESISTORS, output=path, bare=int(bare))
        assert result.returncode == 0 and path.is_file(), result.stderr
        paths[bare] = path
    return lambda bare=False: paths[bare]


def test_fixup_paints_and_counts(resistors, tmp_path):
    output = tmp_path / "fixed.gds"
    result = klayout(FIXUP, input=resistors(), output=output, rhigh=2)
    assert result.returncode == 0, result.stderr
    assert "1 rppd and 2 rhigh" in result.stdout
    assert output.is_file()


@pytest.mark.parametrize("case, message", [
    ("unknown resistor cell", "PolyRes shapes lie outside EXTBlock"),
    ("rhigh count", "2 rhigh cells placed, the schematic has 3"),
    ("missing input", "cannot read"),
    ("missing count", "missing -rd rhigh"),
])
def test_fixup_fails(resistors, tmp_path, case, message):
    values = {"input": resistors(bare=case == "unknown resistor cell"),
              "output": tmp_path / "fixed.gds", "rhigh": 2}
    if case == "rhigh count":
        values["rhigh"] = 3
    elif case == "missing input":
        values["input"] = tmp_path / "absent.gds"
    elif case == "missing count":
        del values["rhigh"]
    result = klayout(FIXUP, **values)
    assert result.returncode != 0
    assert message in result.stderr
    assert not values["output"].exists()
