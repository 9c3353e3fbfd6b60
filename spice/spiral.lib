* spiral: pi model of a symmetric octagonal spiral drawn by the kit's inductor2 PCell, on TopMetal2 with
* TopMetal1 cross-unders and feed; the kit ships no inductor model
*
* geometry in um, as the PCell takes it: n turns (nr_r), track width w, spacing s, inner diameter d
*   d_out = d + 2 n w + 2 (n - 1) s,  d_avg = (d + d_out) / 2,  rho = (d_out - d) / (d_out + d)
*
* series branch
*   L = k_sheet L_sheet + k_feed L_feed
*   L_sheet = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2), octagon c1 = 1.07, c2 = 2.29, c4 = 0.19 (current-sheet
*     expression of "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC 1999)
*   L_feed = 2 (L_strip - M) of the feed pair from the pins to the winding: 31 um below the winding, then under
*     the turns to the inner one on TopMetal1 (n >= 2), or TopMetal2 leads 2.1 um apart (n = 1); strip
*     self-inductance from "Radio Engineers' Handbook" (straight conductors), mutual of parallel filaments from
*     "Inductance Calculations" (chapter 2)
*   R_physical = k_ac R_dc + R_cuts at 10 GHz: R_dc of the TopMetal2 winding and the feed (0.011 and 0.018 ohm/sq),
*     R_cuts of the PCell's 2n connections (n >= 2), each floor((w + 0.06) / 1.96)^2 TopVia2 cuts of 1.1 ohm
*   R_stated = 2 pi f0 L / q, so Q = q at f0 as the lattice's inductors are specified (q = 15 at 10 GHz); every row
*     runs on it, and physical=1 selects R_physical
*   C_across = k_across (turn to turn + cross-unders): with the turn k to k+1 voltage (n - k) / n of the whole,
*     each gap and cross-under counts with ((n - k) / n)^2, summed to (n - 1)(2n - 1) / 6n; turn to turn
*     eps (t / s + (2 / pi) ln(1 + 2 w / s)) per length of one ring 8 tan(22.5 deg) d_avg, cross-under w^2 eps / 2.8 um
* each end
*   C_ox / 2 to a substrate node, C_ox = k_oxide eps ring (1.15 lane / h + 2.80 (t / h)^0.222) for the n tracks as
*   one lane of width n w + (n - 1) s ("Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Trans.
*   Electron Devices, 1983), then R_sub = k_substrate x twice the spreading resistance rho / (4 a) of a disc of the
*   lane's area, with C_sub = k_relaxation eps_si rho / R_sub
*
* layer stack from "SG13G2 Process Specification" rev. 1.2: TopMetal2 3.0 um thick, 2.8 um of oxide over
* TopMetal1 and 11.23 um over the substrate (section 2.16), oxide er 4.1, a 50 ohm cm substrate of er 11.9
* (sections 1.1 and 2.13); sheet and cut resistances from the kit's layer stack file
*
* the k coefficients are set by least squares over the Palace record design/sweeps/em_spirals.json, branch by
* branch (design/fit_spiral.py): k_sheet, k_feed, k_across and k_ac on the series branch, k_oxide, k_substrate and
* k_relaxation on the ends, over 23 geometries at a 3 um mesh; a spiral whose series L the expressions miss by more
* than its bound (design/sweeps/spiral_bounds.json) takes its own EM elements as l_em and c_em (henry, farad)

.subckt spiral a b sub n=2 w=2 s=2.1 d=100 q=15 f0=10g physical=0 l_em=0 c_em=0
.param k_sheet = 0.8979
.param k_feed = 0.0631
.param k_across = 2.0041
.param k_ac = 1.27
.param k_oxide = 3.0
.param k_substrate = 1.8953
.param k_relaxation = 1.0377

.param dout = {d + 2 * n * w + 2 * (n - 1) * s}
.param davg = {(d + dout) / 2}
.param rho = {(dout - d) / (dout + d)}
.param ring = {3.3137085 * davg}

* series L
.param lsheet = {1.2566370614e-12 * n * n * davg * 0.535 * (ln(2.29 / rho) + 0.19 * rho * rho)}
.param flength = {n > 1 ? 31 + (n - 1) * (w + s) + w : 31}
.param fpitch = {n > 1 ? (n == 2 ? s : 2 * (0.70710678 * w + 1.9143 * s + w)) + w : w + 2.1}
.param fself = {2e-13 * flength * (ln(2 * flength / (w + 2)) + 0.5 + 0.2235 * (w + 2) / flength)}
.param fmutual = {2e-13 * flength * (asinh(flength / fpitch) - sqrt(1 + (fpitch / flength) ^ 2) + fpitch / flength)}
.param lval = {l_em > 0 ? l_em : k_sheet * lsheet + k_feed * 2 * (fself - fmutual)}

* series R
.param rdc = {0.011 * n * ring / w + (n > 1 ? 0.018 : 0.011) * 2 * flength / w}
.param rcuts = {n > 1 ? 2 * n * 1.1 / floor((w + 0.06) / 1.96) ^ 2 : 0}
.param rphysical = {k_ac * rdc + rcuts}
.param rs = {physical > 0 ? rphysical : 6.283185307 * f0 * lval / q}

* capacitance across
.param weight = {(n - 1) * (2 * n - 1) / (6 * n)}
.param ctt = {weight * ring * 3.630e-17 * (3 / s + 0.63662 * ln(1 + 2 * w / s))}
.param cunder = {weight * w * w * 1.2965e-17}
.param cacross = {c_em > 0 ? c_em : k_across * (ctt + cunder)}

* each end to the substrate
.param lane = {n * w + (n - 1) * s}
.param cox = {k_oxide * ring * 3.630e-17 * (1.15 * lane / 11.23 + 2.0893)}
.param rsub = {k_substrate * 2 * 0.5 / (4e-6 * sqrt(ring * lane / 3.14159265))}
.param csub = {k_relaxation * 11.9 * 8.854e-12 * 0.5 / rsub}

l1 a mid {lval}
r1 mid b {rs}
c1 a b {cacross}
coxa a suba {cox / 2}
rsuba suba sub {rsub}
csuba suba sub {csub}
coxb b subb {cox / 2}
rsubb subb sub {rsub}
csubb subb sub {csub}
.ends spiral
