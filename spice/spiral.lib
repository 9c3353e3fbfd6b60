* spiral: pi model of a symmetric octagonal spiral drawn by the kit's inductor2 PCell, on TopMetal2 with
* TopMetal1 cross-unders; the kit ships no inductor model
*
* geometry in um, as the PCell takes it: n turns (nr_r), track width w, spacing s, inner diameter d
*   d_out = d + 2 n w + 2 (n - 1) s,  d_avg = (d + d_out) / 2,  rho = (d_out - d) / (d_out + d)
*   L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c4 rho^2), octagon c1 = 1.07, c2 = 2.29, c4 = 0.19 (current-sheet
*   expression of "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC 1999)
*   R = 2 pi f0 L / q, so Q = q at f0 as the lattice's inductors are specified (q = 15 at 10 GHz)
*
* layer stack from "SG13G2 Process Specification" rev. 1.2: TopMetal2 3.0 um thick, 2.8 um of oxide over
* TopMetal1 and 11.23 um over the substrate (section 2.16, TILD0 to TILTM2 with the 400 nm field oxide),
* oxide er 4.1 and a 50 ohm cm substrate of er 11.9 (sections 1.1 and 2.13)
*
* across the spiral, with the turn k to k+1 voltage (n - k) / n of the whole in a symmetric spiral, so each
* gap and each cross-under counts with ((n - k) / n)^2, summed to (n - 1)(2n - 1) / 6n:
*   turn to turn, per length of one ring 8 tan(22.5 deg) d_avg: eps (t / s + (2 / pi) ln(1 + 2 w / s))
*   cross-under: w^2 eps / 2.8 um a crossing
* to the substrate, the n tracks as one lane of width n w + (n - 1) s over one ring length, with fringe
* ("Simple Formulas for Two- and Three-Dimensional Capacitances", IEEE Trans. Electron Devices, 1983):
*   C_ox = eps ring (1.15 lane / h + 2.80 (t / h)^0.222), half at each end
* substrate: the spreading resistance rho / (4 a) of a disc of the lane's area, twice that under each end as the
* pi splits it, with C_sub = eps_si rho / R_sub; the thin 20 ohm cm epitaxial layer is left out

.subckt spiral a b sub n=2 w=2 s=2.1 d=100 q=15 f0=10g
.param dout = {d + 2 * n * w + 2 * (n - 1) * s}
.param davg = {(d + dout) / 2}
.param rho = {(dout - d) / (dout + d)}
.param lval = {1.2566370614e-12 * n * n * davg * 0.535 * (ln(2.29 / rho) + 0.19 * rho * rho)}
.param rs = {6.283185307 * f0 * lval / q}

* capacitance across
.param ring = {3.3137085 * davg}
.param weight = {(n - 1) * (2 * n - 1) / (6 * n)}
.param ctt = {weight * ring * 3.630e-17 * (3 / s + 0.63662 * ln(1 + 2 * w / s))}
.param cunder = {weight * w * w * 1.2965e-17}

* each end to the substrate
.param lane = {n * w + (n - 1) * s}
.param cox = {ring * 3.630e-17 * (1.15 * lane / 11.23 + 2.0893)}
.param rsub = {2 * 0.5 / (4e-6 * sqrt(ring * lane / 3.14159265))}
.param csub = {11.9 * 8.854e-12 * 0.5 / rsub}

l1 a mid {lval}
r1 mid b {rs}
c1 a b {ctt + cunder}
coxa a suba {cox / 2}
rsuba suba sub {rsub}
csuba suba sub {csub}
coxb b subb {cox / 2}
rsubb subb sub {rsub}
csubb subb sub {csub}
.ends spiral
