"""Device list of one switched-arm lattice cell, shared by the sizing sweep and the schematic generator."""

import math

PORTS = [
    ("inp", "inout"), ("inn", "inout"), ("outp", "inout"), ("outn", "inout"),
    ("msp", "inout"), ("msn", "inout"), ("mxp", "inout"), ("mxn", "inout"),
    ("en_a", "in"), ("en_b", "in"), ("trim0", "in"), ("trim1", "in"),
    ("vdd_drv", "inout"), ("vss", "inout"),
]

CMIM_DENSITY = 1.5e-15  # F/um2, typical
CMIM_SIDE_MIN = 1.14  # um
SWITCH_L = "0.13u"
FINGER_UM = 5.0


def cmim_side(farads):
    """Side of a square cap_cmim for a capacitance, with the 55 mohm plate resistance ignored."""
    return max(CMIM_SIDE_MIN, math.sqrt(max(farads, 0.0) / CMIM_DENSITY))


def fingers(width_um):
    return max(1, round(width_um / FINGER_UM))


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


def device(name, kind, pins, params, note=""):
    return {"name": name, "kind": kind, "pins": pins, "params": params, "note": note}


def switch(name, drain, gate, source, width_um, note):
    return device(name, "nmos", {"d": drain, "g": gate, "s": source, "b": "vss"},
                  {"w": um(width_um), "l": SWITCH_L, "ng": str(fingers(width_um))}, note)


def cmim(name, top, bottom, farads, note):
    side = um(round(cmim_side(farads), 2))
    return device(name, "cmim", {"c0": top, "c1": bottom}, {"w": side, "l": side}, note)


def rhigh(name, plus, minus, length_um, note):
    return device(name, "rhigh", {"P": plus, "M": minus}, {"w": "0.5u", "l": um(length_um), "b": "0"}, note)


def rppd(name, plus, minus, length_um, note):
    return device(name, "rppd", {"P": plus, "M": minus}, {"w": "0.5u", "l": um(length_um), "b": "0"}, note)


def cpara(name, node, farads, note):
    return device(name, "cpara", {"c0": node, "c1": "vss"}, {"c": f"{farads * 1e15:g}f"}, note)


def inverter(prefix, node_in, node_out, wn_um, wp_um, note):
    return [
        device(f"{prefix}N", "nmos", {"d": node_out, "g": node_in, "s": "vss", "b": "vss"},
               {"w": um(wn_um), "l": SWITCH_L, "ng": "1"}, note),
        device(f"{prefix}P", "pmos", {"d": node_out, "g": node_in, "s": "vdd_drv", "b": "vdd_drv"},
               {"w": um(wp_um), "l": SWITCH_L, "ng": "1"}, ""),
    ]


def devices(size):
    """The cell's devices for a size table (see design/lattice_sizes.json)."""
    found = []
    coff = size["coff_f_per_um"]

    # arm switches: s1 across L_s, s2 across C_s, s3 across L_x, s4 across C_x
    arms = {
        "p": {"in": "inp", "ms": "msp", "mx": "mxp", "series_out": "outp", "cross_out": "outn"},
        "n": {"in": "inn", "ms": "msn", "mx": "mxn", "series_out": "outn", "cross_out": "outp"},
    }
    for side, node in arms.items():
        found.append(switch(f"S1{side}", node["in"], f"g1{side}", node["ms"], size["w1"],
                            "shorts L_s in state B; Ron in series with C_s sets its loss"))
        found.append(switch(f"S2{side}", node["ms"], f"g2{side}", node["series_out"], size["w2"],
                            "shorts C_s in state A; Ron in series with L_s"))
        found.append(switch(f"S3{side}", node["in"], f"g3{side}", node["mx"], size["w3"],
                            "shorts L_x in state A; Ron small against the C_x reactance"))
        found.append(switch(f"S4{side}", node["mx"], f"g4{side}", node["cross_out"], size["w4"],
                            "shorts C_x in state B; Coff under C_x, which absorbs it"))

        found.append(cmim(f"CS{side}", node["ms"], node["series_out"], size["cs"] - coff * size["w2"],
                          "C_s less the Coff of S2, typical optimum at trim code 2"))
        found.append(cmim(f"CX{side}", node["mx"], node["cross_out"], size["cx"] - coff * size["w4"],
                          "C_x less the Coff of S4"))
        if size.get("cbal", 0) > 0:
            found.append(cmim(f"CB{side}", node["mx"], "vss", size["cbal"],
                              "evens the cross mid node with the series one, so the port load is the same in both states"))

        # trim half across C_s: a 1-unit and a 2-unit cap, each switched to the output
        for bit, units in ((0, 1), (1, 2)):
            inner = f"t{bit}{side}"
            found.append(cmim(f"CT{bit}{side}", node["ms"], inner, units * size["unit"],
                              f"{units} trim unit{'s' * (units > 1)} of one half"))
            found.append(switch(f"ST{bit}{side}", inner, f"gt{bit}{side}", node["series_out"], size[f"wt{bit}"],
                                "Ron well under the unit's reactance"))
            found.append(rppd(f"RT{bit}{side}", inner, "vss", size["rbias_l"], "DC bias of the inner node"))

    # gate resistors, one per switch gate
    drives = {"en_a_d": ["g2p", "g2n", "g3p", "g3n"], "en_b_d": ["g1p", "g1n", "g4p", "g4n"],
              "trim0_d": ["gt0p", "gt0n"], "trim1_d": ["gt1p", "gt1n"]}
    for driver, gates in drives.items():
        for gate in gates:
            found.append(rhigh(f"RG{gate[1:]}", driver, gate, size["rg_l"],
                               "R_g C_g under 1 ns at typical; isolates the gate at RF"))

    # two-inverter buffers on vdd_drv
    for signal in ("en_a", "en_b", "trim0", "trim1"):
        found += inverter(f"B{signal.upper().replace('_', '')}1", signal, f"{signal}_b", 0.5, 1.0,
                          "minimum input load on the sequencer")
        found += inverter(f"B{signal.upper().replace('_', '')}2", f"{signal}_b", f"{signal}_d", size["wbuf_n"], size["wbuf_p"],
                          "edge well under R_g C_g")

    # bias and estimated wire loads
    for port in ("inp", "inn", "outp", "outn"):
        found.append(rppd(f"RB{port}", port, "vss", size["rbias_l"], "DC path to vss, >= 10 kohm"))
        found.append(cpara(f"CW{port}", port, size["wire_port"], "estimated wire to the pin"))
    for node in ("msp", "msn", "mxp", "mxn"):
        found.append(cpara(f"CW{node}", node, size["wire_mid"], "estimated wire to the inductor pin"))
    return found


SPICE_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "cmim": "cap_cmim", "cpara": "cparasitic",
                "rhigh": "rhigh", "rppd": "rppd"}
PIN_ORDER = {"nmos": "dgsb", "pmos": "dgsb", "cmim": ["c0", "c1"], "cpara": ["c0", "c1"], "rhigh": ["P", "M"], "rppd": ["P", "M"]}


def spice_line(dev):
    """The netlist line that the kit's xschem symbol writes for a device."""
    kind, pins, params = dev["kind"], dev["pins"], dev["params"]
    nodes = [pins[pin] for pin in PIN_ORDER[kind]]
    if kind in ("rhigh", "rppd"):
        nodes.append("vss")
        return f"X{dev['name']} {' '.join(nodes)} {kind} w={params['w']} l={params['l']} m=1 b={params['b']}"
    if kind == "cpara":
        return f"X{dev['name']} {' '.join(nodes)} cparasitic C={params['c']}"
    if kind == "cmim":
        return f"X{dev['name']} {' '.join(nodes)} cap_cmim w={params['w']} l={params['l']} m=1"
    return f"X{dev['name']} {' '.join(nodes)} {SPICE_MODELS[kind]} w={params['w']} l={params['l']} ng={params['ng']} m=1"


def subckt(cell, size):
    lines = [f".subckt {cell} " + " ".join(name for name, _ in PORTS)]
    lines += [spice_line(dev) for dev in devices(size)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"
