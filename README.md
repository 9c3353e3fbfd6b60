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

Every figure below is from the CI run on commit 7978008: `bash .ci/run` on a clean clone of that commit with an
empty HOME, on 2026-12-22 on 8 cores. The documents commit that follows it changes documents, plots and the open
list's text only. In that run the pytest suite passed (621 tests), `signoff run signoff/lattice45.toml` ended
SIGNOFF PASS and `signoff run signoff/riblattice.toml` ended SIGNOFF OPEN, with only rows of the open list failing
(cell45_sdd11, cell45_sdd22, cell90_sdd22 and cell45_supply) and every planted fault caught. The whole `.ci/run`
took 12 minutes 4 seconds, of which the riblattice benches took 573 s. `make crossings` and `make bands` ran on
commit d4438bc, before the supply legs, and were not run again; `make em-spirals` made the record that the cells
carry. `make vss-resistance` ran on the present drawing; the switch_current bench, which no row uses, was not run
again, and the figures taken from it name their own run.

Every cell spiral runs on its own EM elements at the stated Q of 15, except in loss_physical_excess. The cascade rows
simulate lattice45 extracted from its layout (capacitance only) and lattice90, lattice180, the rail filter and the
sequencer's kit cells as schematics, which signoff labels "schematic". The model rows come from the real-number
model on cell tables made in the same run, the logic rows from the RTL in Icarus and the flow rows from the stock
flow's routed netlist. The corners are those of the specification: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C,
passives wcs), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). phase_error_rms_mismatch
is the worst of eight fixed-seed mismatch samples at tt, and trim_lowers_error the worst of three samples at each of
its corners. The table was made from that run by `doc/results.py`. The logic and flow rows are printed once and
stand in the tt column; the flow's own slow and fast corners are in the row names.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
|---|---|---|---|---|---|---|
| phase_error_rms | <= 8 deg | 2.54 | 2.23 | 2.48 | 2.62 | met |
| phase_error_rms_mismatch | <= 8 deg | 2.56 (8 samples) |  |  |  | met |
| insertion_loss_worst | <= 10 dB | 5.32 | 6.06 | 5.55 | 4.96 | met |
| amplitude_error_rms | <= 1.2 dB | 0.4 | 0.464 | 0.443 | 0.352 | met |
| s11_worst | <= -9 dB | -10.6 | -11.1 | -11.3 | -10.2 | met |
| s22_worst | <= -9 dB | -13.9 | -14.3 | -14.3 | -13.5 | met |
| supply_phase_shift | <= 1 deg | 0.389 | 0.461 | 0.355 | 0.36 | met |
| settling | <= 20 ns | 9.49 | 10.3 | 10.8 | 9.03 | met |
| static_current | <= 5 uA | 1.04 |  |  |  | met |
| function_typical | >= 8 | 8 |  |  |  | met |
| function | >= 8 | 8 | 8 | 8 | 8 | met |
| model_agreement | <= 2 deg | 0.00885 | 0.00394 | 0.00195 | 0.00348 | met |
| trim_lowers_error | >= 0.1 deg |  | 0.245 (3 samples) | 0.625 (3 samples) | 0.211 (3 samples) | met |
| logic_bench | <= 0 | 0 |  |  |  | met |
| logic_reset | <= 0 | 0 |  |  |  | met |
| flow_violations | <= 0 | 0 |  |  |  | met |
| flow_setup_slow | >= 0 ns | 0.721 |  |  |  | met |
| flow_hold_slow | >= 0 ns | 0.182 |  |  |  | met |
| flow_setup_fast | >= 0 ns | 1.6 |  |  |  | met |
| flow_hold_fast | >= 0 ns | 0.0669 |  |  |  | met |
| input_p1db | >= 0 dBm | 10.5 |  |  |  | stretch, met |
| phase_error_rms_wide | <= 10 deg | 5.53 | 5.02 | 5.36 | 5.57 | stretch, met |
| cell45_sdd11 | <= -20 dB | -11.7 | -10.6 | -11.2 | -12.7 | missed, pending |
| cell45_sdd22 | <= -20 dB | -11.8 | -11 | -11.6 | -12.8 | missed, pending |
| cell90_sdd11 | <= -20 dB | -21.1 | -21.1 | -21.6 | -20.2 | met |
| cell90_sdd22 | <= -20 dB | -23.2 | -22.1 | -22.8 | -19.7 | missed, pending |
| cell180_sdd11 | <= -20 dB | -26.2 | -22.3 | -22.5 | -25.6 | met |
| cell180_sdd22 | <= -20 dB | -24.3 | -24.1 | -25.4 | -22.2 | met |
| flag_margin | >= 0 ns | 10.5 | 9.75 | 9.27 | 11 | met |
| trim_binary | <= 0.5 unit | 0.236 | 0.236 | 0.236 | 0.236 | met |
| trim_gain_own | >= 0.1 deg |  | 0.541 | 0.703 | 0.205 | met |
| model_state_agreement | <= 0.5 deg | 0.0152 | 0.0262 | 0.0209 | 0.0279 | met |
| trim_slope_45 | >= -0.95 and <= -0.35 deg | -0.894 | -0.946 | -0.914 | -0.831 | met |
| trim_slope_90 | >= -0.95 and <= -0.35 deg | -0.716 | -0.584 | -0.628 | -0.792 | met |
| trim_slope_180 | >= -0.5 and <= -0.15 deg | -0.308 | -0.299 | -0.297 | -0.313 | met |
| arm_resonance | >= 16.5 GHz | 16.7 | 16.8 | 16.7 | 16.6 | met |
| spiral_em_agreement | <= 1 bound | 0.0837 | 0.0777 | 0.192 | 0.192 | met |
| spiral_q_physical | >= 15 | 18.8 | 15.4 | 25.2 | 25.2 | met |
| loss_physical_excess | <= 0.1 dB | -0.405 | -0.14 | -0.716 | -0.709 | met |
| cell45_supply | <= 0.3 deg | 0.373 | 0.534 | 0.474 | 0.272 | missed, pending |
| cell90_supply | <= 0.3 deg | 0.066 | 0.144 | 0.0904 | 0.058 | met |
| cell180_supply | <= 0.3 deg | 0.0284 | 0.0388 | 0.034 | 0.0221 | met |

The cascade meets every binding row of the specification at every corner and over the eight mismatch samples. The
phase shift of any state over the driver supply, taken relative to word 0 with the codes that production chooses at
27 C and 1.2 V held, is 0.36 to 0.46 deg (1.29 deg at slow_hot before lattice45 and lattice90 took their supply
legs). S11 has the least margin among the binding rows, -10.2 dB at fast_cold against -9 dB (-9.9 dB before), and
trim_slope_45 reads -0.946 deg a code at slow_hot against its -0.95 bound. Against the previous documented run
(commit 0c23f5a), the rms phase error after trim went from 2.18-2.79 to 2.23-2.62 deg over the corners, the worst
loss from 5.63 to 6.06 dB and the amplitude error from 0.36 to 0.46 dB. lattice45's own match is -10.6 to -12.8 dB, and the reflections between the
cells move the combined states away from the bits' own steps, which the bit-by-bit trim cannot take out.

Every spiral's physical Q at 10 GHz is 15.4 or more at 85 C (lattice45's L_x is the least) and 18.8 or more at
27 C. With every spiral on its physical R the cascade loses 4.92 dB at tt in its worst state against 5.32 dB at the
stated Q, and 0.14 to 0.72 dB less than at the stated Q at every corner (loss_physical_excess). The least arm
resonance is 16.57 GHz at fast_cold. The worst series-L error of a cell spiral against the EM record is 0.19 of its
own bound, since every cell spiral carries its own elements.

The model's rms phase error at 10 GHz agrees with the transistor cascade's within 0.01 deg at the nominal seed, and
no state differs by more than 0.028 deg. On the model, the trim procedure at each corner's own conditions lowers the
10 GHz error by at least 0.25, 0.63 and 0.21 deg over the samples at slow_hot, slow_cold and fast_cold. The logic
bench finds no failed check, the reset test no unknown output, and the stock flow routes the sequencer with no
violation and a worst slack of 0.07 ns (hold at the fast corner).

The figures of the sparam bench at tt on four inductor models are set side by side below. The first model is a
lumped L with a series resistance for Q = 15 and 3 fF between its leads, run on commit 76a8932 with the per-cell loss
print added. The hand spiral model is the pi model before its expressions were fitted to the field solver, from the
run on commit 54f0a9a. The fitted spiral model with EM arms is from the CI run on commit e00de24, with 2 um spirals.
The last column is the CI run on commit 0c23f5a, before the supply legs, with the spirals drawn for the stated Q, every spiral on its own EM elements and the
arms' leads as pairs.

| Figure at tt | First model (76a8932) | Hand spiral model (54f0a9a) | Fitted spiral model, EM arms (e00de24) | Spirals for Q 15 (0c23f5a) |
|---|---|---|---|---|
| loss of lattice45 alone, worst state, 9-11 GHz | 1.42 dB | 1.40 dB | 1.71 dB | 1.94 dB |
| loss of lattice90 alone | 1.48 dB | 1.46 dB | 1.46 dB | 1.57 dB |
| loss of lattice180 alone | 1.55 dB | 1.58 dB | 1.58 dB | 1.63 dB |
| worst-state loss of the cascade | 4.31 dB | 4.38 dB | 4.73 dB | 5.15 dB |
| the same, every spiral on its physical R |  |  |  | 4.76 dB |
| rms phase error after trim, 9-11 GHz | 0.84 deg | 0.64 deg | 1.96 deg | 2.25 deg |
| rms phase error at the default codes | 0.84 deg | 0.64 deg | 1.96 deg | 2.25 deg |
| S11, worst state | -19.2 dB | -18.2 dB | -12.5 dB | -10.3 dB |

The per-cell return-loss rows are the project's own budget of -20 dB for each cell alone. lattice45 misses it at
both ports at every corner, and lattice90 at its output at fast_cold (-19.7 dB). cell45_supply misses its 0.3 deg at
tt, slow_hot (0.53 deg) and slow_cold after three recorded attempts (Supply). These rows stay on the open list
(`doc/failures.rst`). trim_binary and trim_gain_own are project rows on the trim bank, from the transistors: each
code step is one unit within 0.24 unit, and the production procedure at the corner's own temperature and supply
lowers the 10 GHz rms phase error of the cascade by 0.54, 0.70 and 0.21 deg at slow_hot, slow_cold and fast_cold.
The trim slope rows hold each bit's step per code, both words at that code, between bounds around its design
value. Input P1dB is 10.5 dBm in the worst state. The static current is 1.04 uA with the clock stopped, from the
idle bench of the same run.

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
inner node is biased to vss by a short rhigh, and the nfet's gate sits behind an rhigh sized for R_g C_g of 1 ns,
which floats it at RF.
The bank is shorted in state A, so it moves mainly the leading phase (the drawn lattice45's legs also move state A a
little, which the procedure takes in by measuring word 0 at each code). A higher code gives a smaller step.
Beside the bank, each half carries a supply leg of the same form whose gate is on en_b, so it is closed in state B
(lattice45: a 28 x 11 um cap_cmim behind the trim unit's switch; lattice90: two copies of its trim unit's leg). Its
share of the series capacitance grows as vdd_drv raises its gate drive, which holds the step where the falling Ron
of the closed switches would raise it (Design, Supply). The default code is 2, and the banks of lattice45 and lattice90 put the
typical ideal step between codes 1 and 2, so that their range covers the process spread at 27 C (Design).

The production procedure sets each bit in turn from word 0, measures its phase step at 10 GHz at each code, with
word 0 taken at the same code, and keeps the code nearest the ideal step. In production it runs at 27 C and 1.2 V,
and the codes are then held over temperature and supply. The trim pins are static inputs, so a system may also run
the procedure at its own temperature and supply, or store a code set per temperature band. Each band's set is the one of the 64 with the least 9-11 GHz rms on the model at the worse end of the band, and
the datasheet gives the sets of three bands at each process corner beside the 27 C set (`make bands`).

## Design

The cells are sized with junction capacitance in (the kit computes junction areas when as = 0) and every spiral on
its own EM elements. Capacitances include the Coff of the switch across them, so the drawn cap_cmim is smaller by
that Coff. Switches are sg13_lv_nmos with L = 0.13 um in 5 um fingers, except lattice45's cross switches in 1.25 um
fingers. The split of each cell is uneven, as the specification requires, and lattice180 is exact by symmetry for
any split.

| Cell | L_s (nH) | C_s drawn (um square) | L_x (nH) | C_x drawn (um square) | S1/S2/S3/S4 (um) | Trim unit (um square) | Port lines in/out (nH) |
|---|---|---|---|---|---|---|---|
| lattice45 | 0.285 | 22.37 | 2.397 | none (S4's Coff) | 150/150/20/20 | 11.00 | 0.231/0.231 |
| lattice90 | 0.894 | 16.50 | 2.967 | 5.71 | 150/150/40/40 | 3.95 | 0.231/0.398 |
| lattice180 | 1.477 | 9.66 | 1.477 | 9.83 | 70/70/70/70 | 1.15 | 0.273/0.231 |

The inductances are each spiral's series element from the field solver, with the capacitance across it as an
element of its own (see Spirals). lattice90 keeps a balancing C_B of 1.58 um on its cross mid node. lattice45's
C_B went to the kit's least cap_cmim in the solve and did nothing there (0.02 deg of step, 0.05 to 0.14 dB of
match), so it was removed.

Leads. Each arm spiral reaches the core's pins through a lead pair in `spice/cellNN.spice`: two 4 um TopMetal2
tracks, 4 um apart and 40 um long, as `leadpair` of `spice/spiral.lib` (each track's strip self-inductance and R,
their mutual inductance, the capacitance between them and of each to the substrate). One track of L_x's pair then
crosses the core to mxp as a plain 1 nH/mm inductance (127 um in lattice45, 114 um in lattice90), and so do both
arms' in lattice180, which are drawn alike. The core buses stay lumped at the middle of the devices that each feeds
(50, 25 and 30 pH). lattice45's lengths are from its drawing, and lattice90's and lattice180's are estimated from the
same floorplan until those cores are drawn; lattice45's buses were not measured again when the supply leg widened
its core by 12.5 um.

Each cell was solved again by `design/solve_cells.py`: its arm spirals, port lines and arm capacitors by least
squares on the step over 9, 10 and 11 GHz, the match of both states and their loss difference, with each arm's
resonance held above 17 GHz. lattice90 and lattice180 are solved on their schematics and lattice45 on its
extraction. Each role keeps its spiral's family (turns, width and spacing) and the solve moves its inner diameter.
While a spiral moves, the ratios of its EM elements to its expressions at the recorded geometry stand in for the EM
at the new one, and the new geometry then gets its own Palace run. With `--hold-spirals` it keeps every spiral and
solves the capacitors alone. Every cell was solved with its spirals moving, the new spirals were run through
Palace, and the capacitors were solved last with the spirals held. The records are in `design/sweeps/solve_*.json`.
Since then the supply legs were added (Supply) and C_s of lattice45 and lattice90 was centred again by
`design/center_trim.py` with the spirals held, after lattice45's L_x track was measured again on the wider core. lattice45's C_x is the Coff of S4 alone, since the least cap_cmim
that passes DRC beside its strap (1.7 um) cost 0.6 dB of the cell's match.

Trim range. Production chooses the codes at 27 C and 1.2 V, so the bank's range is set from each step's spread
over the corners' processes there, and `design/center_trim.py spread` prints the spread at each corner's own
temperature and supply beside it (`design/sweeps/spread.json`). The bank reaches three units, so half a unit to
spare at both ends asks a unit of at least half the spread. The spare is how far code 3 lies below and code 0 above
the ideal step at the worst process corner, in units:

| Cell | Code-2 spread at 27 C, 1.2 V (deg) | At the corners' own conditions (deg) | Unit (deg a code) | Spare below, above (units) |
|---|---|---|---|---|
| lattice45 | -1.28 to +0.62 | -1.56 to +0.81 | 0.84 to 0.86 | 0.08 (fast), 0.70 (slow) |
| lattice90 | -0.96 to +0.29 | -1.12 to +0.19 | 0.69 to 0.80 | 0.57 (fast), 0.67 (slow) |
| lattice180 | +0.04 (0.002 wide) | +0.03 to +0.08 | 0.35 | 0.85 (all), 2.14 (all) |

Covering lattice45's spread with half a unit to spare at both ends would need a unit of about 1.1 deg, past the
-0.95 deg a code of the slope row, so its unit is 11 um (0.84 to 0.86 deg a code at 27 C) and code 2 sits below the
ideal step at tt, where the ideal step lies between codes 1 and 2 (`design/center_trim.py`, OFFSET). Its L_s was
set earlier so that the production procedure at its own conditions lowers the 10 GHz rms at both slow_cold and
fast_cold (the row trim_lowers_error): the 45 degree step in the cascade's combined states sits a few tenths of a
degree above the bit's own step, because of the reflections between the cells. The figures in the table come from
the `spread` run on commit e2ca31f (the cascade at 10 GHz with lattice45 extracted and the other cells as
schematics, nominal sample), kept in `design/sweeps/spread.json`. Before the supply legs, lattice45's unit was
0.66 to 0.77 deg a code over the corners.

Gate resistors. Each switch's gate rhigh is sized for R_g C_g of 1.0 ns at tt on its on-state gate capacitance,
which keeps four time constants inside the settle budget at slow_cold; the figure is in each resistor's note. A
larger R_g shunts the switch node less, which at tt on the design of the time lowered the cascade's worst loss from
4.63 to 4.31 dB and lengthened the settling from 9.17 to 9.44 ns. lattice90's and lattice180's trim gates stop at
44 and 60 um of rhigh (0.68 and 0.39 ns), where the resistor's own capacitance would slow the gate more than the
time constant says. Each port node has an rppd of about 20 kohm to vss, and each macro pin one more, so a port sees
10 kohm. The rail filter is an rppd of 730 ohm and ten 70 x 70 um cap_cmim (73.6 pF), which holds R_f C_g <= 2 ns,
C_f >= 20 C_g and R_f C_f >= 40 ns at the worst passive corner.

Supply. A closed switch leaves a reactance of about Ron^2/X across the element that it shorts, capacitive in state
A (S2 across C_s) and inductive in state B (S1 across L_s), and S4's Ron sits in the cross arm of state B. As the
driver supply rises, Ron falls and the two states move apart, so each cell's step grows with vdd_drv: lattice45 alone
by 1.04 deg at code 0 at slow_hot without its supply leg. A closed trim leg works the other way, since its share of
the series capacitance grows as its Ron falls, and the supply leg is such a leg closed in every state B. The project
rows cell45_supply, cell90_supply and cell180_supply hold the change of each cell's step over 1.08-1.32 V and
9-11 GHz at every code at 0.3 deg. `design/supply_legs.py` sweeps lattice45's leg on its extraction at slow_hot,
with C_s centred again for each (`design/sweeps/supply_legs.json`, run on commit e2ca31f):

| lattice45's supply leg | Step change at codes 0 to 3 (deg) | Match at tt (dB) | Unit (deg a code) |
|---|---|---|---|
| none (the drawn cell without its legs) | 1.04, 0.92, 0.86, 0.83 | -12.3 | 0.79 |
| drawn, 28 x 11 um behind 14 um | 0.42, 0.45, 0.50, 0.55 | -11.6 | 0.90 |
| cap x1.4 | 0.32, 0.38, 0.45, 0.51 | -11.6 | 0.91 |
| switch x0.67 | 0.61, 0.58, 0.59, 0.62 | -11.7 | 0.89 |
| cap x1.4, switch x1.5 | 0.11, 0.24, 0.36, 0.45 | -11.5 | 0.92 |

A larger leg no longer fits the trim row and brings the unit near the slope row's 0.95 deg a code, and two legs a
half beside the 1.7 um C_x took the cascade's S11 at fast_cold to -8.7 dB (`doc/failures.rst`). So lattice45's
step still moves 0.53 deg at slow_hot in the CI run against its 0.3 deg budget, and cell45_supply stays on the open list, while
the specification's supply row holds the cascade's phase shift within 0.5 deg.

The schematics in `xschem/` and the SPICE levels in `spice/` are the sources, edited by hand: each lattice cell's
four arm spirals, port lines and lead pairs sit in one level, which `spice/riblattice_rf.spice` and the per-cell
runs of the sparam bench both use. The scripts in `design/` print values and keep their records in
`design/sweeps/`. `size_cells.py`, `junction_check.py` and the records `lattice45.json`, `lattice90.json`,
`lattice180.json`, `sizes.json` and `junctions.json` are the first sizing on the lumped inductor of
`spice/inductor.lib`, kept as the record of the split and width sweeps and of the match attempts in
`design/sweeps/attempts/`.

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
  nine at 6 um. A one-turn spiral has none. The physical R rises with temperature at TopMetal2's 3800 ppm/K
  (*SG13G2 Process Specification*, rev. 1.2, section 2.13); the specification gives no coefficient for the
  TopVia2 cuts, so they take the metal's.
- The stated series R is 2 pi f0 L / 15, which gives the Q of 15 at 10 GHz that the specification states for the
  lattice's inductors, at every temperature. The parameter physical selects it at 0, the default, and the physical
  R at 1; `.param spiral_physical = 1` after the library does the same for every spiral of a deck. Every row runs
  at the stated R except loss_physical_excess.
- The capacitance across the spiral is k_across times the turn-to-turn and cross-under capacitance, each gap
  weighted by the square of its share of the voltage in a symmetric spiral.
- At each end, half the oxide capacitance of the tracks to the substrate with fringe (*Simple Formulas for Two- and
  Three-Dimensional Capacitances*, IEEE Transactions on Electron Devices, 1983), times k_oxide, is in series with
  the substrate's spreading resistance (times k_substrate) and its capacitance (times k_relaxation).

Every spiral of the cells carries its own EM elements on its line in `spice/cell45.spice`, `cell90.spice` and
`cell180.spice`, fitted to its three EM points by `design/fit_spiral.py`: l_em and c_em (series L and capacitance
across), r_em (the physical series R at 27 C) and cox_em, rsub_em and csub_em (both ends). The expressions miss the
wide spirals' R by up to half and their ends by more, and the cells need their arms within a fraction of a percent,
so the expressions serve only to choose and move a geometry.

The physical Q. A 2 x 3 um TopMetal2 track at 10 GHz (skin depth 0.91 um) conducts round its whole perimeter, so
the one-face skin expression, which gave the earlier "skin-effect Q" of 2.6 to 6.5, does not apply to it. What held
the 2 um spirals to a physical Q of 1.8 to 10 was the PCell's single TopVia2 cut at each connection, their feed
and, on the large coils, the capacitance across. The geometries were therefore chosen again for a physical Q of at
least 15 at 85 C, which asks about 18.3 at 27 C. The lines and the small arm spirals take one 24 um turn, which has
no cuts; narrower single turns of 6 to 16 um stayed at Q 8.8 to 17.4 in the field solver, and a 24 um turn at the
PCell's least diameter (121 um) gives 0.231 nH at Q 19.6. lattice45's L_x takes two 9 um turns, lattice90's three
6 um turns at 10 um spacing and lattice180's arms two 10 um turns. A wider spacing does not lower the capacitance
across a wide spiral (*Design failures*).

The physical Q is wL/R of each spiral's series element at 10 GHz, from the EM record's series branch with the
capacitance across taken out as its own element, and R taken to the corner's temperature. The spiral bench prints it
and the project row spiral_q_physical holds the least of them at 15 or more at every corner. The project row
loss_physical_excess holds the cascade's worst-state loss over 9-11 GHz with every spiral's physical R, less its
loss at the stated Q, at 0.1 dB or less. The table gives each cell spiral's elements from the record
(`design/sweeps/em_spirals.json`):

| Spiral | Turns | w (um) | s (um) | d (um) | Outer (um) | Cuts | L (nH) | C across (fF) | Physical R, 27 C (ohm) | Stated R, Q = 15 (ohm) | Physical Q, 27 C | Physical Q, 85 C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lattice45 port line in | 1 | 24 | 2.1 | 120.98 | 169.0 | 0 | 0.231 | 0.1 | 0.743 | 0.970 | 19.6 | 16.0 |
| lattice45 port line out | 1 | 24 | 2.1 | 120.98 | 169.0 | 0 | 0.231 | 0.1 | 0.743 | 0.970 | 19.6 | 16.0 |
| lattice45 L_s | 1 | 24 | 2.1 | 146 | 194.0 | 0 | 0.285 | 3.2 | 0.869 | 1.195 | 20.6 | 16.9 |
| lattice45 L_x | 2 | 9 | 10 | 285.48 | 341.5 | 64 | 2.397 | 21.8 | 8.012 | 10.039 | 18.8 | 15.4 |
| lattice90 port line in | 1 | 24 | 2.1 | 120.98 | 169.0 | 0 | 0.231 | 0.1 | 0.743 | 0.970 | 19.6 | 16.0 |
| lattice90 port line out | 1 | 24 | 2.1 | 196.47 | 244.5 | 0 | 0.398 | 7.1 | 1.161 | 1.668 | 21.6 | 17.7 |
| lattice90 L_s | 1 | 24 | 2.1 | 403.67 | 451.7 | 0 | 0.894 | 14.0 | 2.983 | 3.743 | 18.8 | 15.4 |
| lattice90 L_x | 3 | 6 | 10 | 170.82 | 246.8 | 54 | 2.967 | 20.9 | 8.719 | 12.430 | 21.4 | 17.5 |
| lattice180 port line in | 1 | 24 | 2.1 | 140.33 | 188.3 | 0 | 0.273 | 2.6 | 0.840 | 1.142 | 20.4 | 16.7 |
| lattice180 port line out | 1 | 24 | 2.1 | 120.98 | 169.0 | 0 | 0.231 | 0.1 | 0.743 | 0.970 | 19.6 | 16.0 |
| lattice180 L_s, L_x | 2 | 10 | 10 | 186.84 | 246.8 | 100 | 1.477 | 16.1 | 4.690 | 6.187 | 19.8 | 16.2 |

Every spiral's physical R lies under its stated R, so the cascade loses less on the physical R than at Q = 15
(Results). lattice90's L_s, a single turn of 452 um outside, is the largest; it is a single turn because the
two-turn 6 um candidate near its value reached only Q 13.5.

In the cell each arm spiral sits across its off switch, and the project row `arm_resonance` holds the parallel
resonance of each arm (spiral and lead pair, the off switch with its gate behind its own rhigh, and the extracted
coupling) at 16.5 GHz or more.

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

The PCell draws its least inner diameter in place of a smaller one and says nothing, so `design/em_spirals.py`
refuses a geometry under it; three entries first recorded under a smaller diameter were relabelled to the one drawn
(*Design failures*).

The flow is checked on four cases, which `design/fit_spiral.py` prints. The octagon is IHP's measured 2-turn test
coil (w 12, s 3, d 200 um), the openEMS test case of the kit's repository. Volume conductors at a 3 um mesh read its
Q low, so its differential Q has no band. The mesh is checked at half its size on a 2 um spiral and on a 12 um
single turn, where the current crowds into 0.9 um at each face. The single TopVia2 cuts are checked on a 2 um
three-turn spiral at 0.5 GHz, where its series R is set beside R_dc and its six cuts.

| Check | Palace | Reference | Difference | Band | Result |
|---|---|---|---|---|---|
| octagon, differential L at 10 GHz | 2.001 nH | 1.92 nH measured | +4.2% | 10% | pass |
| octagon, Q with one end grounded | 13.45 | about 15 measured | -10.4% | 20% | pass |
| octagon, differential Q | 15.1 | 23 measured | -34% | none | |
| 2 um line (n 2, w 2, s 2.1, d 26.38), series L at 10 GHz, 3 um against 1.5 um mesh | 0.1962 nH | 0.1981 nH | -0.95% | 1% | pass |
| the same, series R | 6.779 ohm | 6.780 ohm | -0.02% | 5% | pass |
| 12 um single turn (d 160), series L at 10 GHz, 3 um against 1.5 um mesh | 0.3579 nH | 0.3595 nH | -0.47% | 1% | pass |
| the same, series R | 1.383 ohm | 1.334 ohm | +3.6% | 5% | pass |
| 2 um three-turn spiral (s 5, d 75.56), series R at 0.5 GHz | 12.59 ohm | R_dc 5.85 + six cuts 6.60 = 12.45 ohm | +1.1% | none | |

The mesh and the exact points were chosen on a 2 um L_x of lattice45's earlier design. At a 2 um mesh with the
adaptive 8-12 GHz sweep it took 529 s and 7.6 GB. At 3 um with three exact points its series L at 10 GHz moved by
+0.28% (5.177 against 5.162 nH) and its series R by +1.5% (40.6 against 40.0 ohm). The record now holds 56 runs,
which took 149 minutes in all, from 26 s (a 2 um single turn) to 369 s (lattice45's L_x), with 7.9 GB at most.

`design/fit_spiral.py` (`make spiral-fit`) sets the coefficients by least squares, branch by branch, over the 50
geometries of the record at its 3 um mesh other than the octagon. The series branch is fitted first at 9, 10 and
11 GHz, L on its relative error and R at a third of that weight, and then each end's shunt on C and G. k_oxide is
held at its upper bound of three times the hand value, because the ends see the substrate through an oxide
reactance of about 300 ohm that the branch hardly shows. With the wide tracks in the fit, k_ac rose to 1.87 and
k_feed went to zero.

| Coefficient | Scales | Value |
|---|---|---|
| k_sheet | current-sheet L | 0.9019 |
| k_feed | L of the feed pair | 0 |
| k_across | capacitance across | 1.850 |
| k_ac | R_dc, at 10 GHz | 1.870 |
| k_oxide | oxide capacitance | 3.0 (upper bound) |
| k_substrate | substrate resistance | 2.348 |
| k_relaxation | substrate capacitance | 1.028 |

A single k_ac cannot meet both the 2 um tracks, whose R_ac is about 1.27 R_dc, and the 8 to 24 um tracks, where the
current crowds to the edges and the EM R is up to twice the expressions' on the one-factor fit, and the end shunts
are met only roughly (*Design failures*, Shunt branch of the spiral model). This is why every cell spiral carries
its own EM elements.

Each spiral's bound comes from its cell's sensitivity (`design/spiral_bounds.py`, record
`design/sweeps/spiral_bounds.json`). A pair's series L is raised 2% and the cell run again at tt, code 2. The bound
is the error of series L at 10 GHz that moves the cell's 10 GHz step by a quarter of its trim unit, or its worst
loss over 9-11 GHz by 0.05 dB, whichever is smaller. The trim unit is half the step from code 1 to code 3. The arm
spirals come out at 0.28 to 0.68% and the port lines at 6.7 to 61%. The project row spiral_em_agreement on the spiral
bench holds each cell spiral's series L at 10 GHz on the physical model against the record, in units of its own
bound, at 1 or less. A geometry without a record fails it, so a changed spiral needs its EM run.

The geometries tried for the stated Q, in three rounds, with the element L and the physical Q at 10 GHz from the EM
series branch (R at 27 C and at 85 C):

| Round | Geometry | L (nH) | C across (fF) | Q, 27 C | Q, 85 C |
|---|---|---|---|---|---|
| first | n 1, w 6, d 60 | 0.127 | 0 | 8.8 | 7.2 |
| first | n 1, w 8, d 80 | 0.169 | 0 | 11.1 | 9.1 |
| first | n 1, w 10, d 120 | 0.262 | 0 | 14.0 | 11.4 |
| first | n 1, w 12, d 160 | 0.357 | 2.0 | 16.5 | 13.5 |
| first | n 2, w 6, s 6, d 100 | 0.789 | 8.1 | 13.5 | 11.1 |
| first | n 2, w 8, s 8, d 150 | 1.196 | 12.8 | 17.9 | 14.6 |
| first | n 2, w 8, s 10, d 260 | 2.199 | 19.1 | 18.7 | 15.3 |
| first | n 3, w 6, s 10, d 170.82 | 2.967 | 20.9 | 21.4 | 17.5 |
| first | n 3, w 8, s 10, d 196.95 | 3.339 | 27.0 | 23.5 | 19.3 |
| second | n 1, w 16, d 130 | 0.267 | 0 | 17.4 | 14.3 |
| second | n 1, w 20, d 102 | 0.196 | 0 | 17.4 | 14.3 |
| second | n 1, w 24, d 160 | 0.316 | 4.6 | 21.0 | 17.2 |
| third | n 1, w 24, d 120.98 | 0.231 | 0.1 | 19.6 | 16.0 |
| third | n 1, w 30, d 150 | 0.284 | 4.8 | 22.1 | 18.1 |
| for lattice45's L_x | n 2, w 8, s 16, d 316 | 2.678 | 19.7 | 17.2 | 14.1 |
| for lattice45's L_x | n 2, w 8, s 10, d 300 | 2.575 | 21.7 | 18.3 | 15.0 |
| for lattice45's L_x | n 2, w 9, s 10, d 295 | 2.486 | 22.4 | 18.7 | 15.3 |
| earlier candidates | n 2, w 6, s 8, d 220 | 1.912 | 16.1 | 17.2 | 14.1 |
| earlier candidates | n 3, w 4, s 10, d 160 | 2.859 | 17.1 | 17.4 | 14.3 |
| check | octagon (n 2, w 12, s 3, d 200) | 1.580 | 31.1 | 21.3 | 17.5 |

The plot sets the model of lattice45's present L_x against its Palace points.

![lattice45 L_x, model and Palace](doc/spiral_lx.png)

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
| S3p, S3n | 1.03 |
| S4p, S4n | 1.01 |
| trim legs ST0, ST1a, ST1b (both halves) | 1.14 to 1.15 |
| supply legs SC0p, SC0n | 1.06 |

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
| trim legs, at the 8.4 um unit | 3 x 4.7 um | 1.0 at most | 0.31 | 0.36 | 0.25 |
| trim legs, at the present 11 um unit (estimate) | 3 x 4.7 um | about 1.3 | about 0.4 | about 0.47 | about 0.33 |
| supply leg, 28 x 11 um (estimate) | 3 x 4.7 um | about 2.2 | about 0.69 | about 0.8 | about 0.55 |

Each figure is the switch's current shared over its fingers, the drain and source stripes and the vias under them
(55% of each series finger and 60% of each cross finger lies under its vias), and the worst stripe is given.
The leg estimates scale S1's current in state B by each leg's share of the series arm's admittance at 10 GHz at
tt (about 12% for a trim unit and 21% for the supply leg, against 7% for the 8.4 um unit of the run above). They
put a trim leg's Metal1 fingers a little over their limit and the supply leg's about twice over at +10 dBm, so the
legs need more fingers, with their gate resistors sized again, and are listed among the open items until then. The
switch_current bench does not measure the legs.

Fix-up. Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so `layout/gds_fixup.py` paints them
over each resistor's pSD. It fails unless every PolyRes shape then lies under EXTBlock and it painted as many rhigh
cells as the schematic netlist holds (24 in lattice45, with 4 rppd). The kit's density deck is not run on the cell
alone; it is run once on the assembled macro.

The cell is 159.6 x 71.5 um, 11418 um2, in the CI run on commit 7978008 (12593 um2 before the supply leg, 10955 um2
with the 8.4 um trim unit, and 8091 um2 before the spirals).
`signoff run signoff/lattice45.toml` holds it to zero DRC errors in the kit's KLayout deck, an
LVS match, and the row lattice45_function on the capacitance-only extraction with its spirals on their model
(step error 0.04 deg at tt, 0.92 deg at slow_hot, 0.58 deg at slow_cold and 0.65 deg at fast_cold, against
11.25 deg, in the CI run on commit 7978008). Every row of `signoff/riblattice.toml` runs with lattice45 extracted and the other cells as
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
| `make bands` | chooses a trim code set for each of three temperature bands on the model at each process corner and writes `doc/bands.md` |
| `make em-spirals` | runs the cell spirals and the geometries of `design/em_spirals.toml` that the record lacks through Palace, in `build/em_spirals`, and updates `design/sweeps/em_spirals.json` (half a minute to six minutes a spiral on six ranks) |
| `make spiral-fit` | fits the spiral model's coefficients to the record and prints the flow checks and each cell spiral's EM elements for its line in `spice/cellNN.spice` |
| `make vss-resistance` | the resistance of lattice45's vss from each switch ring to its pins |
| `make layout-plot` | the layout plot `doc/lattice45_layout.png` |

`signoff sim` judges every row at the corner that it is asked for, so `make typical` also prints trim_gain_own at
tt, where that row is not held; `signoff run` holds it at slow_hot, slow_cold and fast_cold only.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sparam | `benches/sparam.py`: production trim at 27 C and 1.2 V on the corner's process and mismatch sample, then a 4-port .sp of the eight states at the corner, mixed-mode in scikit-rf, at the stated Q and again with every spiral on its physical R; the same procedure again at the corner's own temperature and supply; each cell alone with its port lines, and at every code at 1.08 and 1.32 V | phase_rms_trim_deg, phase_rms_untrim_deg and seed, phase_rms_trim_wide_deg, il_worst_db, il_physical_db, loss_physical_excess_db, amp_rms_db, s11_worst_db, s22_worst_db, the trim codes of both procedures, trim_departure_units, trim_gain_deg, trim_gain_held_deg, each bit's unit, each cell's Sdd11, Sdd22, loss, step at each code and supply_deg, the largest change of its step over the supply at any code |
| supply | `benches/supply.py`: production trim at 27 C and 1.2 V on the corner's process, then .sp of the eight states at 1.08, 1.2 and 1.32 V at those codes | phase_shift_deg, the largest spread of any state's phase relative to word 0 over the supplies, with its state; insertion_phase_change_deg, each state's own; the codes |
| settle | `benches/settle.sp`: transient of the whole circuit with the sequencer RTL in d_cosim, 10 GHz carrier, the word 0, 1, 3, 2, 6, 7, 5, 4, 0, 7 changed every 40 ns; `benches/settle_post.py` demodulates | settle_ns, states_half_lsb, states_quarter_lsb, flag_margin_ns |
| idle | `benches/idle.sp`: transient with the synthesised sequencer as kit standard cells, word held, clock running then stopped | supply_ua, supply_clocked_ua |
| p1db | `benches/p1db.sp`: stepped 10 GHz power in every state; `benches/p1db_post.py` | ip1db_dbm of the worst state |
| spiral | `benches/spiral.py`: every spiral of the three cell levels alone on its model and against the Palace record, and each arm with its lead pair and its off switch across it | each spiral's L, Q, self-resonance, outer size, Wheeler estimate and the PCell's lEstim; its series L, R and Q at 10 GHz and shunt C beside the record's, and em_agreement, the worst series-L error in units of its bound; each spiral's EM series elements and physical Q at the corner's temperature, and q_physical_min, the least; each arm's resonance and arm_resonance_ghz, the least |
| model | `benches/model.py`: tables of each cell in state A, state B and BREAK at every code (`benches/tables.py`), made at the corner's own temperature and supply and at 27 C and 1.2 V; `benches/model_tb.sv` runs the trim procedure and the real-number model in Icarus on both; the transistor cascade at 10 GHz at the codes chosen on the corner's own tables | agreement_deg, trim_gain_deg, trim_gain_held_deg, state_diff_deg, each bit's trim_slope, the codes, the model's and the transistors' rms |
| logic | `benches/logic.py`: tables at tt, then the self-checking testbench `benches/logic_tb.sv` around the sequencer and the model, and the reset test `benches/reset_tb.sv`, in Icarus | failures, unknown_outputs |
| flow | `benches/flow.py`: the stock OpenROAD flow on the sequencer, `flow/config.mk` | violations, setup and hold slack at the slow and fast corners |
| cell45 | `benches/cell45.sp`, in `signoff/lattice45.toml`: lattice45 with its arm spirals and port lines in both states at code 2 | step_error_deg at 10 GHz |
| switch_current | `benches/switch_current.sp`, in `signoff/lattice45.toml`: cell45 in both states at +10 dBm available, 10 GHz | rms current into the core's buses that feed S1, S2, S3 and S4 |
| bands | `benches/bands.py`, in `design/bands.toml` outside CI: tables at 27 C and at both ends of three temperature bands at 1.2 V; the procedure at 27 C; each band's set is the one of the 64 with the least 9-11 GHz rms at the worse end of the band | each band's codes and its 9-11 GHz rms at both ends with its own codes and with the 27 C codes |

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

The trim bank fault is placed in lattice90, whose 24 fF unit dominates the parts of its legs that stay when the
bank moves. With the bank across L_s it loads the series arm in state A and is shorted in state B, so a higher
code gives a larger step. trim_lowers_error alone could not catch it, since the procedure then still finds a
better code.

The open list `signoff/pending` holds every row that is measured and missed, with its best figure and reason: the
per-cell return-loss rows of lattice45 (both ports) and lattice90 (its output, at fast_cold), which are the
project's own budget and not the specification's, lattice45's supply row after three recorded attempts, and the
rows missed at the crossings of the specification's ranges (`doc/crossings.rst`). It also holds what is not built
yet: lattice90, lattice180 and the rail filter are schematics, so their locked rows (`signoff/lattice90.limits.toml`,
`lattice180.limits.toml`, `rail_filter.limits.toml`) have no configuration to run in, and neither has the assembled
macro's row (`signoff/riblattice_macro.limits.toml`). The planted fault on a newly drawn block comes with that block.
Two design items are not rows and stand here rather than on the open list: the core buses are split at their
devices once the cores bring out a pin at each device tap, and lattice45's trim legs and supply leg need more
fingers for their current at +10 dBm (Layout).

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
