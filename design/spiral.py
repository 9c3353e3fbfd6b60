"""Geometry of the kit's inductor2 spiral and the values of its pi model (spice/spiral.lib), for choosing a
spiral for an inductance, for the fit to the EM record and for the spiral bench's table. The expressions are
those of the model file; FIT holds the coefficients that design/fit_spiral.py sets."""

import math

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_OX = 4.1 * EPS0
EPS_SI = 11.9 * EPS0
HEIGHT_UM = 11.23
THICK_UM = 3.0
UNDER_UM = 2.8
RHO_SUB = 0.5
SHEET_TM2 = 0.011
SHEET_TM1 = 0.018
CUT_OHM = 1.1
# TopMetal2's sheet resistance, per kelvin ("SG13G2 Process Specification" rev. 1.2, section 2.13)
METAL_TC = 3.8e-3
GRID_UM = 0.01
RING = 8 * math.tan(math.pi / 8)

# the PCell's feed: its pins sit 31 um below the winding, and a one-turn spiral's leads are 2.1 um apart
FEED_BELOW_UM = 31.0
LEAD_GAP_UM = 2.1

# least width and spacing of the PCell, um
W_MIN = 2.0
S_MIN = 2.1

# coefficients of the expressions, by least squares over the EM record (design/fit_spiral.py)
FIT = {"sheet": 0.9019, "feed": 0.0000, "across": 1.8498, "ac": 1.8699, "oxide": 3.0000, "substrate": 2.3483, "relaxation": 1.0278}


def grid_fix(value):
    return math.floor(value / GRID_UM + 1e-9) * GRID_UM


def d_min(n, w, s):
    """Least inner diameter that the PCell draws (its inductor_minD), um."""
    root2 = math.sqrt(2)
    if n == 1:
        return grid_fix((s + 2 * w) * (1 + root2) / 2 + 2 * GRID_UM) * 2
    if n == 2:
        return grid_fix((grid_fix(w / root2 + s / 2) + grid_fix(s * 0.4143) + 0.02 + w) * 2 * (1 + root2) + 0.01)
    return grid_fix(((grid_fix(w / root2 + s / 2) + grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + root2))


def cuts_per_connection(w):
    """TopVia2 cuts in each of the PCell's connections between TopMetal2 and TopMetal1, nr_vias squared."""
    return math.floor((w + 0.06) / 1.96) ** 2


def feed(n, w, s):
    """(length, centre distance, sheet resistance) of one conductor of the feed pair from a pin to the winding.
    From two turns on, the feed is TopMetal1 and runs under the turns to the inner one; a one-turn spiral's
    leads are TopMetal2."""
    if n == 1:
        return FEED_BELOW_UM, w + LEAD_GAP_UM, SHEET_TM2
    length = FEED_BELOW_UM + (n - 1) * (w + s) + w
    gap = s if n == 2 else 2 * (w / math.sqrt(2) + 1.9143 * s + w)
    return length, gap + w, SHEET_TM1


def strip_self(length, width):
    """Partial self-inductance of a flat strip (Terman, "Radio Engineers' Handbook", straight conductors)."""
    return 2e-7 * length * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


def filament_mutual(length, distance):
    """Mutual inductance of two parallel filaments side by side (Grover, "Inductance Calculations", ch. 2)."""
    ratio = length / distance
    return 2e-7 * length * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def lead_pair(length, w, gap):
    """Loop inductance, series R, capacitance between the tracks and of each track to the substrate of two
    TopMetal2 leads side by side (spice/spiral.lib's leadpair); lengths in um."""
    self_l = strip_self(length * 1e-6, (w + THICK_UM) * 1e-6)
    mutual = filament_mutual(length * 1e-6, (w + gap) * 1e-6)
    return {
        "l_loop": 2 * (self_l - mutual), "coupling": mutual / self_l, "r": 2 * SHEET_TM2 * length / w,
        "c_pair": length * 1e-6 * EPS_OX * (THICK_UM / gap + 2 / math.pi * math.log(1 + 2 * w / gap)),
        "c_ground": length * 1e-6 * EPS_OX * (1.15 * w / HEIGHT_UM + 2.80 * (THICK_UM / HEIGHT_UM) ** 0.222),
    }


def values(n, w, s, d, q=15.0, f0=10e9, fit=None, l_em=None, c_em=None, r_em=None, temp=27.0, cox_em=None,
           rsub_em=None, csub_em=None):
    """Model values and printed figures of one spiral; lengths in um, results in SI units. l_em, c_em and r_em
    stand for the expressions' series L, capacitance across and physical R at 27 C, as in the model file; the
    physical R is taken at temp."""
    fit = FIT if fit is None else fit
    d_out = d + 2 * n * w + 2 * (n - 1) * s
    d_avg = (d + d_out) / 2
    rho = (d_out - d) / (d_out + d)
    ring = RING * d_avg
    lane = n * w + (n - 1) * s
    omega = 2 * math.pi * f0

    # series branch
    sheet = MU0 * 1e-6 * n * n * d_avg * 0.535 * (math.log(2.29 / rho) + 0.19 * rho * rho)
    wheeler = MU0 * 1e-6 * 2.25 * n * n * d_avg / (1 + 3.55 * rho)
    feed_length, feed_distance, feed_sheet = feed(n, w, s)
    feed_pair = 2 * (strip_self(feed_length * 1e-6, (w + 2.0) * 1e-6)
                     - filament_mutual(feed_length * 1e-6, feed_distance * 1e-6))
    inductance = l_em or fit["sheet"] * sheet + fit["feed"] * feed_pair
    r_dc = SHEET_TM2 * n * ring / w + feed_sheet * 2 * feed_length / w
    connections = 2 * n if n > 1 else 0
    r_cuts = connections * CUT_OHM / cuts_per_connection(w) if connections else 0.0
    r_physical = (r_em or fit["ac"] * r_dc + r_cuts) * (1 + METAL_TC * (temp - 27.0))
    weight = (n - 1) * (2 * n - 1) / (6 * n)
    c_across = c_em or fit["across"] * (weight * ring * 1e-6 * EPS_OX * (THICK_UM / s + 2 / math.pi * math.log(1 + 2 * w / s))
                                + weight * w * w * 1e-12 * EPS_OX / (UNDER_UM * 1e-6))

    # each end
    c_ox = cox_em or fit["oxide"] * ring * 1e-6 * EPS_OX * (1.15 * lane / HEIGHT_UM + 2.80 * (THICK_UM / HEIGHT_UM) ** 0.222)
    r_sub = rsub_em or fit["substrate"] * 2 * RHO_SUB / (4e-6 * math.sqrt(ring * lane / math.pi))
    return {
        "n": n, "w": w, "s": s, "d": d, "d_out": d_out, "l": inductance, "l_sheet": sheet, "l_feed": feed_pair,
        "l_wheeler": wheeler, "r": omega * inductance / q, "r_physical": r_physical, "r_dc": r_dc,
        "r_cuts": r_cuts, "cuts": connections * cuts_per_connection(w), "q_physical": omega * inductance / r_physical,
        "c_across": c_across, "c_ox": c_ox, "r_sub": r_sub,
        "c_sub": csub_em or fit["relaxation"] * EPS_SI * RHO_SUB / r_sub,
    }


def branches(found, frequency, physical=True):
    """(series impedance, shunt admittance of one end) of the model at a frequency."""
    omega = 2 * math.pi * frequency
    resistance = found["r_physical"] if physical else found["r"]
    series = 1 / (1 / complex(resistance, omega * found["l"]) + 1j * omega * found["c_across"])
    substrate = 1 / complex(1 / found["r_sub"], omega * found["c_sub"])
    shunt = 1 / (1 / (1j * omega * found["c_ox"] / 2) + substrate)
    return series, shunt


def series_inductance(found, frequency, physical=True):
    """Im(-1/Y21) / omega of the model, the series branch's inductance with the capacitance across it."""
    return branches(found, frequency, physical)[0].imag / (2 * math.pi * frequency)


def d_for(inductance, n, w, s):
    """Inner diameter that gives the inductance, um, by bisection; None below the PCell's least diameter."""
    low, high = d_min(n, w, s), 5000.0
    if values(n, w, s, low)["l"] > inductance:
        return None
    for _ in range(80):
        middle = (low + high) / 2
        if values(n, w, s, middle)["l"] < inductance:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


def choose(inductance, turns=(1, 2, 3), w=W_MIN, spacings=(S_MIN, 3.0, 5.0, 8.0), across_weight=1.0):
    """The geometry of least end and across capacitance (C_ox / 2 + across_weight x C_across) for the
    inductance, over the turns and spacings given."""
    best = None
    for n in turns:
        for s in spacings if n > 1 else (S_MIN,):
            d = d_for(inductance, n, w, s)
            if d is None:
                continue
            found = values(n, w, s, d)
            cost = found["c_ox"] / 2 + across_weight * found["c_across"]
            if best is None or cost < best[0]:
                best = (cost, found)
    if best is None:
        raise ValueError(f"no spiral of {turns} turns reaches {inductance:.3g} H")
    return best[1]
