import math
import pathlib
import subprocess

import numpy as np
import pytest

from design import spiral as geometry
from measure import MeasureError
from measure import spiral

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.logspace(9, 12, 601)


def parallel_lc(frequency, inductance, capacitance, resistance):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance


def lc_resonance(inductance, capacitance, resistance):
    return math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)


# numbers and lines

@pytest.mark.parametrize("text, value", [
    ("5u", 5e-6), ("80p", 80e-12), ("2.96094e-14", 2.96094e-14), ("33.303pH", 33.303e-12), ("1meg", 1e6),
    ("0.13U", 0.13e-6), ("3", 3.0),
])
def test_spice_numbers(text, value):
    assert spiral.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u5", "5 u", "nan", "{d}"])
def test_bad_spice_numbers(text):
    with pytest.raises(MeasureError):
        spiral.spice_number(text)


def test_level_spirals_and_leads():
    level = spiral.read_level(CASES / "spiral_level.spice")
    assert level.name == "cellcase" and level.core == "corecase"
    assert [item.name for item in level.spirals] == ["xlcip", "xlsp", "xlxp"]
    assert level.spirals[2].geometry == (3, 2, 5, 135.91)
    assert [item.henry for item in level.inductors] == pytest.approx([80e-12, 194e-12, 50e-12, 25e-12, 30e-12])

    arms = spiral.arms(level, ["inp", "msp", "mxp", "outp", "en", "vss"])
    assert [arm.spiral.name for arm in arms] == ["xlsp", "xlxp"]
    assert arms[0].pins == ("inp", "msp") and arms[1].pins == ("inp", "mxp")
    assert sum(lead.henry for lead in arms[0].leads) == pytest.approx(155e-12)
    assert sum(lead.henry for lead in arms[1].leads) == pytest.approx(274e-12)


def test_spiral_line_keeps_geometry():
    level = spiral.read_level(CASES / "spiral_level.spice")
    line = level.spirals[1].line(lambda node: "0" if node == "vss" else node + "_1", "xs1")
    assert line == "xs1 ip_1 lsp_1 0 spiral n=2 w=2 s=5 d=52.94"


@pytest.mark.parametrize("name", ["spiral_level_no_d.spice", "spiral_empty.spice", "no_such_level.spice"])
def test_bad_level_files(name):
    with pytest.raises(MeasureError):
        spiral.read_level(CASES / name)


@pytest.mark.parametrize("old, new", [
    ("d=52.94", "d="),
    ("d=52.94", "d=52.94 t=3"),
    ("d=52.94", "d=big"),
    ("x1 cip", "c1 cip cmsp 1f\nx1 cip"),
    ("lbsp msp cmsp 25p", "lbsp msp cmsp"),
    ("lbsp msp cmsp 25p", "lbsp msp cmsp 25p\nlbsq msp cmsp 25p"),
])
def test_garbled_levels(old, new):
    text = (CASES / "spiral_level.spice").read_text().replace(old, new, 1)
    with pytest.raises(MeasureError):
        level = spiral.read_level(text)
        spiral.arms(level, ["inp", "msp", "mxp", "outp", "en", "vss"])


def test_level_with_lead_pairs():
    level = spiral.read_level(CASES / "spiral_level_pairs.spice")
    assert [pair.name for pair in level.pairs] == ["xlpsp", "xlpxp"]
    assert level.pairs[1].geometry == (40, 4, 6)
    assert dict(level.spirals[0].parameters)["r_em"] == 1.2

    arms = spiral.arms(level, ["inp", "msp", "mxp", "outp", "en", "vss"])
    assert [arm.spiral.name for arm in arms] == ["xlsp", "xlxp"]
    assert arms[0].pins == ("inp", "msp") and arms[1].pins == ("inp", "mxp")
    assert [lead.name for lead in arms[0].leads] == ["xlpsp", "lbip", "lbsp"]
    assert [lead.name for lead in arms[1].leads] == ["xlpxp", "lbip", "llxp", "lbxp"]


def test_lead_pair_line_keeps_geometry():
    level = spiral.read_level(CASES / "spiral_level_pairs.spice")
    line = level.pairs[0].line(lambda node: "0" if node == "vss" else node + "_1", "xp1")
    assert line == "xp1 ip_1 msp_1 lspa_1 lspb_1 0 leadpair length=40 w=4 gap=4"


@pytest.mark.parametrize("old, new", [
    ("length=40 w=4 gap=4", "length=40 w=4"),
    ("length=40 w=4 gap=4", "length=40 w=4 gap=4 t=3"),
    ("length=40 w=4 gap=4", "length=0 w=4 gap=4"),
    ("xlpsp ip msp lspa lspb vss leadpair", "xlpsp ip msp lspa vss leadpair"),
    ("xlpsp ip msp lspa lspb vss leadpair", "xlpsp ip msp lspa lspb vss leadpair extra"),
    ("xlpsp ip msp lspa lspb", "xlpsp ip msp lspa lspq"),
])
def test_garbled_lead_pairs(old, new):
    text = (CASES / "spiral_level_pairs.spice").read_text().replace(old, new, 1)
    with pytest.raises(MeasureError):
        level = spiral.read_level(text)
        arms = spiral.arms(level, ["inp", "msp", "mxp", "outp", "en", "vss"])
        assert len(arms) == 2


# switches and capacitance from a netlist

def test_drawn_switch_sums_its_fingers():
    _, lines = spiral.subckt(CASES / "spiral_netlist.spice", "corecase")
    device = spiral.switch(lines, "inp", "msp")
    assert (device.w, device.l, device.ng, device.devices, device.gate) == pytest.approx((15e-6, 0.13e-6, 3, 3, "g1p"))
    assert spiral.switch(lines, "msp", "inp").w == pytest.approx(15e-6)
    assert spiral.coupling(lines, "inp", "msp") == pytest.approx(22.5e-15)
    assert spiral.coupling(lines, "msp", "inp") == pytest.approx(22.5e-15)
    assert spiral.capacitors(lines, "g1p") == pytest.approx({"inp": 3e-15, "msp": 2e-15, "vss": 10e-15})
    feed = spiral.gate_feed(lines, "g1p", "inp", "msp")
    assert feed.line("xrg", "g", "d") == "xrg g d 0 rhigh l=0.8u w=0.5u"


def test_schematic_switch():
    _, lines = spiral.subckt(CASES / "spiral_netlist.spice", "coreschematic")
    device = spiral.switch(lines, "inp", "mxp")
    assert (device.w, device.ng, device.devices) == pytest.approx((30e-6, 6, 1))
    assert spiral.coupling(lines, "inp", "mxp") == 0
    feed = spiral.gate_feed(lines, "g3p", "inp", "mxp")
    assert feed.line("xrg", "g", "d") == "xrg d g 0 rhigh w=0.5e-6 l=0.800e-6 m=1 b=0"


def test_netlist_faults():
    _, lines = spiral.subckt(CASES / "spiral_netlist.spice", "corebridged")
    with pytest.raises(MeasureError, match="joins"):
        spiral.coupling(lines, "inp", "msp")
    with pytest.raises(MeasureError, match="not fed"):
        spiral.gate_feed(lines, "g1p", "inp", "msp")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos"):
        spiral.switch(lines, "inp", "mxp")
    with pytest.raises(MeasureError):
        spiral.subckt(CASES / "spiral_netlist.spice", "nokit_core")


# Y, Z and resonance

def test_inductance_and_quality_of_a_pure_inductor():
    inductance, resistance = 1.5e-9, 4.0
    z = spiral.impedance(parallel_lc([10e9], inductance, 0.0, resistance))
    assert spiral.inductance(10e9, z)[0] == pytest.approx(inductance, rel=1e-9)
    assert spiral.quality(z)[0] == pytest.approx(2 * math.pi * 10e9 * inductance / resistance, rel=1e-9)


def test_quality_needs_loss():
    with pytest.raises(MeasureError):
        spiral.quality([1j * 50.0])
    with pytest.raises(MeasureError):
        spiral.impedance([0.0 + 0.0j])


@pytest.mark.parametrize("inductance, capacitance, resistance", [(2e-9, 50e-15, 1.0), (0.46e-9, 1.8e-15, 20.0)])
def test_resonance_of_a_parallel_lc(inductance, capacitance, resistance):
    y = parallel_lc(SWEEP, inductance, capacitance, resistance)
    expected = lc_resonance(inductance, capacitance, resistance)
    assert spiral.self_resonance(SWEEP, y) == pytest.approx(expected, rel=1e-3)
    assert spiral.parallel_resonance(SWEEP, -y) == pytest.approx(expected, rel=1e-3)


def test_resonance_sign_matters():
    y = parallel_lc(SWEEP, 2e-9, 50e-15, 1.0)
    with pytest.raises(MeasureError, match="below the swept range"):
        spiral.parallel_resonance(SWEEP, y)
    with pytest.raises(MeasureError, match="below the swept range"):
        spiral.self_resonance(SWEEP, -y)


@pytest.mark.parametrize("grid, match", [
    (np.logspace(9, 10, 101), "above the swept range"),
    (np.logspace(10.5, 12, 151), "below the swept range"),
])
def test_resonance_outside_the_sweep(grid, match):
    y = parallel_lc(grid, 2e-9, 50e-15, 1.0)
    with pytest.raises(MeasureError, match=match):
        spiral.self_resonance(grid, y)
    with pytest.raises(MeasureError, match=match):
        spiral.parallel_resonance(grid, -y)


@pytest.mark.parametrize("frequency, values", [
    ([1e9], [1 - 1j]),
    ([2e9, 1e9], [1 - 1j, 1 + 1j]),
    ([1e9, 2e9], [1 - 1j, np.nan]),
    ([1e9, 2e9, 3e9], [1 - 1j, 1 + 1j]),
])
def test_resonance_bad_input(frequency, values):
    with pytest.raises(MeasureError):
        spiral.parallel_resonance(frequency, values)


@pytest.mark.parametrize("figures", [{"a": 30.2, "b": 17.1, "c": 22.0}, {"c": 22.0, "b": 17.1, "a": 30.2}])
def test_least_in_both_orders(figures):
    assert spiral.least(figures) == ("b", 17.1)


@pytest.mark.parametrize("figures", [{}, {"a": 30.2, "b": float("nan")}, {"a": None}])
def test_least_bad_input(figures):
    with pytest.raises(MeasureError):
        spiral.least(figures)


# the SPICE model against design/spiral.py

GEOMETRIES = [(2, 2.0, 5.0, 52.94), (3, 2.0, 5.0, 135.91)]


def spiral_y(folder, parameters, frequencies, temp=27):
    """{frequency: (hertz, Y11, Y21)} of one spiral a parameter string, far end grounded, from spice/spiral.lib."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    lines = ["* spiral model against design/spiral.py", f".include {ROOT / 'spice' / 'spiral.lib'}", f".temp {temp}"]
    for index, text in enumerate(parameters):
        lines += [f"vpa{index} a{index} 0 dc 0 ac 1", f"vpb{index} b{index} 0 dc 0",
                  f"xs{index} a{index} b{index} 0 spiral {text}"]
    currents = " ".join(f"vpa{index}#branch vpb{index}#branch" for index in range(len(parameters)))
    lines += [".control", "set wr_singlescale"]
    for frequency in frequencies:
        lines += [f"ac lin 1 {frequency} {frequency}", f"wrdata y_{frequency}.txt {currents}"]
    lines += [".endc", ".end", ""]
    (folder / "model.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for frequency in frequencies:
        scale, values = spiral.read_complex(folder / f"y_{frequency}.txt", 2 * len(parameters), 1)
        found[frequency] = (scale[0], -values[0, 0::2], -values[0, 1::2])
    return found


@pytest.fixture(scope="module")
def model_y(tmp_path_factory):
    """Y11 and Y21 of each geometry, far end grounded, at its Q of 15 and nearly lossless."""
    cases = [(shape, q) for shape in GEOMETRIES for q in (15, 1e9)]
    parameters = [f"n={n} w={w} s={s} d={d} q={q:g}" for (n, w, s, d), q in cases]
    swept = spiral_y(tmp_path_factory.mktemp("spiral_model"), parameters, ("10meg", "1g", "2g"))
    return {(case, frequency): (hertz, y11[index], y21[index])
            for frequency, (hertz, y11, y21) in swept.items() for index, case in enumerate(cases)}


@pytest.mark.parametrize("shape", GEOMETRIES)
def test_model_inductance_matches_python(model_y, shape):
    frequency, _, y21 = model_y[(shape, 15), "1g"]
    inductance = spiral.inductance(frequency, spiral.impedance(-y21))
    assert inductance == pytest.approx(geometry.values(*shape)["l"], rel=0.02)


@pytest.mark.parametrize("shape", GEOMETRIES)
def test_model_capacitance_matches_python(model_y, shape):
    expected = geometry.values(*shape)

    # across: omega Im(-Y21) = omega^2 C - 1/L once the series resistance is gone
    points = [model_y[(shape, 1e9), frequency] for frequency in ("1g", "2g")]
    (f1, _, y1), (f2, _, y2) = points
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    across = (w2 * (-y2).imag - w1 * (-y1).imag) / (w2 ** 2 - w1 ** 2)
    assert across == pytest.approx(expected["c_across"], rel=0.05)

    # each end: the shunt branch Y11 + Y21, oxide in series with the substrate
    frequency, y11, y21 = model_y[(shape, 15), "10meg"]
    shunt = y11 + y21
    assert shunt.imag / (2 * math.pi * frequency) == pytest.approx(expected["c_ox"] / 2, rel=0.05)
    assert (1 / shunt).real == pytest.approx(expected["r_sub"], rel=0.05)


# the model file against design/spiral.py at 10 GHz, branch by branch

BRANCH_CASES = [((1, 2.0, 2.1, 63.55), ""), ((2, 2.0, 3.0, 33.04), ""), ((3, 2.0, 8.0, 193.29), ""),
                ((3, 4.0, 10.0, 160.0), ""), ((3, 2.0, 8.0, 193.29), " l_em=3.5n c_em=21f"),
                ((2, 8.0, 10.0, 260.0), " l_em=2.2n c_em=19f r_em=7.4 cox_em=12f rsub_em=900 csub_em=3f")]


@pytest.fixture(scope="module")
def branches_10g(tmp_path_factory):
    cases = [(case, physical) for case in BRANCH_CASES for physical in (0, 1)]
    parameters = [f"n={n} w={w} s={s} d={d} physical={physical}{extra}" for ((n, w, s, d), extra), physical in cases]
    _, y11, y21 = spiral_y(tmp_path_factory.mktemp("spiral_branches"), parameters, ("10g",))["10g"]
    return {case: (y11[index], y21[index]) for index, case in enumerate(cases)}


@pytest.mark.parametrize("case", BRANCH_CASES)
@pytest.mark.parametrize("physical", (0, 1))
def test_model_branches_match_python(branches_10g, case, physical):
    (n, w, s, d), extra = case
    y11, y21 = branches_10g[case, physical]
    overrides = {key: spiral.spice_number(value) for key, value in (word.split("=") for word in extra.split())}
    found = geometry.values(n, w, s, d, **overrides)
    series, shunt = geometry.branches(found, 10e9, physical=bool(physical))
    assert -1 / y21 == pytest.approx(series, rel=1e-4)
    assert y11 + y21 == pytest.approx(shunt, rel=1e-4)


# EM series R and the metal's temperature coefficient

@pytest.mark.parametrize("temp", (27, 85, -40))
def test_physical_r_follows_the_metal(tmp_path, temp):
    shape = (3, 4.0, 10.0, 160.0)
    text = "n=3 w=4 s=10 d=160 l_em=2.86n c_em=17f r_em=10.3"
    swept = spiral_y(tmp_path, [text + " physical=1", text], ("10g",), temp)
    _, y11, y21 = swept["10g"]
    physical = geometry.values(*shape, l_em=2.86e-9, c_em=17e-15, r_em=10.3, temp=temp)
    series, _ = geometry.branches(physical, 10e9, physical=True)
    assert -1 / y21[0] == pytest.approx(series, rel=1e-4)
    assert physical["r_physical"] == pytest.approx(10.3 * (1 + 3.8e-3 * (temp - 27)), rel=1e-9)

    # the stated R keeps Q = 15 at every temperature
    stated, _ = geometry.branches(physical, 10e9, physical=False)
    assert -1 / y21[1] == pytest.approx(stated, rel=1e-4)


def test_lead_pair_model_matches_python(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    deck = [
        "* lead pair against design/spiral.py", f".include {ROOT / 'spice' / 'spiral.lib'}",
        "xp c1 c2 s1 s2 0 leadpair length=155 w=4 gap=4",
        "vshort s1 s2 dc 0", "vd c1 c2 dc 0 ac 1",
        "xq d1 d2 t1 t2 0 leadpair length=155 w=4 gap=4", "vq d1 0 dc 0 ac 1", "rq d2 0 1e12",
        ".control", "set wr_singlescale", "ac lin 1 1g 1g", "wrdata pair.txt vd#branch vq#branch", ".endc", ".end", "",
    ]
    (tmp_path / "pair.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]
    frequency, values = spiral.read_complex(tmp_path / "pair.txt", 2, 1)
    expected = geometry.lead_pair(155, 4, 4)
    omega = 2 * math.pi * frequency[0]

    # far ends shorted: the loop L of both tracks with their mutual taken off
    loop = -1 / values[0, 0]
    assert loop.imag / omega == pytest.approx(expected["l_loop"], rel=0.01)
    assert loop.real == pytest.approx(expected["r"], rel=0.01)

    # far ends open: the capacitance of one track to ground and through the pair
    open_c = (-values[0, 1]).imag / omega
    assert open_c == pytest.approx(expected["c_ground"] + expected["c_pair"] * expected["c_ground"]
                                   / (expected["c_pair"] + expected["c_ground"]), rel=0.02)
