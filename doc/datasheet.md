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
higher code gives a smaller step. Code 2 is the untrimmed default. Beside the bank, each half holds a supply leg of
the same form that closes with state B; it holds the step over the driver supply and is not a trim code.

The range of each bank is set from the spread of its step over the process corners at 27 C and 1.2 V, where
production chooses the codes (`design/center_trim.py spread`, cascade at 10 GHz, schematic cells with lattice45
extracted, nominal mismatch sample, run on commit e2ca31f). The ideal step of lattice45 and lattice90 lies between
codes 1 and 2 at tt:

| Cell | Code-2 step about the ideal at 27 C, 1.2 V (deg) | At the corners' own conditions (deg) | Unit (deg a code) |
|---|---|---|---|
| lattice45 | -1.28 (slow) to +0.62 (fast) | -1.56 (slow_hot) to +0.81 (fast_cold) | 0.84 to 0.86 |
| lattice90 | -0.96 (slow) to +0.29 (fast) | -1.12 to +0.19 | 0.69 to 0.80 |
| lattice180 | +0.04 | +0.03 to +0.08 | 0.35 |

lattice45's bank covers its 27 C spread with less than half a unit to spare, since a unit large enough for that
would leave the slope row's -0.95 deg a code at the fast corner (*Design failures*). At slow_hot's own temperature
and supply its step at code 0 falls short of 45 deg, which the production codes, chosen at 27 C, do not take up.

The production procedure sets each bit in turn from word 0. For each code it measures the phase step of that bit at
10 GHz, then keeps the code whose step is nearest the ideal (45, 90 or 180 deg). A tie goes to code 2, then to the
lower code. In production the procedure runs at 27 C and 1.2 V and the codes are held over temperature and supply.

### Temperature bands

The trim pins are static inputs, so a system may also run the procedure at its own temperature and supply, or store
one code set for each temperature band and apply the set of the band it is in. Each band's set below is the one,
of all 64, whose 9-11 GHz rms phase error on the model at 1.2 V is least at the worse end of the band, given beside
the single set that the production procedure finds at 27 C. It is made by `make bands` (`doc/bands.md`, run on
commit d4438bc) on the real-number model, with tables from extracted lattice45 and the other cells as schematics,
at the nominal mismatch sample. Documents changed while it ran; the circuit files did not. It predates the supply
legs and the 11 um trim unit of lattice45 and was not run again on them. Codes are given as trim45, trim90,
trim180.

| Process | Band (C) | Band codes | 27 C codes | Low end, band codes (deg) | High end, band codes (deg) | Low end, 27 C codes (deg) | High end, 27 C codes (deg) |
|---|---|---|---|---|---|---|---|
| tt | -40 to 0 | 2, 3, 2 | 2, 1, 2 | 2.28 | 2.23 | 2.71 | 2.63 |
| tt | 0 to 45 | 2, 2, 3 | 2, 1, 2 | 2.22 | 2.20 | 2.63 | 2.50 |
| tt | 45 to 85 | 2, 3, 1 | 2, 1, 2 | 2.18 | 2.19 | 2.50 | 2.36 |
| ss, wcs | -40 to 0 | 2, 2, 0 | 0, 0, 2 | 2.13 | 2.15 | 3.64 | 3.52 |
| ss, wcs | 0 to 45 | 2, 1, 1 | 0, 0, 2 | 2.11 | 2.18 | 3.52 | 3.31 |
| ss, wcs | 45 to 85 | 1, 2, 3 | 0, 0, 2 | 2.04 | 2.11 | 3.31 | 3.08 |
| ff, bcs | -40 to 0 | 3, 3, 2 | 3, 3, 2 | 2.31 | 2.27 | 2.31 | 2.27 |
| ff, bcs | 0 to 45 | 3, 3, 2 | 3, 3, 2 | 2.27 | 2.31 | 2.27 | 2.31 |
| ff, bcs | 45 to 85 | 3, 3, 1 | 3, 3, 2 | 2.22 | 2.26 | 2.31 | 2.36 |

Every band's set is at least as good as the 27 C set at both ends. On the slow process the band sets lower the
error by 1.0 to 1.5 deg, because the procedure's 27 C codes, chosen bit by bit at 10 GHz, are far from the least
rms over the band; at tt they lower it by 0.2 to 0.4 deg, and on the fast process the sets are nearly the same.

## Electrical characteristics

The figures below are from the CI run on commit 7978008 (`bash .ci/run` on a clean clone, 2026-12-22), in which
`signoff run signoff/riblattice.toml` ended SIGNOFF OPEN with only rows of the open list failing. Every cell spiral
runs on its own EM elements at the stated Q of 15. The corners are those of the specification: tt (1.2 V, 27 C),
slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the passives at
wcs at the slow corners and bcs at the fast one. Typ is tt at the nominal seed. "Extracted lattice45 and schematic"
means the transistor cascade with lattice45 from its capacitance-only extraction and lattice90, lattice180, the rail
filter and the sequencer's cells as schematics. Rows of mismatch samples (eight at tt, three at each corner of
trim_lowers_error) give no typical value.

| Parameter | Limit | Min | Typ | Max | Corners | Source |
|---|---|---|---|---|---|---|
| rms phase error of the seven non-reference states after trim, worst frequency in 9-11 GHz | <= 8 deg | 2.23 | 2.54 | 2.62 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| as phase_error_rms, over mismatch samples | <= 8 deg | 2.51 |  | 2.56 | tt | extracted lattice45 and schematic |
| largest insertion loss of any of the eight states, 9-11 GHz | <= 10 dB | 4.96 | 5.32 | 6.06 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| rms of the eight states' gain about their mean, worst frequency in 9-11 GHz | <= 1.2 dB | 0.352 | 0.4 | 0.464 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential input return, worst state and frequency in 9-11 GHz | <= -9 dB | -11.3 | -10.6 | -10.2 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential output return, worst state and frequency in 9-11 GHz | <= -9 dB | -14.3 | -13.9 | -13.5 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| largest change of any state's phase shift (its insertion phase relative to word 0), 9-11 GHz, as the driver supply moves over 1.08-1.32 V | <= 1 deg | 0.355 | 0.389 | 0.461 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| time from a word change at the pins until the output phase at 10 GHz stays within 2 deg of its final value, worst transition | <= 20 ns | 9.03 | 9.49 | 10.8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| mean driver-supply current with the word and trim held and the clock stopped, from a transient | <= 5 uA | 1.04 | 1.04 | 1.04 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 11.25 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 22.5 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| model cascade rms phase error at 10 GHz against the transistor cascade's, same corner and trim codes | <= 2 deg | 0.00195 | 0.00885 | 0.00885 | tt, slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| untrimmed minus trimmed rms phase error at 10 GHz, from the trim procedure of the self-checking bench, same seed | >= 0.1 deg | 0.211 |  | 0.738 | slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| failed checks of the self-checking bench around the model | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| outputs that are unknown after reset | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| routing and DRC violations left by the stock flow | <= 0 | 0 | 0 | 0 | the flow's own | routed layout (stock flow) |
| worst setup slack at the slow corner with a 5% derate | >= 0 ns | 0.721 | 0.721 | 0.721 | the flow's own | routed layout (stock flow) |
| worst hold slack at the slow corner with a 5% derate | >= 0 ns | 0.182 | 0.182 | 0.182 | the flow's own | routed layout (stock flow) |
| worst setup slack at the fast corner with a 5% derate | >= 0 ns | 1.6 | 1.6 | 1.6 | the flow's own | routed layout (stock flow) |
| worst hold slack at the fast corner with a 5% derate | >= 0 ns | 0.0669 | 0.0669 | 0.0669 | the flow's own | routed layout (stock flow) |
| input 1 dB compression point, worst state, 10 GHz, from a transistor transient | >= 0 dBm | 10.5 | 10.5 | 10.5 | tt | extracted lattice45 and schematic |
| rms phase error after trim, worst frequency in 8-12 GHz | <= 10 deg | 5.02 | 5.53 | 5.57 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |

Further figures of the same run, with no limit in the specification. The arm resonance and the spiral agreement
are held by project rows of the spiral bench, whose bounds are given in the parameter.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| parallel resonance of each arm spiral with its lead pair and its off switch across it, least of the twelve arms (project bound 16.5 GHz or more) | 16.57 | 16.7 | 16.8 | GHz | spiral bench, extracted lattice45 and schematic |
| least physical Q of any cell spiral at 10 GHz, at the corner's temperature (project bound 15 or more) | 15.4 | 18.8 | 25.2 | | EM record |
| worst-state loss with every spiral on its physical R, less that at the stated Q (project bound 0.1 dB or less) | -0.72 | -0.41 | -0.14 | dB | extracted lattice45 and schematic |
| worst series-L error of a cell spiral at 10 GHz against its EM record, in units of its own bound (project bound 1) | 0.078 | 0.084 | 0.19 | | spiral bench against the EM record |
| change of each cell's step alone over 1.08-1.32 V, worst of the four codes (lattice45, lattice90, lattice180; project bound 0.3 deg) | 0.27, 0.06, 0.02 | 0.37, 0.07, 0.03 | 0.53, 0.14, 0.04 | deg | extracted lattice45 and schematic |
| supply current, clock running at 250 MHz, word settled | | 26.6 | | uA | extracted lattice45 and schematic, sequencer as kit cells |
| time from the phase settling to `delayed` falling | 9.27 | 10.5 | 11.0 | ns | extracted lattice45 and schematic |
| loss of each cell alone at code 2, worst state, 9-11 GHz (lattice45, lattice90, lattice180) | 1.91, 1.56, 1.49 | 2.06, 1.64, 1.63 | 2.35, 1.81, 1.93 | dB | extracted lattice45 and schematic |
| step change per trim code, lattice45 | -0.946 | -0.89 | -0.83 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice90 | -0.79 | -0.72 | -0.58 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice180 | -0.31 | -0.31 | -0.30 | deg | model (tables from extracted lattice45 and schematic) |
| 10 GHz error gain of the 27 C codes held (nominal seed, slow and fast corners) | 0.22 | | 0.90 | deg | model (tables from extracted lattice45 and schematic) |
| largest single-state phase difference, model against transistors, 10 GHz | 0.015 | 0.015 | 0.028 | deg | model against extracted lattice45 and schematic |

### Against the first inductor model

The figures below set the sparam bench at tt on three inductor models side by side. The first model is a lumped L
with a series resistance for Q = 15 and 3 fF between its leads, on commit 76a8932 with the per-cell loss print
added. The hand spiral model is the pi model before its expressions were fitted to the field solver, from the run on
commit 54f0a9a, after the cells were solved on it. The fitted spiral model, with the arm spirals on their own EM
elements, is from the CI run on commit e00de24, with 2 um spirals. The last column is the CI run on commit 0c23f5a,
before the supply legs, with the spirals drawn for the stated Q and every cell spiral on its own EM elements. The wide spirals' ends load the cell
ports more, which costs loss and match, while every spiral's physical loss is below the stated Q's.

| Figure at tt | First model (76a8932) | Hand spiral model (54f0a9a) | Fitted spiral model, EM arms (e00de24) | Spirals for Q 15 (0c23f5a) |
|---|---|---|---|---|
| loss of lattice45 alone, worst state, 9-11 GHz | 1.42 dB | 1.40 dB | 1.71 dB | 1.94 dB |
| loss of lattice90 alone | 1.48 dB | 1.46 dB | 1.46 dB | 1.57 dB |
| loss of lattice180 alone | 1.55 dB | 1.58 dB | 1.58 dB | 1.63 dB |
| worst-state loss of the cascade | 4.31 dB | 4.38 dB | 4.73 dB | 5.15 dB |
| the same, every spiral on its physical R |  |  |  | 4.76 dB |
| rms phase error after trim, 9-11 GHz | 0.84 deg | 0.64 deg | 1.96 deg | 2.25 deg |
| S11, worst state | -19.2 dB | -18.2 dB | -12.5 dB | -10.3 dB |

## Spirals

Every arm inductor and port line is a symmetric octagonal spiral of the kit's inductor2 PCell on TopMetal2,
simulated on `spice/spiral.lib`, a pi network of a series L and R, the capacitance across the spiral, and at each
end the oxide capacitance to a substrate RC. Each cell spiral carries its own elements, fitted to Palace
field-solver runs of the drawn PCell at 9, 10 and 11 GHz (README, EM check). Every row runs with the series
resistance set for the stated Q of 15 at 10 GHz, except loss_physical_excess, which runs on each spiral's physical
R. The physical Q is wL/R of the series element at 10 GHz, with R at 27 C and at 85 C (TopMetal2, 3800 ppm/K).
The lines and small arm spirals are single 24 um turns, which carry no TopVia2 cut; a 2 um track would hold a
small spiral near Q 2 through its single cuts.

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

The cascade's worst-state loss with every spiral on its physical R lies below its loss at the stated Q at every
corner (loss_physical_excess, in the characteristics).

## Plots

![Phase error and loss of the eight states at tt](states_tt.png)

![Sdd11 and Sdd22 of the eight states at tt](match_tt.png)

![Output phase at 10 GHz against time in the settle bench at tt](settle_tt.png)

![Each bit's 10 GHz step against its trim code at every corner](trim_steps.png)

![lattice45 as drawn](lattice45_layout.png)

Every plot but the layout is made by `doc/plots.py` from the CI run on commit 7978008: the eight states, the match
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

In the CI run on commit 7978008 the model's 10 GHz rms phase error agrees with the transistor cascade's within 0.01
deg at the nominal seed of every corner (limit 2 deg); on mismatch samples the cell decks draw their own mismatch for
a seed. The model is used by the self-checking logic testbench (`benches/logic_tb.sv`) and by the trim procedure
(`benches/trim_procedure.svh`), whose codes lower the model's error at slow_hot, slow_cold and fast_cold by at least
0.25, 0.63 and 0.21 deg over three samples.

## Limits of the models

- Every cell spiral carries its own elements, fitted at 9, 10 and 11 GHz to Palace runs of the drawn PCell at a
  3 um mesh, with volume conductors. Its series R is the one at 10 GHz and does not rise with frequency as the EM R
  does. The rows run with the series resistance for the Q of 15 that the specification states; the drawn spirals'
  physical Q at 10 GHz is 15.4 to 17.7 at 85 C and 18.8 to 21.6 at 27 C, so the loss rows hold more than the drawn
  loss. Only the physical R depends on temperature (3800 ppm/K), and the model has no coupling between spirals.
- Each arm spiral's leads are a pair of TopMetal2 tracks with their self and mutual inductance and capacitance, and
  the buses inside each core are plain inductors at 1 nH/mm of drawn length, lumped at one point each. lattice45's
  are measured on its drawing; lattice90's and lattice180's are estimated from the same floorplan until those cores
  are drawn.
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
and columns are sized for their current at +10 dBm against the kit's current-density rules, except the trim legs
and the supply leg, whose fingers an estimate puts a little and about twice over their limit (README, open items).
The cell is 159.6 x 71.5 um, 11418 um2, in the CI run on commit 7978008.
