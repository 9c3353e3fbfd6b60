# riblattice datasheet

riblattice is a 3-bit passive phase shifter for 9 to 11 GHz, a hard macro on IHP SG13G2 for the channels of a
phased-array beamformer. Three switched-arm LC lattice cells of 45, 90 and 180 degrees are placed in cascade
between 100 ohm differential ports. Each cell is an all-pass lattice that flips between a lagging state A and a
leading state B, so the RF path is passive and reciprocal and carries no DC current in any state. Each cell holds a
2-bit cap_cmim trim bank for its step. Inverter buffers on an RC-filtered copy of the 1.2 V supply drive the switch
gates through rhigh resistors, and a break-before-make sequencer changes the state and raises the flag `delayed`
while the phase moves.

## Block diagram

```
 vdd ---[rail_filter]--- vdd_drv ---+---------------------+----------------------+
                                 buffers                buffers                buffers
 rf_in ==L_c==[lattice45 + 4 L]==L_c==[lattice90 + 4 L]==L_c==[lattice180 + 4 L]==L_c== rf_out
                  trim45[1:0]             trim90[1:0]              trim180[1:0]
 clk, rst_n, phase[2:0] ---[riblattice_seq]--- en_a[2:0], en_b[2:0], delayed
```

The series lines L_c at each cell port absorb the shunt capacitance of the port nodes, so each cell sees a
100 ohm low-pass section at its ports. Every arm inductor and line is a spiral of the kit's inductor2 PCell outside
the drawn core, simulated on the project's pi model (`spice/spiral.lib`), which is fitted to field-solver runs of the
drawn spirals.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 ohm differential, 0 V DC through 10 kohm to vss (the pin's rppd beside the cell's) |
| rf_out_p, rf_out_n | out | RF output, as the input; every state is reciprocal |
| phase[2:0] | in | phase word, sampled on the rising edge of clk; bit 0 selects the 45 degree cell |
| trim45[1:0], trim90[1:0], trim180[1:0] | in | static trim codes; 2 (binary 10) is the untrimmed default |
| clk | in | 250 MHz sequencer clock; may stop while delayed is low |
| rst_n | in | asynchronous reset, active low |
| delayed | out | high from the clock edge that captures a changed word until the phase has settled |
| vdd | supply | 1.2 V, 1.08 to 1.32 V, for the sequencer and, through the rail filter, the buffers |
| vss | ground | substrate, switch bodies and RF DC reference |

## Operation

The insertion phase advances by 45 degrees for each count of the word. A bit at 1 puts its cell in the leading
state B.

| Word | Phase relative to word 0 (deg) | lattice45 | lattice90 | lattice180 |
|---|---|---|---|---|
| 0 | 0 | A | A | A |
| 1 | 45 | B | A | A |
| 2 | 90 | A | B | A |
| 3 | 135 | B | B | A |
| 4 | 180 | A | A | B |
| 5 | 225 | B | A | B |
| 6 | 270 | A | B | B |
| 7 | 315 | B | B | B |

The word is sampled on each rising edge of clk. On the edge that captures a change, every changed bit opens both
of its switch pairs (BREAK) and `delayed` rises. On the next edge each changed bit closes the pair of its new state,
so no cell ever has both pairs closed and every make follows one full clock of BREAK. `delayed` falls three edges
after the last make, which covers the gate time constant of the switches at the slow, cold corner. A word that
changes again during a sequence restarts only the bits that it changes. During the BREAK of lattice180 its bridge
is balanced and passes almost nothing, so the output is dark for one clock whenever bit 2 changes.

| Timing | Value |
|---|---|
| clock | 250 MHz |
| interval between word changes | 40 ns or more |
| capture to make | one clock of BREAK |
| make to `delayed` low | three clocks |
| word change at the pins to phase within 2 deg | 20 ns or less (see the characteristics) |

`rst_n` low opens every switch and sets `delayed` at once, without a clock. Its release passes two flops on the
free-running clock, and one further clock of BREAK follows before the word is made. The unused state code of a bit
reads as BREAK. The clock may stop at either level while `delayed` is low, which takes the sequencer's supply
current to leakage. A word that changes while the clock is stopped is captured on the first rising edge after it
restarts. The sequencer is described in `doc/sequencer.rst`.

## Trim

Each cell's bank is split into two halves, one across the series capacitor C_s of each series arm, so the lattice
stays balanced. A half holds a unit leg and a 2-unit leg made of two copies of the unit leg, so every part of it
doubles and the codes are binary. The bank is shorted in state A, so it moves mainly the step of its bit, and a
higher code gives a smaller step. The typical optimum of every bit is the default code 2. In the sparam bench of the
CI run on commit e00de24, lattice45's code 2 sits 0.16 deg below its ideal step at tt. At 27 C and 1.2 V its code 2
step moves by -0.70 deg on the slow process and +0.66 deg on the fast one, so the production procedure picks code 0
and code 3 there. At the corners' own temperature and supply the same step moves from -1.45 deg (slow_hot) to +1.09
deg (fast_cold) about tt, and at slow_hot code 0 still leaves it 0.74 deg short of 45 deg.

The production procedure sets each bit in turn from word 0. For each code it measures the phase step of that bit at
10 GHz, then keeps the code whose step is nearest the ideal (45, 90 or 180 deg). A tie goes to code 2, then to the
lower code. In production the procedure runs at 27 C and 1.2 V and the codes are held over temperature and supply.
Each code moves the step by about 0.45, 0.63 and 0.29 deg at tt for lattice45, lattice90 and lattice180 (model bench
of the same run).

### Temperature bands

The trim pins are static inputs, so a system may also run the procedure at its own temperature and supply, or store
one code set for each temperature band and apply the set of the band it is in. The table below gives the codes that
the procedure finds at the centre of three bands at 1.2 V (-20, 22.5 and 65 C) at each process corner, and the
9-11 GHz rms phase error at both ends of each band with those codes and with the single set found at 27 C. It is
made by `make bands` (`doc/bands.md`, run on commit 8a03eda) on the real-number model, with tables from extracted
lattice45 and the other cells as schematics, at the nominal mismatch sample. It was not run again after the spiral
model was fitted and lattice45 and lattice90 were solved again, so it describes the design of that commit. Codes are
given as trim45, trim90, trim180.

| Process | Band (C) | Centre (C) | Band codes | 27 C codes | Low end, band codes (deg) | High end, band codes (deg) | Low end, 27 C codes (deg) | High end, 27 C codes (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 to 0 | -20 | 2, 2, 2 | 2, 2, 2 | 0.79 | 0.72 | 0.79 | 0.72 |
| tt | 0 to 45 | 22.5 | 2, 2, 2 | 2, 2, 2 | 0.72 | 0.61 | 0.72 | 0.61 |
| tt | 45 to 85 | 65 | 1, 2, 2 | 2, 2, 2 | 0.97 | 0.85 | 0.61 | 0.53 |
| ss, wcs | -40 to 0 | -20 | 1, 2, 2 | 1, 2, 2 | 0.75 | 0.68 | 0.75 | 0.68 |
| ss, wcs | 0 to 45 | 22.5 | 1, 2, 2 | 1, 2, 2 | 0.68 | 0.55 | 0.68 | 0.55 |
| ss, wcs | 45 to 85 | 65 | 0, 2, 2 | 1, 2, 2 | 0.94 | 0.80 | 0.55 | 0.57 |
| ff, bcs | -40 to 0 | -20 | 3, 2, 2 | 3, 2, 2 | 0.95 | 0.88 | 0.95 | 0.88 |
| ff, bcs | 0 to 45 | 22.5 | 3, 2, 2 | 3, 2, 2 | 0.88 | 0.77 | 0.88 | 0.77 |
| ff, bcs | 45 to 85 | 65 | 2, 2, 2 | 3, 2, 2 | 1.10 | 0.99 | 0.77 | 0.67 |

On that design the band codes equal the 27 C codes in six of the nine bands. In the hot band at every process the
procedure moves lattice45 by one code, and that raises the 9-11 GHz error by 0.2 to 0.4 deg, because the procedure
sets each bit on its own 10 GHz step from word 0 and not on the rms over the band. The single 27 C set is therefore
the better choice here, and every figure in both columns is well inside the 8 deg limit.

## Electrical characteristics

The figures below are from the CI run on commit e00de24 (`bash .ci/run` on a clean clone, 2026-12-21), in which
`signoff run signoff/riblattice.toml` ended SIGNOFF OPEN with only three per-cell match rows of the open list
failing. Every arm spiral runs on its own EM elements and every port line on the fitted expressions, at the stated Q
of 15. The corners are those of the specification: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss,
1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the passives at wcs at the slow corners and bcs at the fast
one. Typ is tt at the nominal seed. "Extracted lattice45 and schematic" means the transistor cascade with lattice45
from its capacitance-only extraction and lattice90, lattice180, the rail filter and the sequencer's cells as
schematics. Rows of mismatch samples (eight at tt, three at each corner of trim_lowers_error) give no typical value.

| Parameter | Limit | Min | Typ | Max | Corners | Source |
|---|---|---|---|---|---|---|
| rms phase error of the seven non-reference states after trim, worst frequency in 9-11 GHz | <= 8 deg | 1.94 | 1.96 | 2.26 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| as phase_error_rms, over mismatch samples | <= 8 deg | 1.95 |  | 2.02 | tt | extracted lattice45 and schematic |
| largest insertion loss of any of the eight states, 9-11 GHz | <= 10 dB | 4.44 | 4.73 | 5.36 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| rms of the eight states' gain about their mean, worst frequency in 9-11 GHz | <= 1.2 dB | 0.27 | 0.283 | 0.295 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential input return, worst state and frequency in 9-11 GHz | <= -9 dB | -13 | -12.5 | -11.8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential output return, worst state and frequency in 9-11 GHz | <= -9 dB | -18.9 | -18.1 | -17.2 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| largest phase change of any state, 9-11 GHz, as the driver supply moves over 1.08-1.32 V | <= 1 deg | 0.397 | 0.555 | 0.808 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| time from a word change at the pins until the output phase at 10 GHz stays within 2 deg of its final value, worst transition | <= 20 ns | 8.82 | 9.15 | 9.95 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| mean driver-supply current with the word and trim held and the clock stopped, from a transient | <= 5 uA | 0.992 | 0.992 | 0.992 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 11.25 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 22.5 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| model cascade rms phase error at 10 GHz against the transistor cascade's, same corner and trim codes | <= 2 deg | 0.00568 | 0.0212 | 0.0212 | tt, slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| untrimmed minus trimmed rms phase error at 10 GHz, from the trim procedure of the self-checking bench, same seed | >= 0.1 deg | 0.239 |  | 0.836 | slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| failed checks of the self-checking bench around the model | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| outputs that are unknown after reset | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| routing and DRC violations left by the stock flow | <= 0 | 0 | 0 | 0 | the flow's own | routed layout (stock flow) |
| worst setup slack at the slow corner with a 5% derate | >= 0 ns | 0.721 | 0.721 | 0.721 | the flow's own | routed layout (stock flow) |
| worst hold slack at the slow corner with a 5% derate | >= 0 ns | 0.182 | 0.182 | 0.182 | the flow's own | routed layout (stock flow) |
| worst setup slack at the fast corner with a 5% derate | >= 0 ns | 1.6 | 1.6 | 1.6 | the flow's own | routed layout (stock flow) |
| worst hold slack at the fast corner with a 5% derate | >= 0 ns | 0.0669 | 0.0669 | 0.0669 | the flow's own | routed layout (stock flow) |
| input 1 dB compression point, worst state, 10 GHz, from a transistor transient | >= 0 dBm | 10.2 | 10.2 | 10.2 | tt | extracted lattice45 and schematic |
| rms phase error after trim, worst frequency in 8-12 GHz | <= 10 deg | 3.77 | 4.65 | 5.15 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |

Further figures of the same run, with no limit in the specification. The arm resonance and the spiral agreement
are held by project rows of the spiral bench, whose bounds are given in the parameter.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| parallel resonance of each arm spiral with its leads and its off switch across it, least of the twelve arms (project bound 16.5 GHz or more) | 17.5 | 17.6 | 17.7 | GHz | schematic and extracted lattice45, spirals on their model |
| worst series-L error of a cell spiral at 10 GHz against its EM record, in units of its own bound (project bound 1) | 0.554 | 0.554 | 0.554 | | spirals on their model against the Palace record |
| supply current, clock running at 250 MHz, word settled | | 25.9 | | uA | extracted lattice45 and schematic, sequencer as kit cells |
| time from the phase settling to `delayed` falling | 10.1 | 10.9 | 11.2 | ns | extracted lattice45 and schematic |
| loss of each cell alone at code 2, worst state, 9-11 GHz (lattice45, lattice90, lattice180) | | 1.71, 1.46, 1.58 | | dB | extracted lattice45 and schematic |
| step change per trim code, lattice45 | -0.47 | -0.45 | -0.41 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice90 | -0.65 | -0.63 | -0.58 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice180 | -0.30 | -0.29 | -0.28 | deg | model (tables from extracted lattice45 and schematic) |
| 10 GHz error gain of the 27 C codes held (nominal seed, slow and fast corners) | 0.29 | | 0.62 | deg | model (tables from extracted lattice45 and schematic) |
| largest single-state phase difference, model against transistors, 10 GHz | 0.033 | 0.033 | 0.042 | deg | model against extracted lattice45 and schematic |
| lattice45 core area (131.2 x 83.5 um) | | 10955 | | um2 | layout, `signoff run signoff/lattice45.toml` of the same CI run |

### Against the first inductor model

The figures below set the sparam bench at tt on three inductor models side by side. The first model is a lumped L
with a series resistance for Q = 15 and 3 fF between its leads, on commit 76a8932 with the per-cell loss print
added. The hand spiral model is the pi model before its expressions were fitted to the field solver, from the run on
commit 54f0a9a, after the cells were solved on it. The fitted spiral model, with the arm spirals on their own EM
elements, is from the CI run above, after lattice45 and lattice90 were solved again. lattice45's cross arm now
carries the capacitance that the field solver puts across L_x, which tilts its step over the band
and raises the phase error and S11 of the cascade.

| Figure at tt | First model (76a8932) | Hand spiral model (54f0a9a) | Fitted spiral model, EM arms (e00de24) |
|---|---|---|---|
| loss of lattice45 alone, worst state, 9-11 GHz | 1.42 dB | 1.40 dB | 1.71 dB |
| loss of lattice90 alone | 1.48 dB | 1.46 dB | 1.46 dB |
| loss of lattice180 alone | 1.55 dB | 1.58 dB | 1.58 dB |
| worst-state loss of the cascade | 4.31 dB | 4.38 dB | 4.73 dB |
| rms phase error after trim, 9-11 GHz | 0.84 deg | 0.64 deg | 1.96 deg |
| S11, worst state | -19.2 dB | -18.2 dB | -12.5 dB |

## Spirals

Every arm inductor and port line is a symmetric octagonal spiral of the kit's inductor2 PCell on TopMetal2, drawn
at the least track width of 2 um and simulated on `spice/spiral.lib`. The model is a pi network of a series L (the
current-sheet expression and the PCell's feed pair), a series resistance, the capacitance across the spiral, and at
each end the oxide capacitance to a substrate RC. Its coefficients are fitted to Palace field-solver runs of the
drawn PCell at 9, 10 and 11 GHz (README, EM check). The expressions miss the arm spirals by more than their cells
allow, so each arm spiral carries its own series L and capacitance across (l_em, c_em) from its EM run, and the port
lines run on the expressions. Every row runs with the series resistance set for the stated Q of 15 at 10 GHz.

The table is from the spiral bench of the same CI run at tt. L with one end grounded is the model's at the stated
Q. The series L and R are those of the series branch at 10 GHz, from the EM record and from the model with the
physical R, and the error is the model's against the EM. The bound is the error that moves the cell's 10 GHz step by
a quarter of its trim unit or its worst loss over 9-11 GHz by 0.05 dB, whichever is smaller. The EM Q is the
physical Q of the drawn spiral. For the arm spirals the last column gives the error of the fitted expressions
alone, as `design/fit_spiral.py` prints it.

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

With one end grounded, the L_x spirals of lattice45 and lattice90 read above their series L, because the capacitance
at their ends resonates with them at 19.7 and 18.3 GHz. In the cell, where each arm spiral sits across its off
switch, the least arm resonance is that of lattice90's L_x, 17.5 GHz at fast_cold.

## Plots

![Phase error and loss of the eight states at tt](states_tt.png)

![Sdd11 and Sdd22 of the eight states at tt](match_tt.png)

![Output phase at 10 GHz against time in the settle bench at tt](settle_tt.png)

![Each bit's 10 GHz step against its trim code at every corner](trim_steps.png)

![lattice45 as drawn](lattice45_layout.png)

Every plot but the layout is made by `doc/plots.py` from the CI run on commit e00de24: the eight states, the match
and the settling transient at tt, and each bit's step against its code at the corner's own temperature and supply at
every corner, all on the transistor cascade with lattice45 extracted and the other cells as schematics. The layout
plot is made by `doc/layout.py` from `build/layout/lattice45.gds`.

## Model

`rtl/riblattice_model.sv` is a real-number SystemVerilog model of the RF path for system simulation. It takes
the enables, the three trim codes and a frequency, and gives the complex Sdd21, Sdd11 and Sdd22 of the cascade
(100 ohm differential). Each cell's two-port is interpolated linearly in frequency from its table, and the three
cells are joined by the two-port cascade formula, which is the transfer-matrix product written without the
division by S21. That form is used because a lattice180 between its states passes through S21 = 0.

| Port | Direction | Function |
|---|---|---|
| en_a[2:0], en_b[2:0] | in | the sequencer's enables; both low is BREAK, both high sets valid low |
| trim45, trim90, trim180 | in | trim codes, 0 to 3 |
| frequency_hz | in (real) | 9 to 11 GHz on the tables of the model bench; a frequency off the grid stops the simulation |
| s21_re, s21_im, s11_re, s11_im, s22_re, s22_im | out (real) | the cascade's Sdd21, Sdd11 and Sdd22 |
| valid | out | high once the tables are read, the frequency is set and no bit has both enables high |

The parameter `GATE_TAU_NS` (1.0 by default) is the gate time constant: after an enable or code change each
cell moves from its old table to its new one as 1 - exp(-t / GATE_TAU_NS), evaluated every 20 ps until it is
within 1e-6 of the new table. The tables are read at time 0 from the file named by the plusarg `+tables=PATH`:

```
iverilog -g2012 -o bench.vvp rtl/riblattice_model.sv my_bench.sv
vvp -n bench.vvp +tables=build/signoff/riblattice.sim.model/spec/model/slow_hot/own.tab
```

`signoff sim signoff/riblattice.toml model --corner CORNER` makes the tables of a corner (`own.tab` at the
corner's temperature and supply, `production.tab` at 27 C and 1.2 V) with `benches/tables.py`, which runs each
cell with its arm inductors and port lines (`spice/cell45.spice`, `cell90.spice`, `cell180.spice`) in state A,
state B and BREAK at every code, and keeps a Touchstone file of each. The table file is a first line
`riblattice_tables POINTS` and then one line a bit, state (0 = A, 1 = B, 2 = BREAK), code and frequency:
`bit state code frequency_hz` and the real and imaginary parts of S11, S21, S12 and S22.

In the CI run on commit e00de24 the model's 10 GHz rms phase error agrees with the transistor cascade's within 0.021
deg at the nominal seed of every corner (limit 2 deg), and within 0.058 deg over the mismatch samples, whose cell
decks draw their own mismatch for a seed. The model is used by the self-checking logic testbench
(`benches/logic_tb.sv`) and by the trim procedure (`benches/trim_procedure.svh`), whose codes lower the model's
error at slow_hot, slow_cold and fast_cold by at least 0.81, 0.24 and 0.27 deg over three samples.

## Limits of the models

- The spiral model's expressions are fitted to Palace runs of the drawn PCell, and the arm spirals carry their
  own EM elements for series L and the capacitance across. The end shunts of the expressions miss the EM shunts by
  -61% to +76% in C. The rows run with the series resistance for the Q of 15 that the specification states, while
  the physical Q of the drawn spirals at 10 GHz is 1.8 to 8, so a drawn spiral loses more than the loss rows show.
  The model has no temperature dependence and no coupling between spirals, and its substrate is one spreading
  resistance and capacitance at each end.
- The leads from the core pins to the spirals and the buses inside each core are plain inductors at 1 nH/mm of
  drawn length. lattice45's are measured on its drawing; lattice90's and lattice180's are estimated from the same
  floorplan until those cores are drawn.
- lattice45 is extracted for capacitance only. Resistance of the wiring is not in the runs, and the inductance of
  its routing enters only as the bus estimates above.
- lattice90, lattice180, the rail filter and the sequencer's cells are simulated as schematics with estimated wire
  loads.
- The real-number model holds what its tables hold at one corner, temperature and supply. It does not model
  compression, supply ripple or the rail droop during a change. During a change it blends a cell's old and new
  tables with one time constant, which describes the gate's settling but not the path through the switches
  while they move.
- Each cell's table deck draws its own mismatch for a seed, so on a mismatch sample the model and the transistor
  cascade are the same process corner but not the same draw.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the macro has no noise
  figure here. As a passive network its noise figure equals its loss.

## Layout

lattice45 is drawn by `layout/lattice45.tcl` with the PDK's Magic device generators. The p and n halves are
mirrored about the cell's axis, the two cross-overs of the cross arms are drawn alike on TopMetal2, and the RF nets
run on TopMetal1 and TopMetal2. The eight RF nodes are pins on the core edge, where the spirals outside the core
attach. A Metal1 to Metal3 vss stack runs along the axis, with vss pins on Metal3 at both edges, and every switch's
substrate ring is tied to it on two sides (0.6 ohm from each series switch's ring to the pins). The switches' straps
and columns are sized for their current at +10 dBm against the kit's current-density rules. The cell is
131.2 x 83.5 um, 10955 um2, in the CI run on commit e00de24.
