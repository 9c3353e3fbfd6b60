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
*     runs on it, and physical=1 (or .param spiral_physical = 1 after this file) selects R_physical, which rises
*     with temperature at TopMetal2's 3800 ppm/K ("SG13G2 Process Specification" rev. 1.2, section 2.13; the
*     specification gives no coefficient for the TopVia2 cuts, so they take the metal's)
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
* k_relaxation on the ends, over the 50 geometries at a 3 um mesh other than IHP's octagon
*
* every spiral of the cells carries its own EM elements from the record: l_em and c_em (henry, farad) for the
* series L and the capacitance across, r_em (ohm, 27 C) for the physical series R, since the expressions' R_dc and
* cuts miss the crowding in tracks wider than 2 um, and cox_em, rsub_em and csub_em for C_ox (both ends), R_sub
* and C_sub of each end, which the shunt expressions miss on the wide spirals

.param spiral_physical = 0

.subckt spiral a b sub n=2 w=2 s=2.1 d=100 q=15 f0=10g physical={spiral_physical} l_em=0 c_em=0 r_em=0
+ cox_em=0 rsub_em=0 csub_em=0
.param k_sheet = 0.9019
.param k_feed = 0
.param k_across = 1.8498
.param k_ac = 1.8699
.param k_oxide = 3
.param k_substrate = 2.3483
.param k_relaxation = 1.0278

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
.param rphysical = {r_em > 0 ? r_em : k_ac * rdc + rcuts}
.param rs = {physical > 0 ? rphysical : 6.283185307 * f0 * lval / q}

* capacitance across
.param weight = {(n - 1) * (2 * n - 1) / (6 * n)}
.param ctt = {weight * ring * 3.630e-17 * (3 / s + 0.63662 * ln(1 + 2 * w / s))}
.param cunder = {weight * w * w * 1.2965e-17}
.param cacross = {c_em > 0 ? c_em : k_across * (ctt + cunder)}

* each end to the substrate
.param lane = {n * w + (n - 1) * s}
.param cox = {cox_em > 0 ? cox_em : k_oxide * ring * 3.630e-17 * (1.15 * lane / 11.23 + 2.0893)}
.param rsub = {rsub_em > 0 ? rsub_em : k_substrate * 2 * 0.5 / (4e-6 * sqrt(ring * lane / 3.14159265))}
.param csub = {csub_em > 0 ? csub_em : k_relaxation * 11.9 * 8.854e-12 * 0.5 / rsub}

l1 a mid {lval}
r1 mid b {rs} tc1={physical > 0 ? 3.8e-3 : 0}
c1 a b {cacross}
coxa a suba {cox / 2}
rsuba suba sub {rsub}
csuba suba sub {csub}
coxb b subb {cox / 2}
rsubb subb sub {rsub}
csubb subb sub {csub}
.ends spiral

* leadpair: the two TopMetal2 tracks that join a spiral's pins to the core, side by side, from the core pins c1
* and c2 to the spiral's ends s1 and s2; length, track width w and edge gap in um
*   each track: strip self-inductance and R_dc, the pair's mutual inductance as for the feed above
*   capacitance between the tracks eps (t / gap + (2 / pi) ln(1 + 2 w / gap)) per length, and of each track to
*   the substrate eps (1.15 w / h + 2.80 (t / h)^0.222) per length, each halved at both ends

.subckt leadpair c1 c2 s1 s2 sub length=40 w=4 gap=4
.param lself = {2e-13 * length * (ln(2 * length / (w + 3)) + 0.5 + 0.2235 * (w + 3) / length)}
.param mutual = {2e-13 * length * (asinh(length / (w + gap)) - sqrt(1 + ((w + gap) / length) ^ 2) + (w + gap) / length)}
.param cpair = {length * 3.630e-17 * (3 / gap + 0.63662 * ln(1 + 2 * w / gap))}
.param cground = {length * 3.630e-17 * (1.15 * w / 11.23 + 2.0893)}

l1 c1 m1 {lself}
r1 m1 s1 {0.011 * length / w}
l2 c2 m2 {lself}
r2 m2 s2 {0.011 * length / w}
k12 l1 l2 {mutual / lself}
cpc c1 c2 {cpair / 2}
cps s1 s2 {cpair / 2}
cg1 c1 sub {cground / 2}
cg2 c2 sub {cground / 2}
cg3 s1 sub {cground / 2}
cg4 s2 sub {cground / 2}
.ends leadpair
