"""Netlist of one switched-arm lattice cell for a size table, used by the sizing runs in place of the schematic."""

import math

PORTS = ("inp", "inn", "outp", "outn", "msp", "msn", "mxp", "mxn",
         "en_a", "en_b", "trim0", "trim1", "vdd_drv", "vss")

CMIM_DENSITY = 1.5e-15  # F/um2, typical
CMIM_SIDE_MIN = 1.14  # um
SWITCH_L = "0.13u"
FINGER_UM = 5.0
TRIM_BIAS_L = 4.0  # um of rhigh
TRIM_GATE_L = 20.0  # um of rhigh

# trim legs of one half: the 2-unit leg is two copies of the 1-unit one
TRIM_LEGS = (("0", "trim0_d"), ("1a", "trim1_d"), ("1b", "trim1_d"))


def cmim_side(farads):
    """Side of a square cap_cmim for a capacitance, with the 55 mohm plate resistance ignored."""
    return max(CMIM_SIDE_MIN, math.sqrt(max(farads, 0.0) / CMIM_DENSITY))


def fingers(width_um):
    return max(1, round(width_um / FINGER_UM))


def um(value):
    return f"{value:.3f}u".replace(".000u", "u")


def nmos(name, drain, gate, source, width_um, fingers_count=None, body="vss", model="sg13_lv_nmos"):
    count = fingers(width_um) if fingers_count is None else fingers_count
    return f"X{name} {drain} {gate} {source} {body} {model} w={um(width_um)} l={SWITCH_L} ng={count} m=1"


def cmim(name, top, bottom, farads):
    side = um(round(cmim_side(farads), 2))
    return f"X{name} {top} {bottom} cap_cmim w={side} l={side} m=1"


def resistor(model, name, plus, minus, length_um):
    return f"X{name} {plus} {minus} vss {model} w=0.5u l={um(length_um)} m=1 b=0"


def cpara(name, node, farads):
    return f"X{name} {node} vss cparasitic C={farads * 1e15:g}f"


def inverter(prefix, node_in, node_out, wn_um, wp_um):
    return [nmos(f"{prefix}N", node_out, node_in, "vss", wn_um, 1),
            nmos(f"{prefix}P", node_out, node_in, "vdd_drv", wp_um, 1, "vdd_drv", "sg13_lv_pmos")]


def devices(size):
    """Netlist lines of the cell for a size table (design/sweeps/sizes.json holds the last one)."""
    lines = []
    coff = size["coff_f_per_um"]

    # arm switches: s1 across L_s, s2 across C_s, s3 across L_x, s4 across C_x
    arms = {
        "p": {"in": "inp", "ms": "msp", "mx": "mxp", "series_out": "outp", "cross_out": "outn"},
        "n": {"in": "inn", "ms": "msn", "mx": "mxn", "series_out": "outn", "cross_out": "outp"},
    }
    for side, node in arms.items():
        lines += [
            nmos(f"S1{side}", node["in"], f"g1{side}", node["ms"], size["w1"]),
            nmos(f"S2{side}", node["ms"], f"g2{side}", node["series_out"], size["w2"]),
            nmos(f"S3{side}", node["in"], f"g3{side}", node["mx"], size["w3"]),
            nmos(f"S4{side}", node["mx"], f"g4{side}", node["cross_out"], size["w4"]),
        ]

        # arm capacitors are drawn less the Coff of the switch across them
        lines.append(cmim(f"CS{side}", node["ms"], node["series_out"], size["cs"] - coff * size["w2"]))
        lines.append(cmim(f"CX{side}", node["mx"], node["cross_out"], size["cx"] - coff * size["w4"]))
        if size.get("cbal", 0) > 0:
            lines.append(cmim(f"CB{side}", node["mx"], "vss", size["cbal"]))

        # trim half across C_s
        for leg, driver in TRIM_LEGS:
            inner, gate = f"t{leg}{side}", f"gt{leg}{side}"
            lines += [
                cmim(f"CT{leg}{side}", node["ms"], inner, size["unit"]),
                nmos(f"ST{leg}{side}", inner, gate, node["series_out"], size["wt0"]),
                resistor("rhigh", f"RT{leg}{side}", inner, "vss", TRIM_BIAS_L),
                resistor("rhigh", f"RG{gate[1:]}", driver, gate, TRIM_GATE_L),
            ]

    # arm gate resistors
    drives = {"en_a_d": ["g2p", "g2n", "g3p", "g3n"], "en_b_d": ["g1p", "g1n", "g4p", "g4n"]}
    for driver, gates in drives.items():
        for gate in gates:
            lines.append(resistor("rhigh", f"RG{gate[1:]}", driver, gate, size["rg_l"]))

    # two-inverter buffers on vdd_drv
    for signal in ("en_a", "en_b", "trim0", "trim1"):
        tag = signal.upper().replace("_", "")
        lines += inverter(f"B{tag}1", signal, f"{signal}_b", 0.5, 1.0)
        lines += inverter(f"B{tag}2", f"{signal}_b", f"{signal}_d", size["wbuf_n"], size["wbuf_p"])

    # bias and estimated wire loads
    for port in ("inp", "inn", "outp", "outn"):
        lines.append(resistor("rppd", f"RB{port}", port, "vss", size["rbias_l"]))
        lines.append(cpara(f"CW{port}", port, size["wire_port"]))
    for node in ("msp", "msn", "mxp", "mxn"):
        lines.append(cpara(f"CW{node}", node, size["wire_mid"]))
    return lines


def subckt(cell, size):
    lines = [f".subckt {cell} " + " ".join(PORTS), *devices(size), f".ends {cell}"]
    return "\n".join(lines) + "\n"
