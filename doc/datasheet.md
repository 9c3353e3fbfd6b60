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
the drawn core, simulated on the project's pi model (`spice/spiral.lib`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 ohm differential, 0 V DC through 20 kohm to vss |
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
doubles and the codes are binary. The bank is shorted in state A, so it moves mainly the step of its bit, and a higher
code gives a smaller step. The typical optimum of every bit is the default code 2. lattice45's code 2 sits 0.16 deg
below its ideal step at tt, so that its drift over temperature and supply (-0.64 to +0.60 deg about tt) moves the
procedure by one code at the slow and cold corner and at the fast and cold one.

The production procedure sets each bit in turn from word 0. For each code it measures the phase step of that bit at
10 GHz, then keeps the code whose step is nearest the ideal (45, 90 or 180 deg). A tie goes to code 2, then to the
lower code. In production the procedure runs at 27 C and 1.2 V and the codes are held over temperature and supply.
Each code moves the step by about 0.49, 0.53 and 0.30 deg at tt for lattice45, lattice90 and lattice180.

### Temperature bands

The trim pins are static inputs, so a system may also run the procedure at its own temperature and supply, or store
one code set for each temperature band and apply the set of the band it is in. The table below gives the codes that
the procedure finds at the centre of three bands at 1.2 V (-20, 22.5 and 65 C) at each process corner, and the
9-11 GHz rms phase error at both ends of each band with those codes and with the single set found at 27 C. It is
made by `make bands` (`doc/bands.md`, run on commit 8a03eda) on the real-number model, with tables from extracted
lattice45 and the other cells as schematics, at the nominal mismatch sample. Codes are given as trim45, trim90,
trim180.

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

On this design the band codes equal the 27 C codes in six of the nine bands. In the hot band at every process the
procedure moves lattice45 by one code, and that raises the 9-11 GHz error by 0.2 to 0.4 deg, because the procedure
sets each bit on its own 10 GHz step from word 0 and not on the rms over the band. The single 27 C set is therefore
the better choice here, and every figure in both columns is well inside the 8 deg limit.

## Electrical characteristics

The figures below are from `signoff run signoff/riblattice.toml` on the tree of commit 54f0a9a on 2026-12-21, with
every spiral on its pi model, at the corners of the specification: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C),
slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the passives at wcs at the slow corners and bcs
at the fast one. Typ is tt at the nominal seed. "Extracted lattice45 and schematic" means the transistor cascade with
lattice45 from its capacitance-only extraction and lattice90, lattice180, the rail filter and the sequencer's cells
as schematics. Rows of mismatch samples (eight at tt, three at each corner of trim_lowers_error) give no typical
value. The arm resonance is from `signoff sim signoff/riblattice.toml spiral` at the four corners on commit 0e4b3d5,
the same design, since the spiral bench of that run failed at fast_cold (README, Results).

| Parameter | Limit | Min | Typ | Max | Corners | Source |
|---|---|---|---|---|---|---|
| rms phase error of the seven non-reference states after trim, worst frequency in 9-11 GHz | <= 8 deg | 0.513 | 0.641 | 1.05 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| as phase_error_rms, over mismatch samples | <= 8 deg | 0.624 |  | 0.683 | tt | extracted lattice45 and schematic |
| largest insertion loss of any of the eight states, 9-11 GHz | <= 10 dB | 4.15 | 4.38 | 4.98 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| rms of the eight states' gain about their mean, worst frequency in 9-11 GHz | <= 1.2 dB | 0.093 | 0.104 | 0.128 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential input return, worst state and frequency in 9-11 GHz | <= -9 dB | -18.4 | -18.2 | -16.4 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| differential output return, worst state and frequency in 9-11 GHz | <= -9 dB | -22.1 | -20.6 | -19.8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| largest phase change of any state, 9-11 GHz, as the driver supply moves over 1.08-1.32 V | <= 1 deg | 0.396 | 0.554 | 0.812 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| time from a word change at the pins until the output phase at 10 GHz stays within 2 deg of its final value, worst transition | <= 20 ns | 8.81 | 9.13 | 9.91 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| mean driver-supply current with the word and trim held and the clock stopped, from a transient | <= 5 uA | 0.992 | 0.992 | 0.992 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 11.25 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt | extracted lattice45 and schematic |
| states whose transient phase at 10 GHz, at the default trim code, lies within 22.5 deg of k x 45 deg | >= 8 | 8 | 8 | 8 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| model cascade rms phase error at 10 GHz against the transistor cascade's, same corner and trim codes | <= 2 deg | 5.06e-05 | 0.00461 | 0.0104 | tt, slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| untrimmed minus trimmed rms phase error at 10 GHz, from the trim procedure of the self-checking bench, same seed | >= 0.1 deg | 0.279 |  | 0.748 | slow_hot, slow_cold, fast_cold | model (tables from extracted lattice45 and schematic) |
| failed checks of the self-checking bench around the model | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| outputs that are unknown after reset | <= 0 | 0 | 0 | 0 | none (RTL) | RTL in Icarus |
| routing and DRC violations left by the stock flow | <= 0 | 0 | 0 | 0 | the flow's own | routed layout (stock flow) |
| worst setup slack at the slow corner with a 5% derate | >= 0 ns | 0.721 | 0.721 | 0.721 | the flow's own | routed layout (stock flow) |
| worst hold slack at the slow corner with a 5% derate | >= 0 ns | 0.182 | 0.182 | 0.182 | the flow's own | routed layout (stock flow) |
| worst setup slack at the fast corner with a 5% derate | >= 0 ns | 1.6 | 1.6 | 1.6 | the flow's own | routed layout (stock flow) |
| worst hold slack at the fast corner with a 5% derate | >= 0 ns | 0.0669 | 0.0669 | 0.0669 | the flow's own | routed layout (stock flow) |
| input 1 dB compression point, worst state, 10 GHz, from a transistor transient | >= 0 dBm | 9.74 | 9.74 | 9.74 | tt | extracted lattice45 and schematic |
| rms phase error after trim, worst frequency in 8-12 GHz | <= 10 deg | 1.58 | 2.14 | 2.77 | tt, slow_hot, slow_cold, fast_cold | extracted lattice45 and schematic |
| parallel resonance of each arm spiral with its leads and its off switch across it, least of the twelve arms | >= 16.5 GHz | 18.2 | 18.3 | 18.4 | tt, slow_hot, slow_cold, fast_cold | schematic and extracted lattice45, spirals on their model |

Further figures of the same run, with no limit in the specification:

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| supply current, clock running at 250 MHz, word settled | | 25.9 | | uA | extracted lattice45 and schematic, sequencer as kit cells |
| time from the phase settling to `delayed` falling | 10.1 | 10.9 | 11.2 | ns | extracted lattice45 and schematic |
| loss of each cell alone at code 2, worst state, 9-11 GHz (lattice45, lattice90, lattice180) | | 1.40, 1.46, 1.58 | | dB | extracted lattice45 and schematic |
| step change per trim code, lattice45 | -0.43 | -0.42 | -0.40 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice90 | -0.56 | -0.53 | -0.48 | deg | model (tables from extracted lattice45 and schematic) |
| step change per trim code, lattice180 | -0.31 | -0.30 | -0.29 | deg | model (tables from extracted lattice45 and schematic) |
| 10 GHz error gain of the 27 C codes held (nominal seed, slow and fast corners) | 0.29 | | 0.31 | deg | model (tables from extracted lattice45 and schematic) |
| largest single-state phase difference, model against transistors, 10 GHz | 0.012 | 0.012 | 0.018 | deg | model against extracted lattice45 and schematic |
| lattice45 core area | | 10498 | | um2 | layout |

### Against the first inductor model

The figures below compare the spiral model with the first model, a lumped L with a series resistance for Q = 15 and
3 fF between its leads, each from the sparam bench at tt: the first model's on commit 76a8932 (with the per-cell
loss print added), the spiral model's from the run above. The cells were solved again on the spiral model before
this run.

| Figure at tt | First model | Spiral model |
|---|---|---|
| loss of lattice45 alone, worst state, 9-11 GHz | 1.42 dB | 1.40 dB |
| loss of lattice90 alone | 1.48 dB | 1.46 dB |
| loss of lattice180 alone | 1.55 dB | 1.58 dB |
| worst-state loss of the cascade | 4.31 dB | 4.38 dB |
| rms phase error after trim, 9-11 GHz | 0.84 deg | 0.64 deg |
| S11, worst state | -19.2 dB | -18.2 dB |

## Spirals

Every arm inductor and port line is a symmetric octagonal spiral of the kit's inductor2 PCell on TopMetal2, drawn
at the least track width of 2 um and simulated on `spice/spiral.lib`: a series L from the current-sheet expression,
a series resistance for the stated Q of 15 at 10 GHz, the capacitance across the spiral, and at each end the oxide
capacitance to a substrate RC, all from the geometry and the kit's layer stack. The table gives each geometry at tt
from the spiral bench, with one end grounded. The skin-effect Q is that of the geometry's own track, and the last
column is the PCell's lEstim, a fixed default that does not follow the geometry.

| Spiral | Turns | s (um) | d (um) | Outer (um) | L (nH) | Q at 10 GHz | Skin Q | Self-resonance (GHz) | Wheeler (nH) | PCell lEstim |
|---|---|---|---|---|---|---|---|---|---|---|
| lattice45 port line in | 2 | 3 | 33.04 | 47.0 | 0.279 | 14.8 | 3.5 | 147 | 0.279 | 33.303 pH |
| lattice45 port line out | 2 | 3 | 42.86 | 56.9 | 0.378 | 14.7 | 3.8 | 116 | 0.376 | 33.303 pH |
| lattice45 L_s | 2 | 5 | 45.04 | 63.0 | 0.384 | 14.7 | 3.6 | 118 | 0.384 | 33.303 pH |
| lattice45 L_x | 3 | 8 | 193.29 | 237.3 | 5.99 | 5.9 | 6.4 | 17.3 | 4.02 | 33.303 pH |
| lattice90 port line in | 2 | 2.1 | 26.38 | 38.6 | 0.220 | 14.9 | 3.4 | 170 | 0.220 | 33.303 pH |
| lattice90 port line out | 2 | 3 | 39.27 | 53.3 | 0.341 | 14.8 | 3.7 | 125 | 0.340 | 33.303 pH |
| lattice90 L_s | 2 | 5 | 78.52 | 96.5 | 0.746 | 14.1 | 4.2 | 71 | 0.725 | 33.303 pH |
| lattice90 L_x | 3 | 5 | 152.39 | 184.4 | 4.31 | 8.1 | 6.5 | 19.9 | 3.20 | 33.303 pH |
| lattice180 port line in | 1 | 2.1 | 63.55 | 67.6 | 0.191 | 14.9 | 2.9 | 262 | 0.167 | 33.303 pH |
| lattice180 port line out | 1 | 2.1 | 36.62 | 40.6 | 0.098 | 15.0 | 2.6 | 429 | 0.092 | 33.303 pH |
| lattice180 L_s, L_x | 3 | 5 | 75.56 | 107.6 | 1.53 | 12.6 | 5.3 | 38.6 | 1.44 | 33.303 pH |

## Plots

![Phase error and loss of the eight states at tt](states_tt.png)

![Sdd11 and Sdd22 of the eight states at tt](match_tt.png)

![Output phase at 10 GHz against time in the settle bench at tt](settle_tt.png)

![Each bit's 10 GHz step against its trim code at every corner](trim_steps.png)

![lattice45 as drawn](lattice45_layout.png)

Every plot is made by `doc/plots.py` from the same run (the tree of commit 54f0a9a): the eight states, the match and the
settling transient at tt, and each bit's step against its code at the corner's own temperature and supply at every
corner, all on the transistor cascade with lattice45 extracted and the other cells as schematics. The layout plot
is made by `doc/layout.py` from `build/layout/lattice45.gds`.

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

In the same run the model's 10 GHz rms phase error agrees with the transistor cascade's within 0.011 deg at the
nominal seed of every corner (limit 2 deg), and within 0.07 deg over the mismatch samples, whose cell decks draw
their own mismatch for a seed. The model is used by the self-checking logic testbench (`benches/logic_tb.sv`) and by
the trim procedure (`benches/trim_procedure.svh`), whose codes lower the model's error at slow_hot, slow_cold and
fast_cold by at least 0.63, 0.41 and 0.28 deg over three samples.

## Limits of the models

- The spirals are a pi model computed from their geometry and the kit's layer stack, not from an
  electromagnetic solver, which the machine does not have. The series resistance is set for the Q of 15 that the
  specification states, while the skin-effect Q of the drawn 2 um tracks is 2.6 to 6.5, so a drawn spiral of this
  width would lose more than the loss rows show. The model holds no temperature dependence and no coupling
  between spirals, and its substrate is one spreading resistance and capacitance at each end.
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
128.5 x 81.7 um, 10498 um2.
