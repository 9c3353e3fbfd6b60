import math
from pathlib import Path

from schematic import Device, write_schematic

CELL = "rail_filter"
PORTS = [("vdd", "in"), ("vdd_drv", "out"), ("vss", "inout")]

# requirements
GATE_CAP = 2.5e-12
DROOP_RATIO = 20
MAX_SAG_TIME = 2e-9
MIN_FILTER_TIME = 40e-9
TARGET_RESISTANCE = 730.0

# passive corners: rppd and cap_cmim at bcs and wcs, as multiples of typical
RES_SPREAD = (0.904, 1.093)
CAP_SPREAD = (0.9, 1.1)

# rppd and cap_cmim at res_typ and cap_typ
RPPD_SHEET = 260.0
RPPD_ENDS = 70e-6
RPPD_WIDTH_DELTA = 6e-9
MIM_DENSITY = 1.5e-3
MIM_FRINGE = 40e-12

RESISTOR_WIDTH = 2e-6
MIM_SIDE = 70e-6
WIRE_LOAD = "100f"


def micro(value):
    return f"{value * 1e6:g}e-6"


def rppd_resistance(width, length):
    return RPPD_ENDS / width + RPPD_SHEET * length / (width + RPPD_WIDTH_DELTA)


def mim_capacitance(width, length):
    return MIM_DENSITY * width * length + MIM_FRINGE * 2 * (width + length)


def size():
    # length on a 10 nm grid, rounded down so that R_f C_g stays inside its limit
    length = (TARGET_RESISTANCE - RPPD_ENDS / RESISTOR_WIDTH) * (RESISTOR_WIDTH + RPPD_WIDTH_DELTA) / RPPD_SHEET
    length = math.floor(round(length / 10e-9, 6)) * 10e-9
    resistance = rppd_resistance(RESISTOR_WIDTH, length)

    # every rule holds at its worst passive corner
    unit = mim_capacitance(MIM_SIDE, MIM_SIDE)
    least = max(DROOP_RATIO * GATE_CAP / CAP_SPREAD[0],
                MIN_FILTER_TIME / (resistance * RES_SPREAD[0] * CAP_SPREAD[0]))
    count = math.ceil(least / unit)
    capacitance = count * unit

    checks = {
        "C_f >= 20 C_g": capacitance * CAP_SPREAD[0] >= DROOP_RATIO * GATE_CAP,
        "R_f C_g <= 2 ns": resistance * RES_SPREAD[1] * GATE_CAP <= MAX_SAG_TIME,
        "R_f C_f >= 40 ns": resistance * RES_SPREAD[0] * capacitance * CAP_SPREAD[0] >= MIN_FILTER_TIME,
    }
    failed = [name for name, met in checks.items() if not met]
    if failed:
        raise SystemExit(f"{CELL}: sizing misses {', '.join(failed)}")
    return length, resistance, unit, count, capacitance


def devices():
    length, resistance, unit, count, capacitance = size()
    sag = resistance * GATE_CAP * 1e9
    corner = resistance * capacitance * 1e9

    parts = [Device(
        "R1", "rppd", {"P": "vdd", "M": "vdd_drv"},
        {"w": micro(RESISTOR_WIDTH), "l": micro(length), "b": "0"},
        f"R_f = {resistance:.0f} ohm at 260 ohm/sq; at the worst passive corner "
        f"R_f C_g = {sag * RES_SPREAD[1]:.2f} ns <= 2 ns and R_f C_f = {corner * RES_SPREAD[0] * CAP_SPREAD[0]:.1f} ns >= 40 ns")]

    for index in range(1, count + 1):
        parts.append(Device(
            f"C{index}", "cmim", {"c0": "vdd_drv", "c1": "vss"},
            {"w": micro(MIM_SIDE), "l": micro(MIM_SIDE)},
            f"C_f = {count} x {unit * 1e12:.2f} pF = {capacitance * 1e12:.1f} pF, "
            f"{capacitance * CAP_SPREAD[0] * 1e12:.1f} pF at bcs >= 20 C_g = {DROOP_RATIO * GATE_CAP * 1e12:.0f} pF"))

    parts.append(Device(
        f"C{count + 1}", "cpara", {"c0": "vdd_drv", "c1": "vss"}, {"c": WIRE_LOAD},
        "vdd_drv route to the three cells, about 1 mm at 0.1 fF/um"))
    return parts


if __name__ == "__main__":
    path = Path(__file__).resolve().parent.parent / "xschem" / f"{CELL}.sch"
    write_schematic(path, CELL, PORTS, devices())
