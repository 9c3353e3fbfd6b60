Sequencer
=========

The sequencer (``riblattice_seq``) turns the phase word into the switch enables
of the three lattice cells. Every change of a bit opens both switch pairs of
that cell for one full clock before the other pair is closed, and the
``delayed`` flag tells the beam-steering logic when the RF phase has settled.
The RTL is ``rtl/riblattice_seq.sv``. Bit 0 drives the 45 degree cell, bit 1
the 90 degree cell and bit 2 the 180 degree cell.

Ports
-----

========== ===== ==============================================================
Port       Dir   Function
========== ===== ==============================================================
clk        in    250 MHz clock from the beam-steering logic, may stop while
                 ``delayed`` is low
rst_n      in    asynchronous reset, active low
phase[2:0] in    phase word, sampled on the rising edge of ``clk``
en_a[2:0]  out   state A enable (lagging section) of each cell
en_b[2:0]  out   state B enable (leading section) of each cell
delayed    out   high while a change of the word is in progress
========== ===== ==============================================================

A phase bit of 1 selects state B and a bit of 0 selects state A. Every output
comes from a flop or from a decode of flops, so no input reaches an output
through logic alone.

Operation
---------

Each bit is held in two registers, ``made_a`` and ``made_b``.

======= ======= ======== ==== ====
made_b  made_a  State    en_a en_b
======= ======= ======== ==== ====
0       0       BREAK    0    0
0       1       MADE_A   1    0
1       0       MADE_B   0    1
1       1       unused   0    0
======= ======= ======== ==== ====

The unused code reads as BREAK and moves to BREAK on the next edge, so no
code ever sets both enables.

The word is sampled on every enabled rising edge and kept in ``word``. On each
edge a bit whose made side differs from the sampled word goes to BREAK, and a
bit in BREAK makes the side that the word holds at that edge. Breaking on the
capturing edge saves a clock of settling. A single change captured on edge N
therefore gives the following sequence.

====== ========================================================
Edge   Event
====== ========================================================
N      new word captured, ``delayed`` rises, every changed bit
       goes to BREAK
N+1    every changed bit makes its new side
N+4    ``delayed`` falls (SETTLE = 3 edges after the last make)
====== ========================================================

A word that changes again during the sequence restarts only the bits that it
changes. A bit that returns to its old value while in BREAK makes its old side
on the next edge, after one full clock of BREAK. ``delayed`` always falls
SETTLE edges after the last make, counted by a 2-bit settle counter that
reloads while any bit is not made to its target.

Reset
-----

``rst_n`` low clears ``made_a``, ``made_b`` and ``word`` and sets ``delayed``
at once, without a clock. Its release passes a two-flop synchroniser on the
free-running clock. The first edge after release sets the first synchroniser
flop, the second edge sets ``run``, and the third edge makes the word, so one
full clock of BREAK follows the synchronised release. ``delayed`` falls three
edges later.

The state registers take ``rst_n`` directly. Their release cannot cause a
recovery failure because their D inputs equal the reset values until ``run``
rises. The exception is ``word``, which settles again on the next edge before
it is used.

Clock gating
------------

A latch-based clock gate (``rtl/riblattice_clock_gate.sv``, mapped onto
``sg13g2_lgcp_1`` by ``synth/clock_gate_map.v``) clocks the state registers,
the settle counter and ``delayed``. It is enabled while any of the following
holds:

- ``delayed`` is high;
- ``phase`` differs from ``word``;
- a bit is not made to its target, which includes the unused code.

With the clock running and the word settled, only the gate and the two
synchroniser flops are clocked. The clock may stop at either level while
``delayed`` is low. A word that changes while the clock is stopped is
captured on the first rising edge after the clock restarts.

Co-simulation
-------------

``rtl/riblattice_seq_cosim.sv`` wraps the sequencer for the ngspice
``d_cosim`` model with Icarus Verilog (``simulation="ivlng"``). It has one
input vector and one output vector and sets a 1 ps timescale. ``d_cosim``
maps the first node of each bracketed list onto the most significant bit of
the vector, so the nodes are listed in the order below.

========= ============ ===================
Position  Vector bit   Signal
========= ============ ===================
in 0      inputs[4]    clk
in 1      inputs[3]    rst_n
in 2      inputs[2]    phase[2]
in 3      inputs[1]    phase[1]
in 4      inputs[0]    phase[0]
out 0     outputs[6]   en_a[2]
out 1     outputs[5]   en_a[1]
out 2     outputs[4]   en_a[0]
out 3     outputs[3]   en_b[2]
out 4     outputs[2]   en_b[1]
out 5     outputs[1]   en_b[0]
out 6     outputs[0]   delayed
========= ============ ===================

``make -f synth/synth.mk cosim`` compiles the wrapper into
``build/cosim/riblattice_seq_cosim.vvp``, which is named in the model line and
found relative to the directory that ngspice runs in.

.. code-block:: spice

   .model sequencer d_cosim simulation="ivlng"
   + sim_args=["build/cosim/riblattice_seq_cosim.vvp"] delay=10p
   .model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
   .model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p
   asequencer [d_clk d_rst_n d_phase2 d_phase1 d_phase0]
   + [d_en_a2 d_en_a1 d_en_a0 d_en_b2 d_en_b1 d_en_b0 d_delayed] sequencer

The ``delay`` of ``d_cosim`` and the bridge delays default to 1 ns and must be
set. The input bridge uses one threshold because a level between ``in_low``
and ``in_high`` reaches the logic as x, and a clock that passes 0, x and 1
gives the flops two rising edges.

Gate-level netlist
------------------

``make -f synth/synth.mk synth`` runs yosys (``synth/synth.tcl``) on the kit
standard cells with the typical 1.2 V, 25 C Liberty file. Constants are driven
by ``sg13g2_tiehi`` and ``sg13g2_tielo``. ``synth/gates_to_spice.py`` then
writes ``build/synth/riblattice_seq_gates.spice``, one subcircuit whose
instances call the kit cells with their pins in the order of the kit
``.subckt`` lines. It stops with an error on a cell or pin that the kit
library does not have, on an unconnected input and on a constant left in the
netlist.

.. code-block:: spice

   .subckt riblattice_seq_gates clk rst_n phase0 phase1 phase2
   + en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 delayed vdd vss

The netlist holds 14 ``sg13g2_dfrbpq_1`` flops, one ``sg13g2_lgcp_1``, one
``sg13g2_tiehi`` and about 40 gates. Flops with a set value (``delayed`` and
the settle counter) are mapped onto reset flops with inverters.

Verification
------------

The self-checking testbench ``benches/logic_tb.sv`` runs the sequencer in
Icarus Verilog with the real-number model ``riblattice_model`` on its enables.
The ``logic`` bench (``benches/logic.py``) makes the model's tables at tt from
the transistor cells and prints ``failures`` and ``unknown_outputs``. The
model's gate time constant is set to 1.5 ns, that of the slow, cold corner, so
the phase check below has the least margin.

The testbench applies a power-up reset, all 64 changes from one word to
another 40 ns apart, 80 random changes 1 to 12 clocks apart, changes during
BREAK, a bit that returns while in BREAK, clock stops at both levels right
after ``delayed`` falls with a word change while stopped, resets in the middle
of a sequence, short reset pulses released 100 ps either side of an edge and
the unused code forced on one bit and on all bits. It then runs the production
trim procedure (``benches/trim_procedure.svh``) on the model. It checks the
following on every run and fails a check that never ran.

============= ==================================================================
Check         Fails when
============= ==================================================================
unknown       an output is x or z from 10 ps into the first reset on
both_high     a bit has both enables high
break_time    a bit is made less than one clock period after it entered BREAK
release       a bit is made on any edge other than the third after release
reset_async   10 ps into reset an enable is high or ``delayed`` is low
delayed_rise  ``delayed`` is low after the edge that captures a new word
delayed_high  ``delayed`` is low while the enables differ from the word
delayed_fall  ``delayed`` falls other than 3 edges after the last make, or
              moves between edges
settled_phase ``delayed`` is low while the model's phase is more than 2 deg
              from the settled phase of the word
make_target   a bit makes a side other than its target
sequence      a break, make or flag edge differs from the expected edge
gate_idle     the gated clock runs while idle or stays off for a change
clock_stop    an output moves while the clock is stopped
final_state   the settled enables differ from the word
trim          the procedure's codes are not legal or not held on the pins, or
              the trimmed 10 GHz rms phase error exceeds the untrimmed one
============= ==================================================================

``benches/reset_tb.sv`` holds ``clk`` at 0, 1, x, z or running and ``phase``
at known, x, z or mixed values through reset in 60 rounds, and counts every
output that is x or z from 10 ps into reset until 80 ns after release.

``tests/test_logic.py`` applies each fault in the table below to a copy of the
RTL and requires the named checks to fail, on a small table of ideal cells in
``tests/cases/logic_tables.tab``. The planted fault of the sign-off,
``tests/faults/make_on_breaking_edge.patch``, makes a bit on the edge that
breaks it, and the ``logic_bench`` row catches it.

========================== ======================================== ==============================
Fault                      Change                                   Checks
========================== ======================================== ==============================
both enables high          decode without the unused-code guard     both_high
break shorter than a clock state logic released by ``rst_n``        break_time, release
one synchroniser flop      ``run`` taken from the first flop        release
delayed falls early        settle count ends one edge early         delayed_fall
delayed rises late         capture edge ignored by ``delayed``      delayed_rise, delayed_high
delayed follows the pins   ``delayed`` ORed with the input compare  delayed_rise
pending ignored            settle count never reloaded              settled_phase, delayed_fall
made side swapped          a bit makes the side opposite its target make_target, final_state
change restarts every bit  a change breaks the bits it leaves alone sequence
synchronous reset          state registers reset on the clock       reset_async
delayed without reset      no reset value for ``delayed``           unknown
clock never gated          gate enable tied high                    gate_idle
gate latch open high       clock gate latch transparent on high     clock_stop
trim step reversed         the procedure's step taken backwards     trim
========================== ======================================== ==============================

``tests/test_cosim.py`` runs ``tests/cases/cosim_smoke.sp`` in ngspice with
the wrapper in ``d_cosim`` and checks that ``en_b0`` rises one clock after
``en_a0`` falls when ``phase0`` goes from 0 to 1, that ``delayed`` rises on
the capture edge and falls three edges after the make, and that the reset
release and the settled outputs are as above.

``tests/test_sequencer.py`` runs ``make -f synth/synth.mk synth`` and checks
the gate netlist for its port order, for kit cells only and for the pin count
of every instance. The gate netlist is simulated by the ``idle`` bench.

Flow
----

``benches/flow.py`` runs the PDK's stock OpenROAD flow (``flow/config.mk``,
platform ihp-sg13g2) on the sequencer at 250 MHz, with the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) libraries and a 5% derate on cells and nets
(``flow/constraint.sdc``). Synthesis reads ``synth/clock_gate_map.v`` in place
of the latch model, so the gate is ``sg13g2_lgcp_1``. Inputs and outputs are
budgeted at 40% of the period from the mean clock arrival. The flow repairs
timing once the clock tree is built (``flow/post_cts.tcl``), and
``flow/corner_slack.tcl`` reports the worst slack of each corner alone. The
bench prints the routing DRC, antenna, slew, capacitance and fanout
violations as one count, and the setup and hold slack at each corner.
``make flow`` runs it in ``build/flow``.
