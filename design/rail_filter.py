import math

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
    return length, resistance, unit, count, count * unit


def rules(resistance, capacitance):
    """(rule, worst passive corner, value, limit, met) of each filter rule."""
    sag = resistance * RES_SPREAD[1] * GATE_CAP
    droop = capacitance * CAP_SPREAD[0]
    filtering = resistance * RES_SPREAD[0] * capacitance * CAP_SPREAD[0]
    return [
        ("R_f C_g <= 2 ns", "rppd wcs", f"{sag * 1e9:.2f} ns", f"{MAX_SAG_TIME * 1e9:g} ns", sag <= MAX_SAG_TIME),
        ("C_f >= 20 C_g", "cap_cmim bcs", f"{droop * 1e12:.1f} pF", f"{DROOP_RATIO * GATE_CAP * 1e12:g} pF",
         droop >= DROOP_RATIO * GATE_CAP),
        ("R_f C_f >= 40 ns", "rppd and cap_cmim bcs", f"{filtering * 1e9:.1f} ns", f"{MIN_FILTER_TIME * 1e9:g} ns",
         filtering >= MIN_FILTER_TIME),
    ]


def main():
    length, resistance, unit, count, capacitance = size()
    print(f"R_f = {resistance:.1f} ohm typical: rppd w = {RESISTOR_WIDTH * 1e6:g} um, l = {length * 1e6:.2f} um, "
          f"the longest on a 10 nm grid at or under {TARGET_RESISTANCE:g} ohm, the most that R_f C_g <= 2 ns allows")
    print(f"C_f = {capacitance * 1e12:.2f} pF typical: {count} cap_cmim of {MIM_SIDE * 1e6:g} x {MIM_SIDE * 1e6:g} um "
          f"at {unit * 1e12:.3f} pF, the fewest that meet C_f >= 20 C_g and R_f C_f >= 40 ns")
    print(f"C_g = {GATE_CAP * 1e12:g} pF of buffer and switch gates on vdd_drv")
    print()
    print(f"{'rule':<18} {'worst corner':<22} {'value':>9} {'limit':>8}  verdict")
    failed = []
    for rule, corner, value, limit, met in rules(resistance, capacitance):
        print(f"{rule:<18} {corner:<22} {value:>9} {limit:>8}  {'met' if met else 'missed'}")
        if not met:
            failed.append(rule)
    if failed:
        raise SystemExit(f"rail_filter: sizing misses {', '.join(failed)}")


if __name__ == "__main__":
    main()
