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
100 ohm low-pass section at its ports. The inductors are lumped spirals outside the drawn core.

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
doubles and the codes are binary. The bank is shorted in state A, so it moves only the step of its bit, and a higher
code gives a smaller step. The typical optimum of every bit is the default code 2.

The production procedure sets each bit in turn from word 0. For each code it measures the phase step of that bit at
10 GHz, then keeps the code whose step is nearest the ideal (45, 90 or 180 deg). A tie goes to code 2, then to the
lower code. In production the procedure runs at 27 C and 1.2 V and the codes are held over temperature and supply.
Because the trim pins are static, a system may also run it at its own temperature and supply or store a code set
per temperature band. Each code moves the step by about 0.73, 0.64 and 0.33 deg at tt for lattice45, lattice90 and
lattice180.

## Electrical characteristics

RESULTS

## Plots

![Phase error and loss of the eight states at tt](states_tt.png)

![Sdd11 and Sdd22 of the eight states at tt](match_tt.png)

![Output phase at 10 GHz against time in the settle bench at tt](settle_tt.png)

![Each bit's 10 GHz step against its trim code at every corner](trim_steps.png)

![lattice45 as drawn](lattice45_layout.png)

PLOTRUN

## Model

`rtl/riblattice_model.sv` is a real-number SystemVerilog model of the RF path for system simulation. It takes
the enables, the three trim codes and a frequency, and gives the complex Sdd21, Sdd11 and Sdd22 of the cascade.
It cascades each cell's differential two-port S-parameters through transfer matrices. The tables are made by
`benches/tables.py` from ngspice runs of each cell with its arm inductors and port lines (`spice/cell45.spice` and
the like) in state A, state B and BREAK at each code, and are read at time 0 from the file named by `+tables=`.
Each cell moves to its new state's table with the gate time constant `GATE_TAU_NS`.

MODEL

## Limits of the models

- The inductors are lumped (`spice/inductor.lib`): L with a series resistance for Q = 15 at 10 GHz and 3 fF between
  the leads. The model has no temperature dependence and no self-resonance, and it holds no coupling between
  spirals. The loss and phase figures hold only as far as a drawn spiral matches it.
- lattice45 is extracted for capacitance only. Resistance of the wiring and any inductance of the core's routing
  are not in the runs.
- lattice90, lattice180, the rail filter and the sequencer's cells are simulated as schematics with estimated wire
  loads.
- The real-number model holds what its tables hold at one corner, temperature and supply. It does not model
  compression, supply ripple or the rail droop during a change.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the macro has no noise
  figure here. As a passive network its noise figure equals its loss.

## Layout

lattice45 is drawn by `layout/lattice45.tcl` with the PDK's Magic device generators. The p and n halves are
mirrored about the cell's axis, the two cross-overs of the cross arms are drawn alike on TopMetal2, and the RF nets
run on TopMetal1 and TopMetal2. The eight RF nodes are pins on the core edge, where the inductors outside the core
attach. The cell is 8091 um2.
