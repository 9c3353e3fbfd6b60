"""Geometry of the kit's inductor2 spiral and the values of its pi model (spice/spiral.lib), for choosing a
spiral for an inductance and for the spiral bench's table. The expressions are those of the model file."""

import math

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_OX = 4.1 * EPS0
EPS_SI = 11.9 * EPS0
HEIGHT_UM = 11.23
THICK_UM = 3.0
UNDER_UM = 2.8
RHO_SUB = 0.5
RHO_TM2 = 0.011 * THICK_UM * 1e-6
GRID_UM = 0.01
RING = 8 * math.tan(math.pi / 8)

# least width and spacing of the PCell, um
W_MIN = 2.0
S_MIN = 2.1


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


def values(n, w, s, d, q=15.0, f0=10e9):
    """Model values and printed figures of one spiral; lengths in um, results in SI units."""
    d_out = d + 2 * n * w + 2 * (n - 1) * s
    d_avg = (d + d_out) / 2
    rho = (d_out - d) / (d_out + d)
    inductance = MU0 * 1e-6 * n * n * d_avg * 0.535 * (math.log(2.29 / rho) + 0.19 * rho * rho)
    wheeler = MU0 * 1e-6 * 2.25 * n * n * d_avg / (1 + 3.55 * rho)
    ring = RING * d_avg
    weight = (n - 1) * (2 * n - 1) / (6 * n)
    lane = n * w + (n - 1) * s
    omega = 2 * math.pi * f0
    skin = math.sqrt(RHO_TM2 / (math.pi * f0 * MU0))
    r_skin = RHO_TM2 * n * ring * 1e-6 / (w * 1e-6 * skin * (1 - math.exp(-THICK_UM * 1e-6 / skin)))
    r_sub = 2 * RHO_SUB / (4e-6 * math.sqrt(ring * lane / math.pi))
    return {
        "n": n, "w": w, "s": s, "d": d, "d_out": d_out, "l": inductance, "l_wheeler": wheeler,
        "r": omega * inductance / q,
        "c_across": weight * ring * 1e-6 * EPS_OX * (THICK_UM / s + 2 / math.pi * math.log(1 + 2 * w / s))
                    + weight * w * w * 1e-12 * EPS_OX / (UNDER_UM * 1e-6),
        "c_ox": ring * 1e-6 * EPS_OX * (1.15 * lane / HEIGHT_UM + 2.80 * (THICK_UM / HEIGHT_UM) ** 0.222),
        "r_sub": r_sub, "c_sub": EPS_SI * RHO_SUB / r_sub,
        "q_skin": omega * inductance / r_skin,
    }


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
