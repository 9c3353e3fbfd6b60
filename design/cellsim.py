"""Fast S-parameter runs of one lattice cell between 50 ohm single-ended ports, for the sizing sweeps."""

import os
import pathlib
import subprocess
import tempfile

import numpy as np

import lattice_cell

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.2),
    "slow_hot": ("ss", "wcs", "wcs", 85, 1.08),
    "slow_cold": ("ss", "wcs", "wcs", -40, 1.08),
    "fast_cold": ("ff", "bcs", "bcs", -40, 1.32),
}
# as signoff's own .spiceinit: without psp103_nqs.osdi a run of several cell copies takes minutes
SPICEINIT = "\n".join([
    "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
    *[f"osdi {MODELS}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")], ""])


def header(corner, vdd=None, models="inductor.lib", temp=None):
    process, res, cap, own_temp, volts = CORNERS[corner]
    temp = own_temp if temp is None else temp
    return "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{res}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
        f".include {ROOT}/spice/{models}",
        f".temp {temp}",
        f".param vdd={volts if vdd is None else vdd}",
        ".options method=gear reltol=1e-4",
    ])


def fixture(cell, size, states, lc):
    """Copies of the cell, one per (state, trim code), each with its four arm inductors and L_c at its ports."""
    lines = []
    for index, (state, code) in enumerate(states):
        tag = f"k{index}"
        base = 4 * index
        en_a, en_b = ("vdd", "0") if state == "A" else ("0", "vdd") if state == "B" else ("0", "0")
        t0, t1 = ("vdd" if code & 1 else "0"), ("vdd" if code & 2 else "0")
        for number, node in enumerate(("inp", "inn", "outp", "outn"), start=1):
            lines.append(f"vp{base + number} p{base + number} 0 dc 0 ac 1 portnum {base + number} z0 50")
            lines.append(f"xlc{base + number} p{base + number} {node}_{tag} riblattice_inductor l={lc}")
        lines += [
            f"xls1{tag} inp_{tag} msp_{tag} riblattice_inductor l={size['ls']}",
            f"xls2{tag} inn_{tag} msn_{tag} riblattice_inductor l={size['ls']}",
            f"xlx1{tag} inp_{tag} mxp_{tag} riblattice_inductor l={size['lx']}",
            f"xlx2{tag} inn_{tag} mxn_{tag} riblattice_inductor l={size['lx']}",
            f"va{tag} ea_{tag} 0 {{{en_a}}}", f"vb{tag} eb_{tag} 0 {{{en_b}}}",
            f"vt0{tag} t0_{tag} 0 {{{t0}}}", f"vt1{tag} t1_{tag} 0 {{{t1}}}",
            f"x{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} msp_{tag} msn_{tag} mxp_{tag} mxn_{tag} "
            f"ea_{tag} eb_{tag} t0_{tag} t1_{tag} vdrv 0 {cell}",
        ]
    return "\n".join(lines)


def run(cell, size, states, lc, frequencies, corner="tt", vdd=None):
    """{(state, code): dict of sdd11, sdd21, sdd22 arrays} over the frequencies (Hz)."""
    ports = 4 * len(states)
    with tempfile.TemporaryDirectory(prefix="cellsim") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        wanted = [f"S_{a}_{b}" for index in range(len(states)) for a in range(4 * index + 1, 4 * index + 5)
                  for b in range(4 * index + 1, 4 * index + 5)]
        start, stop = min(frequencies), max(frequencies)
        points = len(frequencies)
        deck = "\n".join([
            f"cell {cell}", header(corner, vdd), lattice_cell.subckt(cell, size),
            "vdrv vdrv 0 {vdd}", fixture(cell, size, states, lc),
            ".control", f"sp lin {points} {start} {stop} 0",
            *[f"wrdata s{n}.txt {' '.join(wanted[n:n + 16])}" for n in range(0, len(wanted), 16)],
            ".endc", ".end", ""])
        (folder / "cell.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or "rror" in done.stdout:
            raise RuntimeError(f"ngspice failed on {cell}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
        values = {}
        for n in range(0, len(wanted), 16):
            table = np.loadtxt(folder / f"s{n}.txt").reshape(points, -1)
            for column, name in enumerate(wanted[n:n + 16]):
                values[name] = table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2]
    found = {}
    for index, key in enumerate(states):
        o = 4 * index

        def s(a, b):
            return values[f"S_{o + a}_{o + b}"]

        found[key] = {
            "sdd21": 0.5 * (s(3, 1) - s(3, 2) - s(4, 1) + s(4, 2)),
            "sdd11": 0.5 * (s(1, 1) - s(1, 2) - s(2, 1) + s(2, 2)),
            "sdd22": 0.5 * (s(3, 3) - s(3, 4) - s(4, 3) + s(4, 4)),
        }
    return found
