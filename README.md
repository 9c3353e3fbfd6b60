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

RESULTS_TABLE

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
the last make, which covers the gate time constant of the switches at the slow corner. During the BREAK of the
180 degree cell its bridge is balanced and passes almost nothing, so the output is dark for one clock of every
change of that bit. rst_n forces every bit to BREAK and delayed high at once, and its release passes two flops
before one further clock of BREAK.

Each cell's trim bank is split into two equal halves across C_s of both series arms, so the lattice stays
balanced. A half holds a 1-unit and a 2-unit cap_cmim, each switched by an nfet. The bank is shorted in state A,
so it moves only the leading phase. The typical optimum of each cell sits on the default code 2. The
production procedure sets each bit in turn from word 0 at 27 C and 1.2 V, measures its phase step at 10 GHz at
each code and keeps the code nearest the ideal step. The codes are then held over temperature and supply.

## Design

DESIGN_TABLE

The sizes come from `design/size_cells.py` (split and width sweeps on each cell alone, with every parasitic in
place, kept in `design/sweeps/`) and `design/center_trim.py` (trim centring on the whole cascade). The
schematics `xschem/lattice*.sch` and `spice/riblattice_rf.spice` are generated from `design/lattice_sizes.json`
by `design/write_schematics.py` and `design/write_rf.py`; `xschem/rail_filter.sch` by `design/rail_filter.py`.
The spiral inductors are lumped, outside the core, with a series resistance that gives Q = 15 at 10 GHz and an
estimated 3 fF between the leads (`spice/inductor.lib`), since the kit has no inductor model.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, xschem, Icarus Verilog, Yosys
and Python 3 with venv. It also needs `signoff`, the sign-off command installed on this machine, which simulates
the benches at every corner and judges each figure against the specification. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the open list in `signoff/pending`.

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make typical` | builds the Python environment, the netlists and the sequencer views, then runs the cascade at tt: trim search, the eight states from 8 to 12 GHz, each cell's match, and the supply bench |
| `bash .ci/run` | what CI runs: installs what is missing, then `make check`, which runs the pytest suite and `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

## Benches

| Bench | Kind | Prints |
|---|---|---|
| sparam | `benches/sparam.py`: production trim at 27 C and 1.2 V on the corner's process and mismatch sample, then a 4-port .sp of the eight states at the corner, mixed-mode in scikit-rf | phase_rms_trim_deg, phase_rms_untrim_deg and seed, phase_rms_trim_wide_deg, il_worst_db, amp_rms_db, s11_worst_db, s22_worst_db, the trim codes, each cell's Sdd11 and Sdd22 |
| supply | `benches/supply.py`: .sp of the eight states at 1.08 and 1.32 V, default codes | phase_shift_deg |
| settle | `benches/settle.sp`: transient of the whole circuit with the sequencer RTL in d_cosim, 10 GHz carrier, the word 0, 1, 3, 2, 6, 7, 5, 4, 0, 7 changed every 40 ns; `benches/settle_post.py` demodulates | settle_ns, states_half_lsb, states_quarter_lsb, flag_margin_ns |
| idle | `benches/idle.sp`: transient with the synthesised sequencer as kit standard cells, word held, clock running then stopped | supply_ua, supply_clocked_ua |
| p1db | `benches/p1db.sp`: stepped 10 GHz power in every state; `benches/p1db_post.py` | ip1db_dbm of the worst state |

The measurement code is the `measure` package (mixed-mode conversion, phase and amplitude error, worst picks,
trim code choice, demodulation, compression) with its tests in `tests/`.

## Not built yet

OPEN_ITEMS

## Documents

- `doc/design_review.rst`: the review findings on the plan and the test or run that covers each.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/sequencer.rst`: the sequencer's states, reset and co-simulation interface.

References are cited by title: *A Novel Symmetric Lattice-Based Wideband-Wide Phase Range Digital Phase Shifter
Design* (thesis), sections 5.2.2 to 5.4 for the arm equations with Coff absorbed and the uneven split; D.-W. Kang
and S. Hong, *A 4-Bit CMOS Phase Shifter Using Distributed Active Switches*, IEEE Transactions on Microwave
Theory and Techniques, 2007, for how rms phase error is reported.
