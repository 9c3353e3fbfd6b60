# riblattice

riblattice is a 3-bit X-band passive phase shifter, built as a hard macro on IHP SG13G2 for the channels of a
phased-array beamformer. Three switched-arm LC lattice cells of 45, 90 and 180 degrees sit in cascade between
100 ohm differential ports. Each cell flips between a lagging and a leading all-pass state, so the RF path is
passive and reciprocal and carries no DC current in any state. A 2-bit cap_cmim bank in each cell trims its step
in production. Inverter buffers on an RC-filtered copy of the 1.2 V supply drive the switch gates through rhigh
resistors, and a break-before-make sequencer in SystemVerilog changes the state and raises a delayed-state flag.
The main figure is the rms phase error over 9 to 11 GHz after trim.

```
 vdd --[rail_filter]-- vdd_drv -------+-----------------+------------------+
                                   buffers           buffers            buffers
 rf_in ==Lp==[lattice45 + 4 L]==Li==[lattice90 + 4 L]==Li==[lattice180 + 4 L]==Lp== rf_out
              trim45[1:0]             trim90[1:0]            trim180[1:0]
 clk, rst_n, phase[2:0] --[riblattice_seq]-- en_a[2:0], en_b[2:0], delayed
```

Lp and Li are series lines that absorb the shunt capacitance of each cell's port nodes (L = 50^2 x C_p a side),
so each cell sees a 100 ohm low-pass section at its ports.

## Results

Every figure below is from the CI run on commit e00de24: `bash .ci/run` on a clean clone of that commit with an
empty HOME, on 2026-12-21 on 8 cores. The documents commit that follows it changes documents only. In that run the
pytest suite passed (552 tests), `signoff run signoff/lattice45.toml` ended SIGNOFF PASS and
`signoff run signoff/riblattice.toml` ended SIGNOFF OPEN, with only the three per-cell match rows of the open list
failing (cell45_sdd11, cell45_sdd22 and cell90_sdd11) and every planted fault caught. The riblattice run took 23
minutes 40 seconds. Its benches took 1225 s, most of it the settle transient, which ran for about 20 minutes at each
corner with the four corners side by side. The runs that sit outside CI (`make crossings`, `make bands`,
`make em-spirals`, `make vss-resistance` and the switch_current bench) were not run again for this commit, and the
figures taken from them name their own runs.

Every arm spiral runs on its own EM elements and every port line on the fitted expressions, at the stated Q of 15.
The cascade rows simulate lattice45 extracted from its layout (capacitance only) and lattice90, lattice180, the rail
filter and the sequencer's kit cells as schematics, which signoff labels "schematic". The model rows come from the
real-number model on cell tables made in the same run, the logic rows from the RTL in Icarus and the flow rows from
the stock flow's routed netlist. The corners are those of the specification: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V,
85 C, passives wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs).
phase_error_rms_mismatch is the worst of eight fixed-seed mismatch samples at tt, and trim_lowers_error the worst of
three samples at each of its corners. The table was made from that run by `doc/results.py`. The logic and flow rows
are printed once and stand in the tt column; the flow's own slow and fast corners are in the row names.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| phase_error_rms | <= 8 deg | 1.96 | 1.94 | 1.96 | 2.26 | met |
| phase_error_rms_mismatch | <= 8 deg | 2.02 (8 samples) |  |  |  | met |
| insertion_loss_worst | <= 10 dB | 4.73 | 5.36 | 4.83 | 4.44 | met |
| amplitude_error_rms | <= 1.2 dB | 0.283 | 0.295 | 0.295 | 0.27 | met |
| s11_worst | <= -9 dB | -12.5 | -12.2 | -11.8 | -13 | met |
| s22_worst | <= -9 dB | -18.1 | -18.9 | -17.8 | -17.2 | met |
| supply_phase_shift | <= 1 deg | 0.555 | 0.808 | 0.723 | 0.397 | met |
| settling | <= 20 ns | 9.15 | 9.72 | 9.95 | 8.82 | met |
| static_current | <= 5 uA | 0.992 |  |  |  | met |
| function_typical | >= 8 | 8 |  |  |  | met |
| function | >= 8 | 8 | 8 | 8 | 8 | met |
| model_agreement | <= 2 deg | 0.0212 | 0.0144 | 0.0193 | 0.00568 | met |
| trim_lowers_error | >= 0.1 deg |  | 0.807 (3 samples) | 0.239 (3 samples) | 0.272 (3 samples) | met |
| logic_bench | <= 0 | 0 |  |  |  | met |
| logic_reset | <= 0 | 0 |  |  |  | met |
| flow_violations | <= 0 | 0 |  |  |  | met |
| flow_setup_slow | >= 0 ns | 0.721 |  |  |  | met |
| flow_hold_slow | >= 0 ns | 0.182 |  |  |  | met |
| flow_setup_fast | >= 0 ns | 1.6 |  |  |  | met |
| flow_hold_fast | >= 0 ns | 0.0669 |  |  |  | met |
| input_p1db | >= 0 dBm | 10.2 |  |  |  | stretch, met |
| phase_error_rms_wide | <= 10 deg | 4.65 | 3.77 | 4.4 | 5.15 | stretch, met |
| cell45_sdd11 | <= -20 dB | -12.8 | -11.4 | -12.2 | -14.3 | missed, pending |
| cell45_sdd22 | <= -20 dB | -14 | -12.7 | -13.5 | -15.5 | missed, pending |
| cell90_sdd11 | <= -20 dB | -20.2 | -16.7 | -17.6 | -19.8 | missed, pending |
| cell90_sdd22 | <= -20 dB | -22.2 | -20 | -20.7 | -23.6 | met |
| cell180_sdd11 | <= -20 dB | -24.7 | -20.4 | -20.6 | -31.7 | met |
| cell180_sdd22 | <= -20 dB | -28.7 | -26.2 | -25.3 | -25.4 | met |
| flag_margin | >= 0 ns | 10.9 | 10.3 | 10.1 | 11.2 | met |
| trim_binary | <= 0.5 unit | 0.124 | 0.122 | 0.122 | 0.133 | met |
| trim_gain_own | >= 0.1 deg |  | 0.838 | 0.355 | 0.267 | met |
| model_state_agreement | <= 0.5 deg | 0.0331 | 0.0375 | 0.0384 | 0.0422 | met |
| trim_slope_45 | >= -0.95 and <= -0.35 deg | -0.454 | -0.412 | -0.421 | -0.473 | met |
| trim_slope_90 | >= -0.95 and <= -0.35 deg | -0.632 | -0.575 | -0.594 | -0.655 | met |
| trim_slope_180 | >= -0.5 and <= -0.15 deg | -0.295 | -0.281 | -0.285 | -0.303 | met |
| arm_resonance | >= 16.5 GHz | 17.6 | 17.7 | 17.6 | 17.5 | met |
| spiral_em_agreement | <= 1 bound | 0.554 | 0.554 | 0.554 | 0.554 | met |

The cascade meets every binding row of the specification at every corner and over the eight mismatch samples. The
match has the least margin in dB, with S11 at -11.8 dB at slow_cold against -9 dB, and the row closest to its limit
is still the phase change over supply, 0.81 deg at slow_hot against 1 deg. Against the previous documented run
(commit 54f0a9a), the rms phase error after trim rose from 0.51-1.05 deg to 1.94-2.26 deg over the corners, the
worst S11 from -16.4 to -11.8 dB and the worst loss from 4.98 to 5.36 dB. The phase error and the match come from
lattice45's cross arm, whose effective inductance rises over the band with the capacitance that the field solver
puts across L_x (Design). In the sparam bench at tt (read from its Touchstone output), lattice45 alone steps by 48.0 deg at 9 GHz
and 43.2 deg at 11 GHz and its Sdd11 reaches -12.8 dB at 11 GHz, and in the cascade the 45 degree state runs from
+2.4 to -2.0 deg of phase error over the band. No trim code takes out a slope. At tt the procedure keeps the default
codes, so the trimmed and untrimmed errors are equal.

The model's rms phase error at 10 GHz agrees with the transistor cascade's within 0.021 deg at the nominal seed,
and no state differs by more than 0.042 deg. On the model, the trim procedure at each corner's own conditions lowers
the 10 GHz error by at least 0.81, 0.24 and 0.27 deg over the samples at slow_hot, slow_cold and fast_cold. The logic
bench finds no failed check, the reset test no unknown output, and the stock flow routes the sequencer with no
violation and a worst slack of 0.07 ns (hold at the fast corner).

The figures of the sparam bench at tt on three inductor models are set side by side below. The first model is a
lumped L with a series resistance for Q = 15 and 3 fF between its leads, run on commit 76a8932 with the per-cell loss
print added. The hand spiral model is the pi model before its expressions were fitted to the field solver, from the
run on commit 54f0a9a. The fitted spiral model, with the arm spirals on their own EM elements, is from the CI run on
commit e00de24, after lattice45 and lattice90 were solved again.

| Figure at tt | First model (76a8932) | Hand spiral model (54f0a9a) | Fitted spiral model, EM arms (e00de24) |
|---|---|---|---|
| loss of lattice45 alone, worst state, 9-11 GHz | 1.42 dB | 1.40 dB | 1.71 dB |
| loss of lattice90 alone | 1.48 dB | 1.46 dB | 1.46 dB |
| loss of lattice180 alone | 1.55 dB | 1.58 dB | 1.58 dB |
| worst-state loss of the cascade | 4.31 dB | 4.38 dB | 4.73 dB |
| rms phase error after trim, 9-11 GHz | 0.84 deg | 0.64 deg | 1.96 deg |
| rms phase error at the default codes | 0.84 deg | 0.64 deg | 1.96 deg |
| S11, worst state | -19.2 dB | -18.2 dB | -12.5 dB |

The per-cell return-loss rows are the project's own budget of -20 dB for each cell alone. lattice45 misses it at
both ports at every corner, and lattice90 at its input at slow_hot, slow_cold and fast_cold (-20.2 dB at tt). These
rows stay on the open list (`doc/failures.rst`). arm_resonance and spiral_em_agreement are project rows on the
spiral bench. The least arm resonance is that of lattice90's L_x, 17.6 GHz at tt and 17.5 GHz at fast_cold. The
worst series-L error of a cell spiral against the EM record is 0.554 of its own bound at every corner, on
lattice45's output port line (+3.07% against 5.53%). trim_binary and trim_gain_own are project rows on the trim
bank, from the transistors: each code step is one unit within 0.14 unit, and the production procedure at the
corner's own temperature and supply lowers the 10 GHz rms phase error of the cascade by 0.84, 0.36 and 0.27 deg at
slow_hot, slow_cold and fast_cold. The trim slope rows hold each bit's step per code, both words at that code,
between bounds around its design value. Input P1dB is 10.2 dBm in the worst state (word 4). The static current is
0.99 uA with the clock stopped; with the clock running at 250 MHz and the word settled the supply draws 25.9 uA, a
project figure with no limit. Both come from the idle bench of the same run.

![Phase error and loss of the eight states at tt](doc/states_tt.png)

The plot is from the sparam bench of the same run at tt, with the trim codes found at 27 C and 1.2 V. The datasheet
(`doc/datasheet.md`) holds the other plots and the figures as min, typical and max.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 ohm differential, 0 V DC |
| rf_out_p, rf_out_n | out | RF output, as the input; every state is reciprocal |
| phase[2:0] | in | phase word, sampled on the rising edge of clk; bit 0 is the 45 degree cell; relative insertion phase is +45 deg x phase; changes at least 40 ns apart |
| trim45[1:0], trim90[1:0], trim180[1:0] | in | static trim codes; 2 (binary 10) is the untrimmed default |
| clk | in | 250 MHz sequencer clock from the beam-steering logic; may stop while delayed is low |
| rst_n | in | asynchronous reset, active low, released synchronously inside |
| delayed | out | high from the clock edge that captures a changed word until the RF phase is within 2 deg of its final value |
| vdd | supply | 1.2 V driver supply, 1.08 to 1.32 V, shared by the sequencer and, through the rail filter, the buffers |
| vss | ground | substrate, switch bodies and RF DC reference |

## Operation

A phase bit at 0 closes the switches of the lagging state A (en_a high) and a bit at 1 those of the leading
state B (en_b high). The sequencer samples the word on each rising edge of clk. A bit whose target differs from
its made state opens both of its switch pairs for one full clock (BREAK) and then makes the new state, so no
cell ever has both pairs closed. delayed rises on the edge that captures a change and falls three clocks after
the last make, which covers the gate time constant of the switches at the slow corner. A change at the pins settles
in 9 to 10 ns: up to one clock to the capturing edge, one clock of BREAK, then the gate time constant. During the
BREAK of the 180 degree cell its bridge is balanced and passes almost nothing, so the output is dark for one clock
of every change of that bit. rst_n forces every bit to BREAK and delayed high at once, and its release passes two
flops before one further clock of BREAK.

Each cell's trim bank is split into two equal halves across C_s of both series arms, so the lattice stays
balanced. A half holds a unit leg and a 2-unit leg, which is two copies of the unit leg, so every part of it
doubles and each code step is one unit. A leg is a cap_cmim in series with an nfet to the output port node; its
inner node is biased to vss by a short rhigh, and the nfet's gate sits behind a 20 um rhigh that floats it at RF.
The bank is shorted in state A, so it moves mainly the leading phase (the drawn lattice45's legs also move state A a
little, which the procedure takes in by measuring word 0 at each code). A higher code gives a smaller step. The typical optimum of each cell sits on the default
code 2.

The production procedure sets each bit in turn from word 0, measures its phase step at 10 GHz at each code, with
word 0 taken at the same code, and keeps the code nearest the ideal step. In production it runs at 27 C and 1.2 V,
and the codes are then held over temperature and supply. The trim pins are static inputs, so a system may also run
the procedure at its own temperature and supply, or store a code set per temperature band. The datasheet gives the
codes of three bands at each process corner (`make bands`). On this design they gain nothing over the 27 C set: they
equal it in six of nine bands and raise the 9-11 GHz error by 0.2 to 0.4 deg in the hot band, so the 27 C set is the
one to use.

## Design

The cells are sized with junction capacitance in (the kit computes junction areas when as = 0) and every spiral on
its pi model. Capacitances include the Coff of the switch across them, so the drawn cap_cmim is smaller by that
Coff. Switches are sg13_lv_nmos with L = 0.13 um in 5 um fingers, except lattice45's cross switches in 1.25 um
fingers. The split of each cell is uneven, as the specification requires (in lattice45 the ideal arm equations give
about 37 deg to state A and 16 deg to state B on the drawn values, and the parasitics bring the sum to 45 deg), and
lattice180 is exact by symmetry for any split.

| Cell | L_s (nH) | C_s drawn (um square) | L_x (nH) | C_x drawn (um square) | S1/S2/S3/S4 (um) | Trim unit (um square) | deg a code (tt) | Port lines in/out (nH) |
|---|---|---|---|---|---|---|---|---|
| lattice45 | 0.234 | 28.34 | 3.32 | 2.00 | 150/150/20/20 | 8.40 | 0.45 | 0.252/0.299 |
| lattice90 | 0.674 | 15.24 | 3.78 | 6.17 | 150/150/40/40 | 2.83 | 0.63 | 0.196/0.306 |
| lattice180 | 1.41 | 10.09 | 1.41 | 10.25 | 70/70/70/70 | 1.15 | 0.29 | 0.152/0.081 |

The inductances are each spiral's series branch at 10 GHz (-1/Y21, with the capacitance across it) from the field
solver, and the trim slopes are the model bench's at tt (`signoff sim signoff/riblattice.toml model --corner tt`). Each arm spiral also sees its leads and the core buses at 1 nH/mm of drawn
length (0.16 nH on L_s and 0.27 nH on L_x), entered in `spice/cell45.spice`, `cell90.spice` and `cell180.spice`
beside the spirals. lattice45's are measured on its drawing. lattice90's and lattice180's are estimated from the
same floorplan until those cores are drawn, with lattice180's two arms alike.

Each cell was solved again by `design/solve_cells.py`: its arm spirals, port lines and arm capacitors by least
squares on the step over 9, 10 and 11 GHz, the match of both states and their loss difference, with each arm's
resonance held above 17 GHz. lattice90 and lattice180 are solved on their schematics and lattice45 on its
extraction. The last solve ran with every arm spiral on its own EM elements (see Spirals). While the solve moves
a spiral, the ratio of its EM elements to its expressions at the recorded geometry stands in for the EM at the new
one, and the new geometry then gets its own Palace run. With `--hold-spirals` it keeps every spiral and solves the
capacitors alone. Moving the arms onto their EM elements took lattice45's 10 GHz step at tt from 44.84 to 39.1 deg
and lattice90's to 87.7 deg, so:

- lattice45 was solved twice with a Palace run of its new spirals after each, then its capacitors alone. Its L_x is
  now a 3-turn spiral at 5 um spacing (2.68 nH with 18.7 fF across, 3.32 nH at 10 GHz), its L_s 0.23 nH, and its
  C_s rose to about 1.2 pF at code 2, so the trim unit grew from 7.8 to 8.4 um to keep 0.45 deg a code.
- lattice90 kept its spirals, whose EM runs exist, and its capacitors were solved again (`--hold-spirals`).
- lattice180 is exact by symmetry and its match stays at -24.7 dB or better on its EM elements, so it kept its
  spirals and capacitors.

With the capacitance across L_x, lattice45's cross arm resonates at 18.2 GHz (spiral bench) and its effective
inductance rises by about a fifth from 9 to 11 GHz, so its step falls from 48.0 to 43.2 deg over the band and its
own match reaches only -12.8 dB at 11 GHz at tt (`doc/failures.rst`). C_x and the balancing C_b
on its cross mid node sit at the 2 um cap_cmim that the layout script draws. The records are in
`design/sweeps/solve_*.json`.

`design/center_trim.py` then sets each cell's C_s on the cascade at tt so that code 2 sits on its centre, and with
the argument `spread` prints each bit's steps at every corner's own temperature and supply (`design/sweeps/centre.json`,
`spread.json`). lattice45 drifts from -0.99 deg (slow_hot) to +0.92 deg (fast_cold) about tt, against a bank that
reaches two units up and one down from code 2. lattice90 drifts 0.34 deg either way and lattice180 less than
0.03 deg over the corners. lattice45's unit is 0.49 deg on the cascade and its code 2 sits 0.16 deg low at tt, so
that the procedure moves a code at slow_cold and fast_cold. Code 2 stays the typical optimum. At slow_hot code 0
ends 0.16 deg short of the ideal step, so the range no longer covers lattice45's corner spread in full; the
sparam bench's trim gain there is still 0.84 deg. lattice90's and
lattice180's units (0.64 and 0.30 deg on the cascade) are kept for the mismatch samples and the trim slope rows. Each enable gate has its own rhigh resistor (R_g C_g under 1 ns at tt), and each port node an rppd
of about 20 kohm to vss. The rail filter is an rppd of 730 ohm and ten 70 x 70 um cap_cmim (73.6 pF), which holds
R_f C_g <= 2 ns, C_f >= 20 C_g and R_f C_f >= 40 ns at the worst passive corner.

The schematics in `xschem/` and the SPICE levels in `spice/` are the sources, edited by hand: each lattice cell's
four arm spirals and port lines sit in one level, which `spice/riblattice_rf.spice` and the per-cell runs of the
sparam bench both use. The scripts in `design/` print values and keep their records in `design/sweeps/`.
`size_cells.py`, `junction_check.py` and the records `lattice45.json`, `lattice90.json`, `lattice180.json`,
`sizes.json` and `junctions.json` are the first sizing on the lumped inductor of `spice/inductor.lib`, kept as the
record of the split and width sweeps and of the match attempts in `design/sweeps/attempts/`.

## Spirals

Every arm inductor and port line is a symmetric octagonal spiral of the kit's inductor2 PCell on TopMetal2, with
TopMetal1 cross-unders. The PCell places its pins 31 um below the winding and reaches the winding through a feed pair,
which is TopMetal1 running under the turns to the inner one from two turns on, and a pair of TopMetal2 leads 2.1 um
apart on a one-turn spiral. The kit ships no inductor model, so `spice/spiral.lib` is the project's own pi model
(`spiral a b sub`, taking the PCell's turns n, track width w, spacing s and inner diameter d in um). Its expressions
carry coefficients fitted to the field solver (EM check below):

- Series L is k_sheet times the current-sheet expression for an octagon (*Simple Accurate Expressions for Planar
  Spiral Inductances*, IEEE Journal of Solid-State Circuits, 1999), plus k_feed times the loop inductance of the feed
  pair. That is twice the flat-strip self-inductance of one conductor (*Radio Engineers' Handbook*, straight
  conductors) less the mutual inductance of two parallel filaments (*Inductance Calculations*, chapter 2).
- The physical series R is k_ac R_dc + R_cuts. R_dc is that of the TopMetal2 winding (0.011 ohm/sq) and the feed
  (0.018 ohm/sq on TopMetal1). From two turns on, the PCell joins TopMetal2 and TopMetal1 at 2n connections, each of
  floor((w + 0.06) / 1.96)^2 TopVia2 cuts of 1.1 ohm, which gives one cut a connection at w = 2 um, four at 4 um and
  nine at 6 um. A one-turn spiral has none.
- The stated series R is 2 pi f0 L / 15, which gives the Q of 15 at 10 GHz that the specification states for the
  lattice's inductors. The parameter physical selects it at 0, the default, and the physical R at 1. Every row runs
  at physical=0.
- The capacitance across the spiral is k_across times the turn-to-turn and cross-under capacitance, each gap
  weighted by the square of its share of the voltage in a symmetric spiral.
- At each end, half the oxide capacitance of the tracks to the substrate with fringe (*Simple Formulas for Two- and
  Three-Dimensional Capacitances*, IEEE Transactions on Electron Devices, 1983), times k_oxide, is in series with
  the substrate's spreading resistance (times k_substrate) and its capacitance (times k_relaxation).

The parameters l_em (H) and c_em (F) override the series L and the capacitance across. Every arm spiral carries its
own values from the EM record on its line in `spice/cell45.spice`, `cell90.spice` and `cell180.spice`, and every
port line runs on the expressions.

The layer stack is that of the *SG13G2 Process Specification* (rev. 1.2): TopMetal2 3.0 um thick, 2.8 um above
TopMetal1 and 11.23 um above the substrate (section 2.16), oxide er 4.1 and a 50 ohm cm substrate (sections 1.1 and
2.13). Sheet and cut resistances are those of the kit's layer stack file. `design/spiral.py` holds the same
expressions for choosing a geometry, and a test holds the two copies together. The current-sheet expression alone
gives 33.3 pH for the PCell's default one-turn spiral, the PCell's own default estimate.

Every spiral is drawn at the least width of 2 um, since a wider track adds end and cross capacitance that the arm
resonance and the port match cannot take. A 2 x 3 um TopMetal2 track at 10 GHz (skin depth 0.91 um) conducts round
its whole perimeter, so the one-face skin expression does not apply to it, and the field solver puts the AC
resistance at 1.27 times R_dc (k_ac). The Q of these spirals is limited by the PCell's single TopVia2 cut at each
connection and by the feed. Their physical Q at 10 GHz from the EM series branch is 1.8 to 5.4 on the port lines
and the two-turn arm spirals and 5.9 to 8.0 on the three-turn arm spirals, well below the 15 that the specification
states and the rows carry. The loss rows therefore hold for spirals of Q = 15, and the geometries that reach it are
still to be chosen. The EM check below gives the physical Q of the candidate geometries.

The table is from the CI run on commit e00de24, and every track is 2 um wide. L with one end grounded is the
model's at the stated Q. The series L and R are those of the series branch at 10 GHz, from
the EM record and from the model with the physical R, and the error is the model's against the EM. The port lines
run on the expressions, so their error is that of the expressions. For the arm spirals the last column gives the
error of the expressions alone, as `design/fit_spiral.py` prints it.

| Spiral | Turns | s (um) | d (um) | Outer (um) | Cuts | L, one end grounded (nH) | EM series L (nH) | Model series L (nH) | Error (%) | Bound (%) | EM series R (ohm) | EM Q | Model | Expressions alone (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lattice45 port line in | 2 | 2.1 | 33.21 | 45.41 | 4 | 0.259 | 0.2517 | 0.2583 | +2.65 | 6.18 | 7.10 | 2.23 | expressions |  |
| lattice45 port line out | 2 | 2.1 | 38.57 | 50.77 | 4 | 0.309 | 0.2985 | 0.3077 | +3.07 | 5.53 | 7.37 | 2.55 | expressions |  |
| lattice45 L_s | 2 | 3 | 30.69 | 44.69 | 4 | 0.235 | 0.2342 | 0.2341 | -0.03 | 0.98 | 6.99 | 2.10 | own EM elements | -1.21 |
| lattice45 L_x | 3 | 5 | 141.22 | 173.22 | 6 | 3.577 | 3.3220 | 3.3203 | -0.05 | 0.42 | 26.43 | 7.90 | own EM elements | +1.93 |
| lattice90 port line in | 2 | 2.1 | 26.38 | 38.58 | 4 | 0.199 | 0.1962 | 0.1985 | +1.14 | 55.7 | 6.78 | 1.82 | expressions |  |
| lattice90 port line out | 2 | 3 | 39.27 | 53.27 | 4 | 0.308 | 0.3055 | 0.3070 | +0.48 | 20.2 | 7.39 | 2.60 | expressions |  |
| lattice90 L_s | 2 | 5 | 78.52 | 96.52 | 4 | 0.680 | 0.6740 | 0.6739 | -0.01 | 0.56 | 9.34 | 4.53 | own EM elements | -1.08 |
| lattice90 L_x | 3 | 5 | 152.39 | 184.39 | 6 | 4.130 | 3.7847 | 3.7826 | -0.06 | 0.62 | 29.95 | 7.94 | own EM elements | +2.72 |
| lattice180 port line in | 1 | 2.1 | 63.55 | 67.55 | 0 | 0.172 | 0.1524 | 0.1720 | +12.88 | 70.0 | 1.78 | 5.38 | expressions |  |
| lattice180 port line out | 1 | 2.1 | 36.62 | 40.62 | 0 | 0.089 | 0.0807 | 0.0895 | +10.89 | 198 | 1.22 | 4.16 | expressions |  |
| lattice180 L_s, L_x | 3 | 5 | 75.56 | 107.56 | 6 | 1.441 | 1.4067 | 1.4064 | -0.02 | 0.26 | 14.93 | 5.92 | own EM elements | -2.82 |

With one end grounded, the L_x of lattice45 and lattice90 read 3.58 and 4.13 nH at 10 GHz, above their series
inductance of 3.33 and 3.79 nH, because the capacitance at their ends resonates with them at 19.7 and 18.3 GHz. In
the cell each arm spiral sits across its off switch, and the project row `arm_resonance` holds the parallel
resonance of each arm (spiral and leads, the off switch with its gate behind its own rhigh, and the extracted
coupling) at 16.5 GHz or more. In the same run the lowest is lattice90's L_x, at 17.6 GHz at tt and 17.5 GHz at
fast_cold. lattice45's L_x comes next, at 18.2 GHz at fast_cold.

### EM check

`make em-spirals` runs every cell spiral and the further geometries of `design/em_spirals.toml` through the Palace
finite-element solver. It runs outside CI, in a venv of its own under `build/em` with the versions pinned in
`design/em_requirements.txt` (palace-solver 0.18.1.post5, gds2palace 0.9.2, gmsh 4.15.2, scikit-rf 2.3.0). Each
geometry is drawn by the kit's inductor2 PCell in KLayout, flattened, and meshed by gds2palace on its SG13G2
stack-up (SG13G2_FEM_200um.xml, shipped with gds2palace). The conductors are meshed as volumes (conductor model
solve_inside) at FEM order 2 with a 3 um mesh at the metal edges. A lumped via port stands on a PEC ground patch on
the epitaxial layer (SUBGND, 15 um below the pins) and reaches each PCell pin, which is on TopMetal1, or on TopMetal2
for a one-turn spiral. Palace runs on 6 MPI ranks, one job at a time, with exact solves at 9, 10 and 11 GHz and no
adaptive sweep. Its error estimator is skipped (Solver.Linear.EstimatorMaxIts = 0), since it takes about half of
each run.

The inductance of each port sheet (1.3 to 6.6 pH, from Terman's flat-strip expression) is taken out of Z11 and Z22
before the branches are formed. The series branch is -1/Y21 (L and R), and each end's shunt is Y11 + Y21 or
Y22 + Y12 (C and G). The record `design/sweeps/em_spirals.json` is generated and holds these at 9, 10 and 11 GHz,
with the cut count, mesh, tetrahedra, unknowns, wall time, ranks and peak memory of each run. No mesh, field or
Touchstone output is committed. `design/em_spirals.py --refresh` rebuilds the entries from the run folders
without solving.

The flow is checked on three cases, which `design/fit_spiral.py` prints. The octagon is IHP's measured 2-turn test
coil (w 12, s 3, d 200 um), the openEMS test case of the kit's repository. Volume conductors at a 3 um mesh read its
Q low, so its differential Q has no band. The single TopVia2 cuts are checked on lattice180's arm spiral at
0.5 GHz, where its series R is set beside R_dc and its six cuts.

| Check | Palace | Reference | Difference | Band | Result |
|---|---|---|---|---|---|
| octagon, differential L at 10 GHz | 2.001 nH | 1.92 nH measured | +4.2% | 10% | pass |
| octagon, Q with one end grounded | 13.45 | about 15 measured | -10.4% | 20% | pass |
| octagon, differential Q | 15.1 | 23 measured | -34% | none | |
| lattice90 input line (n 2, w 2, s 2.1, d 26.38), series L at 10 GHz, 3 um against 1.5 um mesh | 0.1962 nH | 0.1981 nH | -0.95% | 1% | pass |
| the same, series R | 6.779 ohm | 6.780 ohm | -0.02% | 5% | pass |
| lattice180 arm spiral (n 3, w 2, s 5, d 75.56), series R at 0.5 GHz | 12.59 ohm | R_dc 5.85 + six cuts 6.60 = 12.45 ohm | +1.1% | none | |

The mesh and the exact points were chosen on lattice45's L_x. At a 2 um mesh with the adaptive 8-12 GHz sweep it
took 529 s and 7.6 GB. At 3 um with three exact points its series L at 10 GHz moved by +0.28% (5.177 against
5.162 nH) and its series R by +1.5% (40.6 against 40.0 ohm). The runs:

| Run | Mesh (um) | Solves | Unknowns | Wall time | Peak memory (GB) |
|---|---|---|---|---|---|
| lattice45 former L_x, trial | 2 | 8, adaptive 8-12 GHz | 548818 | 529 s | 7.6 |
| lattice45 former L_x | 3 | 6, at 3 points | 363630 | 344 s | 4.9 |
| octagon | 3 | 6, at 3 points | 461632 | 257 s | 6.5 |
| lattice180 output line, the smallest | 3 | 6, at 3 points | 45832 | 26 s | 0.8 |
| lattice90 input line, half mesh | 1.5 | 6, at 3 points | 131662 | 71 s | 2.0 |
| first batch, 16 geometries | 3 | 6 each | | about 33 min in all | 6.5 at most |
| the whole record, 25 runs | 3 (one at 1.5) | 6 each | | 45 min in all | 6.5 at most |

`design/fit_spiral.py` (`make spiral-fit`) sets the coefficients by least squares, branch by branch, over the 23
geometries of the record at its 3 um mesh other than the octagon (the first batch of 15 and the 8 spirals of
lattice45's two re-solves). The octagon checks the flow and is left out of the
fit, since its 12 um track lies far from the design space. The series branch is fitted first at 9, 10 and 11 GHz,
L on its relative error and R at a third of that weight, and then each end's shunt on C and G. k_oxide is held at
its upper bound of three times the hand value, because the ends see the substrate through an oxide reactance of
about 300 ohm that the branch hardly shows.

| Coefficient | Scales | Value |
|---|---|---|
| k_sheet | current-sheet L | 0.8979 |
| k_feed | L of the feed pair | 0.0631 |
| k_across | capacitance across | 2.004 |
| k_ac | R_dc, at 10 GHz | 1.270 |
| k_oxide | oxide capacitance | 3.0 (upper bound) |
| k_substrate | substrate resistance | 1.895 |
| k_relaxation | substrate capacitance | 1.038 |

At 10 GHz the fitted expressions meet the EM series L within -0.7% to +12.9% on the port lines and -9.1% to +2.7%
on the arm spirals and arm candidates, and miss the one-turn 10 um candidate by -28.3%. The series R is within -37%
(the 6 um candidate) to +16%, and -52% on the one-turn candidate. The end shunts are met only within -61% to +76%
in C and -47% to +58% in G (*Design failures*, Shunt branch of the spiral model).

The EM puts about twice the hand capacitance across the large spirals. On lattice45's former L_x (n 3, s 8, d 193.29) it gives
20.1 fF across and an element L of 3.68 nH, where the hand model had 9.1 fF and 4.12 nH, so its series L at 10 GHz
is 5.18 nH against the hand model's 4.84 nH. The plot sets the model of lattice45's present L_x against its Palace
points, both on the fitted expressions and on its own EM elements as the cell carries them, with the physical R.

![lattice45 L_x, model and Palace](doc/spiral_lx.png)

Each spiral's bound comes from its cell's sensitivity (`design/spiral_bounds.py`, record
`design/sweeps/spiral_bounds.json`). A pair's series L is raised 2% and the cell run again at tt, code 2. The bound
is the error of series L at 10 GHz that moves the cell's 10 GHz step by a quarter of its trim unit, or its worst
loss over 9-11 GHz by 0.05 dB, whichever is smaller. The trim unit is half the step from code 1 to code 3. The arm
spirals come out at 0.26 to 0.98% and the port lines at 5.5 to 198%. No expression meets an arm spiral that closely,
so the arm spirals carry their own EM elements (L and capacitance across, fitted to their three EM points), and the
port lines run on the expressions.

The project row spiral_em_agreement on the spiral bench holds each cell spiral's series L at 10 GHz on the physical
model against the record, in units of its own bound, at 1 or less. A geometry without a record fails it, so a
changed spiral needs its EM run.

The candidate geometries and the octagon, with their physical Q at 10 GHz from the EM series branch:

| Geometry | Series L at 10 GHz (nH) | Q |
|---|---|---|
| n 2, w 6, s 8, d 220 | 2.175 | 15.05 |
| n 3, w 4, s 10, d 160 | 3.540 | 14.0 |
| n 1, w 10, d 40 | 0.104 | 9.9 |
| n 2, w 2, s 12, d 300 | 3.535 | 7.8 |
| octagon (n 2, w 12, s 3, d 200) | 1.958 | 17.1 |

## Layout

lattice45 is drawn by `layout/lattice45.tcl` with the kit's Magic device generators, and `make` builds
`build/layout/lattice45.gds` from it. The p and n halves are mirrored about the cell's axis, the two cross-overs
of the cross arms are drawn alike on TopMetal2, switch fingers share diffusion, and the RF nets run on TopMetal1
and TopMetal2. The eight RF nodes are pins on the core edge, where the spirals outside the core attach.

Ground. A vss stack of Metal1 to Metal3 runs along the axis between the halves, with vss pins on Metal3 at both
edges. Each switch's substrate ring is tied to it on two sides. `make vss-resistance` runs Magic's resistance
extraction on vss alone (`layout/vss_resistance.tcl`, output in `build/layout/vss/`) and prints each ring's
resistance to both pins. The figures below are from that run on the present drawing.

| Ring | Resistance to the pins (ohm) |
|---|---|
| S1p, S1n | 0.62 |
| S2p, S2n | 0.60 |
| S3p, S3n | 1.05 |
| S4p, S4n | 1.03 |
| trim legs ST0, ST1a, ST1b (both halves) | 1.13 to 1.15 |

Straps. At +10 dBm available in 100 ohm differential, the bench `switch_current` of `signoff/lattice45.toml`
(a 10 GHz AC run of cell45 on the extracted core, at tt on commit b5d66b0) gives 10.4 mA rms through S1 in
state B, 10.8 mA through S2 in state A, 2.9 mA through S4 in state B and 4.7 mA into the core's inp net in
state A, which bounds S3. The straps and columns are sized for these
currents against the current-density rules of the *SG13G2 Process Specification* (section 2.15).

| Switch | Fingers | Current (mA rms) | Finger Metal1 (limit 0.36 mA) | Metal2 column (limit 0.6 mA) | TopVia1 (limit 1.4 mA a via) |
|---|---|---|---|---|---|
| S1 | 30 x 5 um | 10.4 (state B) | 0.30 | 0.45 | 0.29 |
| S2 | 30 x 5 um | 10.8 (state A) | 0.31 | 0.46 | 0.30 |
| S3 | 16 x 1.25 um | 4.7 at most (state A) | 0.20 | 0.58 | 0.24 |
| S4 | 16 x 1.25 um | 2.9 (state B) | 0.12 | 0.36 | 0.15 |
| trim legs | 3 x 4.7 um | 1.0 at most | 0.31 | 0.36 | 0.25 |

Each figure is the switch's current shared over its fingers, the drain and source stripes and the vias under them
(55% of each series finger and 60% of each cross finger lies under its vias), and the worst stripe is given.

Fix-up. Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so `layout/gds_fixup.py` paints them
over each resistor's pSD. It fails unless every PolyRes shape then lies under EXTBlock and it painted as many rhigh
cells as the schematic netlist holds (20 in lattice45, with 4 rppd). The kit's density deck is not run on the cell
alone; it is run once on the assembled macro.

The cell is 131.2 x 83.5 um, 10955 um2, in the CI run on commit e00de24 (it was 8091 um2 before the spirals, with a
21.4 um C_s and 30 um cross switches).
`signoff run signoff/lattice45.toml` holds it to zero DRC errors in the kit's KLayout deck, an
LVS match, and the row lattice45_function on the capacitance-only extraction with its spirals on their model
(step error 0.53 deg at tt, 0.66 deg at slow_hot, 0.01 deg at slow_cold and 1.26 deg at fast_cold, against
11.25 deg, in the CI run on commit e00de24). Every row of `signoff/riblattice.toml` runs with lattice45 extracted and the other cells as
schematics.

![lattice45 as drawn](doc/lattice45_layout.png)

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, xschem, Magic, KLayout (and a Python
with its `klayout` module as `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME` and Python 3 with venv. It also needs `signoff`, the sign-off command installed on this machine, which
simulates the benches at every corner and judges each figure against the specification. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the open list in `signoff/pending`.

The two commands:

| Command | What it does |
|---|---|
| `make typical` | the main run: builds the Python environment, the netlists, the lattice45 layout and the sequencer views, then runs the sparam, supply, model and logic benches at tt; signoff prints each row as met or missed, and `benches/measured.py` names the rows on the open list and fails if a bench gave no figure |
| `bash .ci/run` | the test command that CI calls: installs what is missing, then `make check`, which runs the pytest suite and `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Other targets, each outside CI:

| Command | What it does |
|---|---|
| `make flow` | runs the sequencer through the stock OpenROAD flow in `build/flow` |
| `make crossings` | runs sparam, supply, model, idle and spiral at the four crossings of the specification's ranges, and settle at fast_hot_low (`doc/crossings.rst`) |
| `make bands` | runs the trim procedure on the model in three temperature bands at each process corner and writes `doc/bands.md` |
| `make em-spirals` | runs the cell spirals and the geometries of `design/em_spirals.toml` that the record lacks through Palace, in `build/em_spirals`, and updates `design/sweeps/em_spirals.json` (half a minute to six minutes a spiral on six ranks) |
| `make spiral-fit` | fits the spiral model's coefficients to the record and prints the flow checks and the spirals that must keep their own EM elements |
| `make vss-resistance` | the resistance of lattice45's vss from each switch ring to its pins |
| `make layout-plot` | the layout plot `doc/lattice45_layout.png` |

`signoff sim` judges every row at the corner that it is asked for, so `make typical` also prints trim_gain_own at
tt, where that row is not held; `signoff run` holds it at slow_hot, slow_cold and fast_cold only.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sparam | `benches/sparam.py`: production trim at 27 C and 1.2 V on the corner's process and mismatch sample, then a 4-port .sp of the eight states at the corner, mixed-mode in scikit-rf; the same procedure again at the corner's own temperature and supply; each cell alone with its port lines | phase_rms_trim_deg, phase_rms_untrim_deg and seed, phase_rms_trim_wide_deg, il_worst_db, amp_rms_db, s11_worst_db, s22_worst_db, the trim codes of both procedures, trim_departure_units, trim_gain_deg, trim_gain_held_deg, each bit's unit, each cell's Sdd11, Sdd22, loss and step at each code |
| supply | `benches/supply.py`: .sp of the eight states at 1.08 and 1.32 V, default codes | phase_shift_deg |
| settle | `benches/settle.sp`: transient of the whole circuit with the sequencer RTL in d_cosim, 10 GHz carrier, the word 0, 1, 3, 2, 6, 7, 5, 4, 0, 7 changed every 40 ns; `benches/settle_post.py` demodulates | settle_ns, states_half_lsb, states_quarter_lsb, flag_margin_ns |
| idle | `benches/idle.sp`: transient with the synthesised sequencer as kit standard cells, word held, clock running then stopped | supply_ua, supply_clocked_ua |
| p1db | `benches/p1db.sp`: stepped 10 GHz power in every state; `benches/p1db_post.py` | ip1db_dbm of the worst state |
| spiral | `benches/spiral.py`: every spiral of the three cell levels alone on its model and against the Palace record, and each arm with its leads and its off switch across it | each spiral's L, Q, self-resonance, outer size, Wheeler estimate and the PCell's lEstim; its series L, R and Q at 10 GHz and shunt C beside the record's, and em_agreement, the worst series-L error in units of its bound; each arm's resonance and arm_resonance_ghz, the least |
| model | `benches/model.py`: tables of each cell in state A, state B and BREAK at every code (`benches/tables.py`), made at the corner's own temperature and supply and at 27 C and 1.2 V; `benches/model_tb.sv` runs the trim procedure and the real-number model in Icarus on both; the transistor cascade at 10 GHz at the codes chosen on the corner's own tables | agreement_deg, trim_gain_deg, trim_gain_held_deg, state_diff_deg, each bit's trim_slope, the codes, the model's and the transistors' rms |
| logic | `benches/logic.py`: tables at tt, then the self-checking testbench `benches/logic_tb.sv` around the sequencer and the model, and the reset test `benches/reset_tb.sv`, in Icarus | failures, unknown_outputs |
| flow | `benches/flow.py`: the stock OpenROAD flow on the sequencer, `flow/config.mk` | violations, setup and hold slack at the slow and fast corners |
| cell45 | `benches/cell45.sp`, in `signoff/lattice45.toml`: lattice45 with its arm spirals and port lines in both states at code 2 | step_error_deg at 10 GHz |
| switch_current | `benches/switch_current.sp`, in `signoff/lattice45.toml`: cell45 in both states at +10 dBm available, 10 GHz | rms current into the core's buses that feed S1, S2, S3 and S4 |
| bands | `benches/bands.py`, in `design/bands.toml` outside CI: tables at the centre and both ends of three temperature bands at 1.2 V, the procedure at each centre and at 27 C | each band's codes and its 9-11 GHz rms at both ends with its own codes and with the 27 C codes |

The measurement code is the `measure` package (mixed-mode conversion, phase and amplitude error, worst picks,
trim code choice, demodulation, compression, the spiral and arm figures) with its tests in `tests/`.

## Planted faults and open items

Four planted faults are [[fault]] entries of the sign-off, each a patch applied to a copy of the project:

| Fault | Patch | Caught by |
|---|---|---|
| the bias resistor of rf_in_p returned to vdd | `tests/faults/port_bias_to_vdd.patch` | static_current |
| the trim bank of lattice90 across L_s in place of C_s | `tests/faults/trim_bank_across_ls.patch` (schematic) | trim_slope_90, whose sign flips |
| the gate resistors of S3p and S3n on the en_b driver | `tests/faults/gate_res_other_enable.patch` (layout script) | LVS of `signoff/lattice45.toml` |
| a sequencer that makes on the breaking edge | `tests/faults/make_on_breaking_edge.patch` | logic_bench |

The trim bank fault is placed in lattice90, whose 12 fF unit dominates the parts of its legs that stay when the
bank moves. With the bank across L_s it loads the series arm in state A and is shorted in state B, so a higher
code gives a larger step. trim_lowers_error alone could not catch it, since the procedure then still finds a
better code.

The open list `signoff/pending` holds every row that is measured and missed, with its best figure and reason: the
per-cell return-loss rows of lattice45 and lattice90, which are the project's own budget and not the
specification's, and the rows missed at the crossings of the specification's ranges (`doc/crossings.rst`). It also
holds what is not built yet: lattice90, lattice180 and the rail filter are schematics, so their locked rows
(`signoff/lattice90.limits.toml`, `lattice180.limits.toml`, `rail_filter.limits.toml`) have no configuration to run
in, and neither has the assembled macro's row (`signoff/riblattice_macro.limits.toml`). The planted fault on a newly
drawn block comes with that block.

## Documents

- `doc/design_review.rst`: the review findings on the plan and the test or run that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/sequencer.rst`: the sequencer's states, reset and co-simulation interface.
- `doc/crossings.rst`: the runs at the crossings of the specification's ranges.
- `doc/datasheet.md`: the datasheet, with the model's use and the limits of the models.
- `doc/bands.md`: the trim codes by temperature band, made by `make bands`.

References are cited by title: *A Novel Symmetric Lattice-Based Wideband-Wide Phase Range Digital Phase Shifter
Design* (thesis), sections 5.2.2 to 5.4 for the arm equations with Coff absorbed and the uneven split; D.-W. Kang
and S. Hong, *A 4-Bit CMOS Phase Shifter Using Distributed Active Switches*, IEEE Transactions on Microwave
Theory and Techniques, 2007, for how rms phase error is reported.
