"""spiral bench: every spiral of the three cell levels on its pi model, and each arm's in-circuit resonance."""

import json
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import common  # noqa: E402
from design import spiral as geometry  # noqa: E402
from measure import em  # noqa: E402
from measure import spiral as measure  # noqa: E402
from measure.common import MeasureError  # noqa: E402

LEVELS = ("cell45", "cell90", "cell180")
F0 = 10e9
SWEEP = ("dec", 200, 0.1e9, 1e12)
LAYER_TM2 = (134, 0)
RECORD = common.ROOT / "design/sweeps/em_spirals.json"
BOUNDS = common.ROOT / "design/sweeps/spiral_bounds.json"

# runs in the kit's KLayout Python, one geometry a process
PCELL = """
import json, os, sys
base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib
n, w, s, d, layer, datatype = sys.argv[1:]
if db.Library.library_by_name("SG13_dev") is None:
    sys.exit("library SG13_dev is not registered")
layout = db.Layout()
cell = layout.create_cell("inductor2", "SG13_dev", {"nr_r": int(n), "w": w + "u", "s": s + "u", "d": d + "u"})
if cell is None or not cell.is_pcell_variant():
    sys.exit("inductor2 of SG13_dev did not instantiate")
metal = db.Region()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) == (int(layer), int(datatype)):
        metal += db.Region(cell.begin_shapes_rec(index))
if metal.is_empty():
    sys.exit("inductor2 drew nothing on TopMetal2")
found = {key: str(value) for key, value in cell.pcell_parameters_by_name().items()}
found["width_um"] = metal.bbox().width() * layout.dbu
print(json.dumps(found))
"""


def sweep_line():
    kind, points, start, stop = SWEEP
    return f"ac {kind} {points} {start:g} {stop:g}"


def renamer(tag, ground):
    return lambda node: "0" if node == ground else f"{node}_{tag}"


def pcell(n, w, s, d, folder):
    """lEstim and the drawn TopMetal2 width of the kit's inductor2 for one geometry."""
    python, kit = os.environ.get("PYTHON_EXE"), os.environ.get("PDK_ROOT")
    if not python or not kit:
        raise common.BenchError("PYTHON_EXE and PDK_ROOT must be set to read the inductor2 PCell")

    # the PCell library writes and deletes its module copies in the temporary folder, which corners running at
    # once would share, so each run gets its own
    private = folder / "pcell_tmp"
    private.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(private))
    arguments = [python, "-c", PCELL, f"{n:g}", f"{w:.10g}", f"{s:.10g}", f"{d:.10g}", *map(str, LAYER_TM2)]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, env=environment, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise common.BenchError(f"the inductor2 PCell could not be instantiated: {error}") from error
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise common.BenchError(f"the inductor2 PCell could not be instantiated for n={n:g} w={w:g} s={s:g} "
                                f"d={d:g}: {last}")
    try:
        found = json.loads(done.stdout.strip().splitlines()[-1])
    except (IndexError, ValueError) as error:
        raise common.BenchError(f"the inductor2 PCell printed no parameters: {done.stdout[-200:]!r}") from error
    if "lEstim" not in found:
        raise common.BenchError("the inductor2 PCell has no lEstim parameter")
    return measure.spice_number(found["lEstim"], "lEstim"), float(found["width_um"]), found["lEstim"]


def spirals_alone(where, folder, spirals, name="alone", extra=""):
    """Y11 and Y21 of every spiral with its far end grounded, over the sweep and at F0."""
    lines = [f"* spiral bench: {len(spirals)} spirals alone", f".include {where['header']}"]
    for index, (_, spiral) in enumerate(spirals):
        ends = {spiral.a: f"a{index}", spiral.b: f"b{index}"}
        lines += [f"vpa{index} a{index} 0 dc 0 ac 1", f"vpb{index} b{index} 0 dc 0",
                  spiral.line(lambda node, ends=ends: ends.get(node, "0"), f"xs{index}") + extra]
    currents = " ".join(f"vpa{index}#branch vpb{index}#branch" for index in range(len(spirals)))
    lines += [".control", "set wr_singlescale", sweep_line(), f"wrdata {name}_sweep.txt {currents}",
              f"ac lin 1 {F0:g} {F0:g}", f"wrdata {name}_f0.txt {currents}", ".endc"]
    common.run(folder, name, "\n".join(lines))

    frequency, sweep = measure.read_complex(folder / f"{name}_sweep.txt", 2 * len(spirals))
    _, at_f0 = measure.read_complex(folder / f"{name}_f0.txt", 2 * len(spirals), 1)
    return frequency, -sweep[:, 0::2], -sweep[:, 1::2], -at_f0[0, 0::2], -at_f0[0, 1::2]


def arm_deck(where, arms):
    """Y12 of every arm twice: its spiral and leads between two ports, the extracted coupling across, and the off
    switch with its gate fed through its own resistor from a 0 V driver, then with the gate grounded."""
    lines = [f"* spiral bench: {len(arms)} arms in circuit", f".include {where['header']}"]
    for index, arm in enumerate(arms):
        for variant in ("fed", "grounded"):
            tag = f"{variant[0]}{index}"
            rename = renamer(tag, arm["arm"].spiral.sub)
            first, second = (rename(net) for net in arm["arm"].nets)
            gate, device = f"g_{tag}", arm["switch"]
            lines += [f"vp1_{tag} {first} 0 dc 0", f"vp2_{tag} {second} 0 dc 0 ac 1",
                      arm["arm"].spiral.line(rename, f"xs_{tag}"),
                      *[lead.line(rename, f"{lead.name}_{tag}") if isinstance(lead, measure.LeadPair)
                        else f"{lead.name}_{tag} {rename(lead.a)} {rename(lead.b)} {lead.henry:.10g}"
                        for lead in arm["arm"].leads],
                      f"xsw_{tag} {first} {gate} {second} 0 {measure.SWITCH_MODEL} w={device.w * 1e6:.6g}u "
                      f"l={device.l * 1e6:.6g}u ng={device.ng}"]
            if arm["across"]:
                lines.append(f"cc_{tag} {first} {second} {arm['across']:.6g}")
            if variant == "grounded":
                lines.append(f"vg_{tag} {gate} 0 dc 0")
                continue
            lines += [arm["feed"].line(f"xrg_{tag}", gate, f"d_{tag}"), f"vd_{tag} d_{tag} 0 dc 0"]
            for other, farad in arm["gate_caps"].items():
                node = first if other == arm["arm"].pins[0] else second if other == arm["arm"].pins[1] else "0"
                lines.append(f"cg_{tag}_{other} {gate} {node} {farad:.6g}")
    currents = " ".join(f"vp1_{variant}{index}#branch" for index in range(len(arms)) for variant in "fg")
    lines += [".control", "set wr_singlescale", sweep_line(), f"wrdata arms.txt {currents}", ".endc"]
    return "\n".join(lines)


def collect_arms(where, levels):
    found = []
    for level in levels:
        ports, body = measure.subckt(where["netlist"], level.core)
        arms = measure.arms(level, ports)
        if len(arms) != 4:
            raise common.BenchError(f"{level.name}: found {len(arms)} arm spirals, not the lattice's four")
        for arm in arms:
            device = measure.switch(body, *arm.pins)
            found.append({"level": level, "arm": arm, "switch": device, "across": measure.coupling(body, *arm.pins),
                          "feed": measure.gate_feed(body, device.gate, *arm.pins),
                          "gate_caps": measure.capacitors(body, device.gate)})
    return found


def main():
    where = common.conditions()
    folder = where["folder"]
    levels = [measure.read_level(common.ROOT / "spice" / f"{name}.spice") for name in LEVELS]
    for name, level in zip(LEVELS, levels):
        if level.name != name:
            raise common.BenchError(f"spice/{name}.spice holds {level.name}")
    spirals = [(level.name, spiral) for level in levels for spiral in level.spirals]

    # spirals alone
    frequency, y11, y21, y11_f0, y21_f0 = spirals_alone(where, folder, spirals)
    estimates = {}
    for _, spiral in spirals:
        if spiral.geometry not in estimates:
            estimates[spiral.geometry] = pcell(*spiral.geometry, folder)
    z_f0 = measure.impedance(y11_f0, "Y11 at 10 GHz")
    series_f0 = measure.impedance(-y21_f0, "-Y21 at 10 GHz")

    print("spirals alone, far end grounded; L and Q at 10 GHz from Z = 1/Y11, series L from -1/Y12; "
          "the PCell column is inductor2's lEstim, a fixed default that does not follow the geometry")
    print(f"{'spiral':16} {'n':>2} {'w':>5} {'s':>5} {'d':>7} {'L nH':>7} {'Lser nH':>8} {'Q':>6} "
          f"{'SRF GHz':>8} {'d_out um':>9} {'drawn um':>9} {'Wheeler nH':>11} {'PCell default':>14}")
    figures = {}
    for index, (cell, spiral) in enumerate(spirals):
        n, w, s, d = spiral.geometry
        values = geometry.values(n, w, s, d)
        estimate, drawn, text = estimates[spiral.geometry]
        l_model = float(measure.inductance(F0, z_f0[index]))
        l_series = float(measure.inductance(F0, series_f0[index]))
        q_model = float(measure.quality(z_f0[index]))
        srf = measure.self_resonance(frequency, y11[:, index])
        print(f"{cell + '.' + spiral.name:16} {n:2.0f} {w:5.2f} {s:5.2f} {d:7.2f} {l_model * 1e9:7.3f} "
              f"{l_series * 1e9:8.3f} {q_model:6.2f} {srf / 1e9:8.2f} {values['d_out']:9.2f} "
              f"{drawn:9.2f} {values['l_wheeler'] * 1e9:11.3f} {text:>14}")
        tag = f"{cell}_{spiral.name}"
        figures |= {f"{tag}_l_nh": l_model * 1e9, f"{tag}_l_series_nh": l_series * 1e9, f"{tag}_q": q_model,
                    f"{tag}_srf_ghz": srf / 1e9, f"{tag}_d_out_um": values["d_out"],
                    f"{tag}_l_wheeler_nh": values["l_wheeler"] * 1e9, f"{tag}_pcell_default_nh": estimate * 1e9}

    # against the EM record, on the physical series R
    record, bounds = em.read_record(RECORD), em.read_bounds(BOUNDS)
    *_, y11_physical, y21_physical = spirals_alone(where, folder, spirals, "physical", " physical=1")
    series_physical = measure.impedance(-y21_physical, "-Y21 at 10 GHz, physical R")
    print(f"against the Palace record at {record['mesh_um']:g} um ({record['conductor_model']}), 10 GHz: series "
          "branch -1/Y21 with the physical R, and the shunt Y11 + Y21 at the pin LA; the error is that of the "
          "series L, and the bound is the cell's own (design/sweeps/spiral_bounds.json)")
    print(f"{'spiral':16} {'cuts':>4} {'EM Lser':>8} {'model':>8} {'error %':>8} {'bound %':>8} {'EM R':>7} "
          f"{'model':>7} {'EM Q':>6} {'model':>6} {'EM Csh fF':>9} {'model':>7}")
    ratios = {}
    for index, (cell, spiral) in enumerate(spirals):
        entry = em.record_entry(record, *spiral.geometry)
        tag = f"{cell}_{spiral.name}"
        name = f"{cell}.{spiral.name}"
        if name not in bounds:
            raise common.BenchError(f"{name} has no bound in {BOUNDS.name}: run design/spiral_bounds.py")
        series = series_physical[index]
        l_series = float(measure.inductance(F0, series))
        shunt = (y11_physical[index] + y21_physical[index]).imag / (2 * math.pi * F0)
        ten = entry["ten"]
        error, ratios[name] = em.agreement(l_series, ten["series_l_nh"] * 1e-9, bounds[name])
        print(f"{name:16} {entry['cuts']:4d} {ten['series_l_nh']:8.4f} {l_series * 1e9:8.4f} {100 * error:8.2f} "
              f"{100 * bounds[name]:8.2f} {ten['series_r_ohm']:7.2f} {series.real:7.2f} {ten['series_q']:6.2f} "
              f"{series.imag / series.real:6.2f} {ten['shunt_a_c_ff']:9.2f} {shunt * 1e15:7.2f}")
        figures |= {f"{tag}_em_l_series_nh": ten["series_l_nh"], f"{tag}_em_error_pct": 100 * error,
                    f"{tag}_em_bound_pct": 100 * bounds[name], f"{tag}_q_series_model": series.imag / series.real,
                    f"{tag}_em_q": ten["series_q"]}
    name, worst = max(ratios.items(), key=lambda item: item[1])
    print(f"worst series-L error against EM, in units of its bound: {name}")
    figures["em_agreement"] = worst

    # physical Q of the recorded series elements at the corner's temperature
    print(f"physical Q at 10 GHz from the record's series branch at 9, 10 and 11 GHz, reduced to R + jwL with C "
          f"across, R at {where['temp']:g} C from TopMetal2's {em.METAL_TC * 1e6:.0f} ppm/K")
    print(f"{'spiral':16} {'n':>2} {'w':>5} {'cuts':>4} {'R 27C':>7} {'L nH':>7} {'C fF':>6} {'Q 27C':>6} {'Q':>6}")
    quality = {}
    for cell, spiral in spirals:
        name = f"{cell}.{spiral.name}"
        entry = em.record_entry(record, *spiral.geometry)
        elements, _ = em.series_elements(entry["branches"])
        quality[name] = em.physical_q(elements, F0, where["temp"])
        resistance, henry, farad = elements
        print(f"{name:16} {entry['n']:2.0f} {entry['w']:5.2f} {entry['cuts']:4d} {resistance:7.3f} {henry * 1e9:7.4f} "
              f"{farad * 1e15:6.2f} {em.physical_q(elements, F0, 27.0):6.2f} {quality[name]:6.2f}")
        figures |= {f"{cell}_{spiral.name}_r_em_ohm": resistance, f"{cell}_{spiral.name}_q_physical": quality[name]}
    name, value = measure.least(quality)
    print(f"least physical Q: {name}")
    figures["q_physical_min"] = value

    # arms in circuit
    arms = collect_arms(where, levels)
    common.run(folder, "arms", arm_deck(where, arms))
    frequency, currents = measure.read_complex(folder / "arms.txt", 2 * len(arms))
    print("arms in circuit: spiral and its leads with the off switch and the extracted coupling across, resonance "
          "where Im(-Y12) rises through zero; the gate at 0 V through its own resistor, and beside it grounded")
    print(f"{'arm':16} {'core nets':10} {'leads nH':>8} {'switch w um':>11} {'ng':>4} {'l um':>5} {'devices':>7} "
          f"{'coupling fF':>11} {'gate fF':>8} {'resonance GHz':>13} {'gate grounded':>13}")
    resonance = {}
    for index, arm in enumerate(arms):
        fed = measure.parallel_resonance(frequency, -currents[:, 2 * index])
        grounded = measure.parallel_resonance(frequency, -currents[:, 2 * index + 1])
        tag = f"{arm['level'].name}_{arm['arm'].spiral.name}"
        resonance[tag] = fed / 1e9
        leads = sum(geometry.lead_pair(*lead.geometry)["l_loop"] if isinstance(lead, measure.LeadPair) else lead.henry
                    for lead in arm["arm"].leads)
        device = arm["switch"]
        print(f"{arm['level'].name + '.' + arm['arm'].spiral.name:16} {'-'.join(arm['arm'].pins):10} "
              f"{leads * 1e9:8.3f} {device.w * 1e6:11.2f} {device.ng:4d} {device.l * 1e6:5.2f} {device.devices:7d} "
              f"{arm['across'] * 1e15:11.2f} {sum(arm['gate_caps'].values()) * 1e15:8.2f} {fed / 1e9:13.2f} "
              f"{grounded / 1e9:13.2f}")
        figures[f"{tag}_arm_ghz"] = fed / 1e9
        figures[f"{tag}_arm_gate_grounded_ghz"] = grounded / 1e9
    name, value = measure.least(resonance)
    print(f"least arm resonance: {name}")
    figures["arm_resonance_ghz"] = value
    common.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError) as error:
        sys.exit(f"spiral: {error}")
