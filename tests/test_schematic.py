import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "design"))

import center_trim  # noqa: E402
import rail_filter  # noqa: E402

LATTICE_PORTS = ["inp", "inn", "outp", "outn", "msp", "msn", "mxp", "mxn",
                 "en_a", "en_b", "trim0", "trim1", "vdd_drv", "vss"]
PORTS = {
    "lattice45": LATTICE_PORTS,
    "lattice90": LATTICE_PORTS,
    "lattice180": LATTICE_PORTS,
    "rail_filter": ["vdd", "vdd_drv", "vss"],
}
LATTICES = [cell for cell in PORTS if cell.startswith("lattice")]
TRIM_PART = re.compile(r"X(CT|ST|RT|RGT)(0|1A|1B)([PN])\Z")


def run_make(folder, schematics):
    environment = dict(os.environ, HOME=str(folder / "home"))
    return subprocess.run(
        ["make", "-f", str(REPO / "xschem" / "xschem.mk"),
         f"SCHEMATIC_DIR={schematics}", f"NETLIST_DIR={folder / 'out'}"],
        cwd=folder, env=environment, capture_output=True, text=True)


def parse_netlist(text):
    """Active .subckt ports and {device: (nets, model, params)} of one subcircuit netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    devices = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise ValueError("more than one .subckt line")
            ports = words[2:]
        elif not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if words[0] in devices:
                raise ValueError(f"{words[0]} twice")
            devices[words[0]] = (plain[:-1], plain[-1].lower(), params)
    if ports is None or not devices:
        raise ValueError("no subcircuit found")
    return ports, devices


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    result = run_make(folder, REPO / "xschem")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out"


# committed schematics

def test_every_schematic_has_its_ports():
    committed = sorted(path.stem for path in (REPO / "xschem").glob("*.sch"))
    assert committed == sorted(PORTS)


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(netlisted, cell):
    text = (netlisted / f"{cell}.subckt.spice").read_text()
    active = [line.split() for line in text.splitlines() if line.startswith(".")]
    assert active[0] == [".subckt", cell] + PORTS[cell]
    assert [".ends"] in active
    ports, _ = parse_netlist(text)
    assert ports == PORTS[cell]


def test_missing_symbol_fails(tmp_path):
    source = (REPO / "xschem" / "rail_filter.sch").read_text()
    broken, count = re.subn(r"\{sg13g2_pr/\w+\.sym\}", "{sg13g2_pr/nokit.sym}", source, count=1)
    assert count == 1, "rail_filter.sch places no kit symbol"
    (tmp_path / "xschem").mkdir()
    (tmp_path / "xschem" / "broken.sch").write_text(broken)
    result = run_make(tmp_path, tmp_path / "xschem")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out" / "broken.spice").exists()


# trim bank: the 2-unit leg is two copies of the 1-unit leg

def leg_parts(devices):
    """{(half, leg): {part: device name}} of the trim bank."""
    legs = {}
    for name in devices:
        found = TRIM_PART.match(name.upper())
        if found:
            part, leg, half = found.groups()
            legs.setdefault((half, leg), {})[part] = name
    return legs


def wiring(parts, devices):
    """Nets of each part, with the nets that only this leg touches numbered in order and its gate driver named."""
    inside = {net for name in parts.values() for net in devices[name][0]}
    outside = {net for name, (nets, _, _) in devices.items() if name not in parts.values() for net in nets}
    own = {}
    driver = devices[parts["RGT"]][0][0]
    found = {}
    for part in sorted(parts):
        nets = []
        for net in devices[parts[part]][0]:
            if net in inside - outside:
                net = own.setdefault(net, f"own{len(own)}")
            elif net == driver:
                net = "driver"
            nets.append(net)
        found[part] = nets
    return found, set(own), driver


def sizes(parts, devices):
    return Counter((part, devices[name][1], tuple(sorted(devices[name][2].items()))) for part, name in parts.items())


@pytest.mark.parametrize("cell", LATTICES)
def test_two_unit_leg_doubles_one_unit_leg(netlisted, cell):
    _, devices = parse_netlist((netlisted / f"{cell}.subckt.spice").read_text())
    legs = leg_parts(devices)
    for half in "PN":
        unit = legs.get((half, "0"), {})
        assert sorted(unit) == ["CT", "RGT", "RT", "ST"], f"1-unit leg of half {half}: {sorted(unit)}"
        copies = [legs.get((half, "1A"), {}), legs.get((half, "1B"), {})]
        for copy in copies:
            assert sorted(copy) == sorted(unit), f"2-unit leg of half {half} is not two copies of the 1-unit leg"
        doubled = sizes(unit, devices) + sizes(unit, devices)
        assert sizes(copies[0], devices) + sizes(copies[1], devices) == doubled, f"sizes of half {half} differ"

        # each copy is wired as the 1-unit leg, on nets of its own, from the other gate driver
        unit_wiring, unit_nets, unit_driver = wiring(unit, devices)
        first, second = (wiring(copy, devices) for copy in copies)
        assert first[0] == second[0] == unit_wiring
        assert len(unit_nets) == len(first[1]) == len(second[1]) == 2
        assert not unit_nets & first[1] and not unit_nets & second[1] and not first[1] & second[1]
        assert first[2] == second[2] != unit_driver


# arm capacitor edit of center_trim

def test_cmim_capacitance():
    assert center_trim.capacitance(10e-6, 10e-6) == pytest.approx(151.6e-15)
    assert center_trim.capacitance(20e-6, 5e-6) == pytest.approx(152e-15)


@pytest.mark.parametrize("text, value", [("23.36u", 23.36e-6), ("23.360e-6", 23.36e-6), ("2MEG", 2e6),
                                         ("1.5", 1.5), ("70um", 70e-6), ("-3m", -3e-3)])
def test_spice_number(text, value):
    assert center_trim.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2.3u", "w=1u"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        center_trim.number(text)


@pytest.mark.parametrize("cell", LATTICES)
def test_cs_edit(netlisted, cell):
    text = (netlisted / f"{cell}.subckt.spice").read_text()
    drawn = center_trim.drawn_cs(text)
    for factor in (1.01, 0.5):
        edited = center_trim.with_cs(text, drawn * factor)
        assert center_trim.drawn_cs(edited) == pytest.approx(drawn * factor, rel=1e-6)
        changed = [(old, new) for old, new in zip(text.splitlines(), edited.splitlines()) if old != new]
        assert sorted(new.split()[0].upper() for _, new in changed) == ["XCSN", "XCSP"]


def test_cs_edit_needs_both_halves():
    half = "XCSp msp outp cap_cmim w=20u l=20u m=1\n"
    with pytest.raises(ValueError):
        center_trim.drawn_cs(half)
    with pytest.raises(ValueError):
        center_trim.drawn_cs(half + "XCSn msn outn cap_cmim w=20u l=21u m=1\n")
    with pytest.raises(ValueError):
        center_trim.drawn_cs(half + "XCSn msn outn cparasitic C=800f\n")


def test_cs_edit_with_multiplier():
    text = "XCSp msp outp cap_cmim w=10u l=10u m=4\nXCSn msn outn cap_cmim w=10u l=10u m=4\n"
    assert center_trim.drawn_cs(text) == pytest.approx(4 * 151.6e-15)
    assert center_trim.drawn_cs(center_trim.with_cs(text, 700e-15)) == pytest.approx(700e-15)


# rail filter rules

def test_rail_filter_rules():
    verdicts = {rule: met for rule, _, _, _, met in rail_filter.rules(730.0, 73.6e-12)}
    assert verdicts == {"R_f C_g <= 2 ns": True, "C_f >= 20 C_g": True, "R_f C_f >= 40 ns": True}
    verdicts = {rule: met for rule, _, _, _, met in rail_filter.rules(1460.0, 36.8e-12)}
    assert verdicts == {"R_f C_g <= 2 ns": False, "C_f >= 20 C_g": False, "R_f C_f >= 40 ns": True}
    verdicts = {rule: met for rule, _, _, _, met in rail_filter.rules(365.0, 73.6e-12)}
    assert verdicts == {"R_f C_g <= 2 ns": True, "C_f >= 20 C_g": True, "R_f C_f >= 40 ns": False}
