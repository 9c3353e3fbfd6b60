Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the
schematic unless stated.

Per-cell match of lattice45 and lattice90
-----------------------------------------

*Failed.* With every switch in place, lattice45 and lattice90 alone reached
-15 to -19 dB of differential return loss at tt, against the -20 dB that the
cascade budget gives each cell.

*Cause.* The junction capacitance of the switches sits on the arm mid nodes,
and a closed switch hands that capacitance to a port node. The series mid node
joins the port in one state and the cross mid node in the other, so the port
load changes with the state and no single line L_c absorbs both. Wider
switches add junction area, narrower ones raise the phase change over supply.

*Fix tried.* A balancing cap_cmim at the cross mid node (``cbal``) was added
to the solved values, and the switch widths were swept at 0.8, 1.0 and 1.25
times the first cut (``design/sweeps/``). The row is still open and listed in
``signoff/pending`` with its best figure.

*On the spiral model.* ``design/solve_cells.py`` weighs the match of both
states in its solve. lattice90 now reaches -20.4 dB at tt and -19.3 dB at
slow_hot, and lattice180 meets the budget at every corner. The extracted
lattice45 reaches -16.5 dB at tt and -14.3 dB at slow_hot: the end capacitance
of its 4 nH L_x lands on the input port node in state A and on the output in
state B, and its solve is bounded by the trim (C_s at most 1.2 pF) and by the
arm resonance.

Phase change over supply of lattice45
-------------------------------------

*Failed.* At slow_hot lattice45 alone moved 0.59 deg in state A and 0.54 deg
in state B over 1.08-1.32 V, twice its 0.3 deg budget, and the cascade
reached 0.93 deg against the 1 deg limit.

*Cause.* L_s and C_s of a 45 degree cell are about 20 ohm each, so a switch
Ron of 5 ohm is a quarter of the element it carries, and Ron moves about 40%
over the supply range.

*Fix tried first.* L_s of lattice45 and lattice90 was left unswitched, with
C_s solved to cancel it in state B. The series arm of state B then became a
series LC, whose reactance changes about twice as fast with frequency as a
plain capacitor, so the all-pass condition held at 10 GHz alone. The step
spread over 9-11 GHz grew to 2.4 deg in lattice45 and 10 deg in lattice90, and
the match fell to -11 to -14 dB. That attempt was dropped.

*Fix.* The width sweep now chooses for the supply row first
(``design/size_cells.py``, ``choose``): the best match among the widths that
move the cell 0.35 deg or less at tt. lattice45 and lattice90 take S1 and S2
at 150 um, and the cascade moves 0.78 deg at slow_hot. lattice45 alone still
moves about 0.5 deg at slow_hot, over its 0.3 deg budget, which the other two
cells' margin covers.

Trim step smaller than planned, default code off the optimum
------------------------------------------------------------

*Failed.* The first trim units, sized from the ideal step sensitivity, gave
0.55 deg a code in lattice45 and lattice90, and on the cascade the typical
optimum of lattice45 fell between codes 0 and 1, not on code 2.

*Cause.* The off trim leg keeps its capacitance in series with the switch's
Coff, and the neighbouring cells and lines load each cell differently on the
cascade than alone.

*Fix.* ``design/center_trim.py`` measures each bit's step at every code on the
whole cascade at tt, as the production trim does, then moves C_s until code 2
gives the ideal step and scales the unit to its planned step a code.

Sequencer made one clock late
-----------------------------

*Failed.* The first sequencer broke a changed bit on the edge after the one
that captured the word, so a make came two clocks after the capture. Against
the 20 ns settling limit that spends 4 ns of the 16 ns target on nothing.

*Cause.* The break decision compared the made state with the registered word,
one edge old.

*Fix.* A bit now breaks on the capturing edge, from the sampled word, and
makes on the next one. The testbench ``benches/logic_tb.sv`` expects the
break on the capture edge and the make one edge later.

Idle bench time-out
-------------------

*Failed.* The first idle deck, with two copies of the macro and the sequencer
for the clock-stopped and clock-running cases, had not finished after
10 minutes.

*Cause.* About 1,300 PSP transistors stepped at every clock edge over 600 ns.

*Fix.* One copy. The clock runs 20 cycles after reset and stops, the clocked
current is averaged over eight whole cycles and the idle current over 140 ns
after the clock has stopped.

Settle transient run time
-------------------------

*Failed.* With ``method=gear reltol=1e-4`` the settle transient took 4.5
minutes for 60 ns, so the 402 ns run would have taken half an hour a corner.

*Cause.* Gear with a tight relative tolerance cut the step to about 1.2 ps.

*Fix.* ngspice's default trapezoidal method and tolerance, with the step held
at 5 ps, which the demodulation needs (20 points a carrier period).

Rail filter at the passive corners
----------------------------------

*Failed.* The first filter met its three rules at typical only. At bcs C_f fell
to 46.5 pF (under 20 C_g) and R_f C_f to 33.5 ns, and at wcs R_f C_g rose to
2.18 ns.

*Cause.* rppd and cap_cmim move about 10% each at the passive corners.

*Fix.* ``design/rail_filter.py`` holds each rule at its worst passive corner:
R_f = 730 ohm and ten 70 x 70 um cap_cmim (73.6 pF).

Trim codes not binary
---------------------

*Failed.* The lattice45 bank stepped 0.27, 0.05 and 0.26 deg from code 0 to
code 3 at tt, so two codes gave the same phase, and lattice90 and lattice180
showed the same pattern.

*Cause.* Each leg's effect was mostly a parasitic. When a trim switch closed,
its channel capacitance (to a gate held at AC ground by a 2 kohm rhigh) and
the plate capacitance of the 40 um rppd on the inner node landed on the output
port node. About 1 fF there moves the step by 0.09 deg, four times what 1 fF
across C_s does. The two legs carried the same resistor and similar switches,
so their parasitic effects were nearly equal while their capacitors were not.

*Fix.* The 2-unit leg is now two copies of the unit leg, so every part
doubles. The trim gate resistor is a 20 um rhigh, which floats the gate at RF,
and the inner node is biased by a 4 um rhigh. The unit was enlarged until its
designed effect set the step (about 62 fF in lattice45 once drawn). Every
code step is now within 0.13 unit of the bit's mean step at all four corners.

Trim range and trim gain at fast_cold
-------------------------------------

*Failed.* With lattice90 centred so that its range reached the ideal step with
half a unit to spare at every corner, the production procedure run at
fast_cold's own conditions kept the default codes, and the 10 GHz error gained
nothing there (row ``trim_gain_own``).

*Cause.* lattice90's step at code 2 is 0.54 deg higher at fast_cold than at
tt and 0.43 deg lower at slow_cold. A code away from 2 is chosen at fast_cold
only when the error at code 2 exceeds half a unit, and then code 3 can lie no
more than half a unit below the ideal.

*Fix.* The lattice90 unit was set to about 12 fF (0.64 deg a code) and its
code-2 step at tt to 0.14 deg below the ideal. The procedure then moves
lattice90 at slow_cold and fast_cold, and the whole cascade gains 0.76 and
0.29 deg there (lattice45 extracted). The spare at the top end at fast_cold is
0.27 unit, which is recorded in ``doc/design_review.rst`` (DR15).

Match of the extracted lattice45
--------------------------------

*Failed.* With lattice45 extracted and its schematic sizes unchanged, the cell
alone fell to -9.8 dB of Sdd11 at tt in state A, and the cascade to -11.1 dB
(the schematic gave -13.9 dB).

*Cause.* The drawn cell adds about 30 fF between inp and msp across S1, 33 fF
between msp and outp across C_s, 7 fF between each cross mid node and its
output, and 23 to 44 fF from the port nodes to vss, most of it on the output
side. The arm values no longer held the lattice relations, and state A saw a
lattice impedance well under 100 ohm.

*Fix.* C_x and the balancing capacitor were cut, and L_s, L_x and the output
port line of lattice45 were solved again on the extracted cell (a coordinate
search on the worst Sdd11 and Sdd22 of both states and the 10 GHz step, run
outside the repository). L_s went from 0.28 to 0.46 nH, L_x from 5.52 to
5.93 nH and the output line from 0.37 to 0.53 nH. The extracted cell alone
reaches -16.7 dB at tt and the cascade -19.2 dB, -15.7 dB at slow_hot. The
step over 9 to 11 GHz also became flatter (1.2 deg of spread against 2.6).

Layout script faults
--------------------

*Failed.* The first cuts of ``layout/lattice45.tcl`` drew broken devices or
failed DRC and LVS.

*Cause and fix.* A Tcl procedure named ``switch`` replaced Tcl's own command
and broke the kit's generators while Magic went on, so the script now runs
under ``catch`` and exits non-zero on any Tcl error. Integer division in Tcl
shifted a pMOS into its well tap, so every division is in floating point.
Magic's hierarchical GDS output put ThickGateOx and nBuLay over the buffer
well taps (about 20 DRC errors) and is turned off. Gate contacts on one side
left the tie ring too close to the gate ends (pSD.j), so both sides are
contacted. The generators' small Metal2 pads broke the minimum area rule and
are replaced by vias drawn in the script. Two driver buses crossed each
other's jogs and shorted en_a_d to en_b_d in LVS, so each bus starts at its own
jog. Full-height Metal2 on the switch columns gave 52 fF between inp and msp,
and half-height vias bring it to 30 fF.

Trim steps taken against word 0 at the default codes
----------------------------------------------------

*Failed.* The production procedure measured word 0 once at codes 2, 2, 2 and
each bit's word at every code. On the extracted lattice45 this gave a unit of
0.73 deg a code at tt, while the model bench, which takes both words at the
same code as a static trim pin does, gave 0.61 deg.

*Cause.* The trim legs of the drawn cell load its port nodes slightly even
with the bank shorted, so state A moves about 0.12 deg a code. The first
procedure put that movement into the reference and chose codes for a step
that the part never shows.

*Fix.* The procedure in ``benches/trim_procedure.svh`` and the trim search of
the sparam bench measure word 0 again at every code. The units are now 0.61,
0.64 and 0.33 deg a code at tt. lattice45's bottom end at slow_hot reaches
45.16 deg at code 0, so 0.26 unit remains there in place of 0.55, and at
fast_cold the procedure at the corner's own conditions picks code 3 for
lattice45, which lowers that bit's error but gains 0.21 deg on the eight
states against 0.29 deg before.

Flow bench under a parallel make
--------------------------------

*Failed.* The ``flow`` bench gave no figures in the first CI run. The stock
flow stopped at once with "No rule to make target 2_1_floorplan.sdc".

*Cause.* CI runs ``make -j4 check``, and the flags of that make (the job
count and its job server) reached the flow's own make through signoff and the
bench. The flow's rules are not safe for parallel jobs.

*Fix.* ``benches/flow.py`` starts the flow without the caller's make flags,
and a test checks that they are dropped. The flow sets its own parallelism
through ``NUM_CORES``.

Settle transient past its time-out
----------------------------------

*Failed.* In one CI run the settle transient at fast_cold had not finished
after its 25 minutes, so settling, function and flag_margin got no value
there. The other corners took 21 minutes and fast_cold 22 minutes in the run
before.

*Cause.* With lattice45 extracted the cascade holds about 250 transistors,
one a finger, and 400 capacitors, and the transient takes about 92,000 steps
of at most 4.9 ps. The model, logic and flow benches now share the machine
with the four settle runs.

*Fix.* The deck uses the KLU solver. At fast_cold, with two runs side by
side, it took 20.1 minutes against 24.7 with the default solver, and every
figure of the post script was the same to the last digit printed. The
bench's time-out is 30 minutes.

Cells on the spiral model
-------------------------

*Failed.* With the spirals on their pi model (``spice/spiral.lib``) in place
of the lumped inductor with 3 fF between its leads, and no other change, the
sparam bench at tt gave lattice45 a step of 40.1 deg at code 2, a cell match
of -10.2 dB, a cascade S11 of -11.9 dB and a phase error after trim of
5.1 deg, with every trim code at 0.

*Cause.* Each spiral carries its turn-to-turn and cross-under capacitance
across it and its oxide capacitance to the substrate at each end. lattice45's
L_x of 5.9 nH with 17 fF across and its off switch resonated at 12.1 GHz, and
the end capacitance of every arm spiral lands on a port node, by a different
amount in each state.

*Fix.* ``design/solve_cells.py`` solves each cell's arm spirals, port lines
and arm capacitors again on the spiral model, with the leads and core buses
at 1 nH/mm, and holds each arm's resonance above 17 GHz by the model's
expressions. lattice45's L_x came down to about 4 nH on an 8 um spaced
spiral.

Runaway C_s of lattice45
------------------------

*Failed.* Solved without a bound, lattice45 reached a flat step and -18 dB of
match with C_s at 2.6 pF and C_x at the least cap_cmim.

*Cause.* With the spirals' end capacitance on the port nodes, the solver
found its match with a series arm that is almost a short in state B. The
trim bank acts across C_s, and at 2.6 pF a unit of 0.6 deg would need about
220 fF a leg.

*Fix.* C_s of lattice45 is bounded at 1.2 pF in the solve, which costs about
1.5 deg of step spread over 9-11 GHz on the cell alone.

Symmetry of lattice180 with its leads
-------------------------------------

*Failed.* The first solve on the spiral model gave lattice180 a step of
178.5 deg, where the cell is exact by symmetry.

*Cause.* The lead estimates were taken from lattice45's floorplan, where L_x
reaches its mid-node pin across the core and L_s does not, so the two arms'
total inductance differed by 0.11 nH.

*Fix.* lattice180's series and cross arms are drawn alike, so both leads are
estimated the same (0.194 nH), and the step came back to 179.86 deg.

Arm resonance with a grounded gate
----------------------------------

*Failed.* The first arm resonance bench read 139 GHz for lattice90's L_s.

*Cause.* It tied the off switch's gate to ground, which shorted the gate
capacitances out of the capacitance across the arm. In the cell the gate sits
behind its own rhigh and floats at RF.

*Fix.* The bench drives the gate through the netlist's own gate resistor, and
lattice90's L_s then reads 35 GHz. The grounded figure is printed beside it.

Trim gain at fast_cold after the re-solve
-----------------------------------------

*Failed.* With lattice45's unit at 0.59 deg and its code 2 centred 0.3 deg low
at tt, which left half a unit at both ends of the range over the corners, the
procedure at fast_cold gained only 0.06 deg on the cascade (``trim_gain_own``)
and 0.07 deg on the model (``trim_lowers_error``, limit 0.1 deg).

*Cause.* lattice90 and lattice180 drift less than 0.1 deg over the corners on
the spiral model, so the gain rests on lattice45 alone. At fast_cold its step
sat 0.24 deg above the ideal, under half a unit, and the code that the
procedure chose barely moved the error.

*Fix.* The unit was made 0.49 deg (trim cap_cmim 7.8 um) and code 2 centred
0.16 deg low at tt, so that lattice45 lies about 0.13 deg beyond half a unit
at both slow_cold and fast_cold. The procedure then moves one code at both,
and the model's gain is at least 0.29 deg over the three samples at
fast_cold and slow_cold. As with lattice90 before (DR15), the top end of the
range keeps almost no spare at fast_cold: code 3 reaches the ideal step
within 0.02 deg.

Cross switches with narrow fingers
----------------------------------

*Failed.* Drawn as 15 um in four fingers of 3.75 um, the cross switches
passed DRC but failed LVS: one source or drain of S3 lost its connection to
inp in each half.

*Cause.* The layout script set every switch's straps at the height of its own
finger, while the rows are spaced for the widest finger, the series switches'
5 um. A narrower switch's drain strap stopped short of the inp plate.

*Fix.* The straps are placed at the row's finger, and a narrower switch
reaches them through longer Metal2 plates. The cross switches are now 20 um
in 16 fingers of 1.25 um, which also carries S3's current within the kit's
rules, where four 5 um fingers put 0.7 mA in each finger's Metal1.

Spiral model against the field solver
-------------------------------------

*Failed.* Against the Palace record, the hand model read the series L of
lattice45's L_x at 10 GHz 7% low (4.84 against 5.18 nH) and put less than half
the EM's capacitance across it (9.1 against 20.1 fF). With the arm spirals on
their EM elements, lattice45's 10 GHz step at tt fell from 44.84 to 39.1 deg
and lattice90's from about 90 to 87.7 deg, more than a quarter of their trim
units (0.39 and 0.49 deg).

*Cause.* The hand capacitance expressions leave out the coupling through the
oxide and the substrate, which roughly doubles the capacitance across the
large spirals. The current-sheet expression reads about 10% high on these
hollow coils. At 10 GHz the missing capacitance across outweighs the excess L,
so the series L read low.

*Fix.* ``design/fit_spiral.py`` sets a coefficient on each expression by least
squares over the record, the series branch first and then each end's shunt.
No expression meets an arm spiral within its bound (0.26 to 0.98% of series
L), so every arm spiral carries its own EM L and capacitance across as l_em and
c_em, and the cells were solved again.

One-face skin expression
------------------------

*Failed.* The spiral bench printed a skin-effect Q of 2.6 to 6.5 from
R = rho l / (w delta (1 - exp(-t/delta))), a factor 3.4 on R_dc at 10 GHz.

*Cause.* That expression assumes current on one face of a track much wider
than it is thick. A 2 x 3 um TopMetal2 track at 10 GHz (skin depth 0.91 um)
conducts round its whole perimeter.

*Fix.* The column was removed. The model's physical R is k_ac R_dc plus the
PCell's TopVia2 cuts, with k_ac = 1.27 at 10 GHz from the EM series branch.

Shunt branch of the spiral model
--------------------------------

*Failed.* After the fit, the end expressions miss the EM shunts by -61% to
+76% in C and -47% to +58% in G. The small one-turn lines read low and
the large coils high.

*Cause.* The EM's shunt barely grows with the coil's area (2.5 fF on the
smallest line against 5 to 7 fF on the largest coils at 10 GHz), while the oxide
capacitance of the expressions scales with the tracks' area. The ends see the
substrate through an oxide reactance of about 300 ohm, which the branch hardly
shows, so k_oxide runs to its upper bound of three times the hand value.

*Fix.* None yet. The row ``spiral_em_agreement`` holds the series L only, and
the shunts enter only the match. This is a limit of the model.

lattice45 on its arms' EM elements
----------------------------------

*Failed.* With its arm spirals on their EM elements, lattice45's 10 GHz step
at tt fell from 44.84 to 39.1 deg, about fifteen trim units. A solve of its
capacitors alone stopped with C_s at its 1.2 pF bound and the step still
1.5 deg high after its spirals had moved once.

*Cause.* The field solver puts about 19 fF across L_x, twice the hand value,
so the cross arm with its off switch resonates at 18.2 GHz (spiral bench), and
its effective inductance rises by about a fifth from 9 to 11 GHz. That moves
the step and tilts it from 48.0 to 43.2 deg over the band at tt. Each move of a spiral also changes its EM
elements, so a solve on predicted elements misses by a part of a degree.

*Fix.* The arms and lines were solved twice, each time with the new spirals
run through Palace and put on their own EM elements, and the capacitors last
with the spirals held (``--hold-spirals``). C_s may now reach 1.45 pF, and the
trim unit grew from 7.8 to 8.4 um, so lattice45 keeps 0.45 deg a code. The
slope over the band and the cell's match (-12.8 dB at tt) remain, and the
per-cell match rows stay on the open list.

Series capacitor past the generator's size
------------------------------------------

*Failed.* With C_s drawn at 30.46 um, LVS found the three trim capacitors of
each half on a net of their own, away from msp. After the bridge was widened,
LVS found C_s at 900 um2 against 927.8 um2 in the schematic.

*Cause.* The first metal6 bridge reached only 0.2 um into the series
capacitor's plate, whose metal the generator draws short of the capacitor's
edge at that size. Magic's cap_cmim generator also draws no side above 30 um.

*Fix.* The bridge reaches 1.5 um into the plate, and C_s stays under 30 um.
After the centring on the cascade it is 28.34 um.

Spirals below the stated Q
--------------------------

*Failed.* Taken from the Palace record, the physical Q at 10 GHz of the 2 um
spirals was 1.8 to 2.6 on the two-turn port lines and L_s, 4.2 to 5.4 on
lattice180's one-turn lines and 5.9 to 10.4 on the arm spirals, against the
Q of 15 that every row carries. TopMetal2's resistance rises by 22% from 27 to
85 C, so every spiral needs about 18.3 at 27 C.

*Cause.* At w = 2 um the PCell joins the turns through one TopVia2 cut of
1.1 ohm at each of its 2n connections, which is most of a small spiral's R.
A narrow one-turn spiral has no cuts, but its 31 um leads and its winding
give about 1 ohm for 0.1 to 0.2 nH. On the large arm spirals the capacitance
across takes a further fifth off the series branch's Q.

*Fix.* The lines and the small arm spirals take one turn of 24 um, which has
no cuts: at the PCell's least diameter (121 um) it gives 0.231 nH at Q 19.6.
Narrower single turns (6 to 16 um) stayed at Q 8.8 to 17.4, and a 12 um turn
at half the mesh read only 3.6% less R. lattice90's L_x takes three turns of
6 um at 10 um spacing (nine cuts a connection, Q 21.4), lattice45's two turns
of 9 um (Q 18.8) and lattice180's arms two turns of 10 um (Q 19.8). The least
physical Q is 15.4 at 85 C, on lattice45's L_x. The record keeps every
candidate (``design/em_spirals.toml``).

Spiral drawn at the PCell's least diameter
------------------------------------------

*Failed.* Three EM runs were recorded under an inner diameter smaller than
the one drawn: the record's one-turn 10 um line at d = 40 um and two 3-turn
candidates at 150 and 130 um.

*Cause.* inductor2 draws its least diameter (53.38, 170.82 and 196.95 um
there) in place of a smaller one, and says nothing.

*Fix.* ``design/em_spirals.py`` refuses a geometry under the PCell's least
diameter, and the three entries were relabelled to the diameter drawn. The
fit of the model's coefficients had used the mislabelled line and was run
again.

Wider spacing on a wide arm spiral
----------------------------------

*Failed.* A two-turn 8 um L_x at 16 um spacing (2.68 nH) carried 19.7 fF
across it in the field solver, no less than at 10 um, and its Q fell from
18.7 to 17.2.

*Cause.* On a wide track most of the capacitance across runs through the
oxide and substrate and the crossing, which the spacing hardly touches, while
the wider spacing loses mutual inductance between the turns.

*Fix.* None at that spacing. lattice45's L_x went to three 6 um turns at
10 um spacing first and then, for its arm resonance, to two 9 um turns at
10 um (see the next entry).

Arm resonance of lattice45's L_x with its lead pair
---------------------------------------------------

*Failed.* With L_x on three 6 um turns (2.97 nH, 20.9 fF across) and its
leads modelled as a drawn pair, lattice45's cross arm resonated at
16.19 GHz at tt, under the 16.5 GHz row.

*Cause.* The lead pair adds 2.1 fF across the arm, and the 3-turn spiral
at the PCell's least diameter for its width and spacing could not be made
smaller than 2.97 nH, above the 2.7 to 2.95 nH that the cell needs.

*Fix.* L_x takes two 9 um turns at 10 um spacing (2.40 nH with 21.8 fF
across), whose arm resonates at 17.7 GHz at tt and fast_cold; the least arm
resonance is now lattice90's L_x, 16.6 GHz at fast_cold.
Two 8 um turns at 300 um reached Q 14.96 at 85 C, just under 15, so the track
went to 9 um. The cell's match is about 1.5 dB worse than on the 3-turn
spiral.

Trim centring at 1.2 V
----------------------

*Failed.* ``design/center_trim.py`` said it took each corner's own supply,
but ran every corner at 1.2 V. At slow_hot's own 1.08 V, lattice45's code-2
step was 43.80 deg and code 0 reached only 44.75 deg.

*Cause.* The cascade deck wrote 1.2 V into its supply and its enables.

*Fix.* The spread is taken where production chooses the codes, at 27 C and
1.2 V on every corner's process, and the steps at each corner's own
temperature and supply are printed beside it. The range is set from the
first, with half a unit to spare at both ends.

Cap_cmim under 1.7 um in the layout script
------------------------------------------

*Failed.* Magic's cap_cmim generator draws no side under 2 um by default.
Given the kit's least of 1.14 um, a 1.14 um capacitor broke MIM.f (least
area 1.30 um2), and a 1.5 um one broke MIM.h (TopVia1 must be over MIM) at
lattice45's cross capacitor.

*Cause.* The generator's own limit is a default, not the kit's rule, and its
top contact and the strap's TopVia1 at the cross capacitor do not fit a plate
under 1.7 um.

*Fix.* The layout script passes the kit's least side to the generator, and
lattice45's C_x is drawn at 1.7 um, the least that passes DRC there.

Trim legs at the larger unit
----------------------------

*Failed.* With lattice45's trim unit grown from 8.4 to 15.11 um, a code-2 leg
takes about 17% of the series arm's current in place of 7%. Scaled from the
switch_current run, that is about 2.5 mA at +10 dBm, twice what the Metal1
fingers and Metal2 columns of the leg's three 4.7 um fingers carry within the
kit's current-density rules.

*Cause.* The legs were sized for the 8.4 um unit, and the unit grew with the
trim range that the 27 C spread asks.

*Fix.* None yet. The legs need about seven fingers, with their gate resistors
sized again for 1 ns, which also moves the trim centre. The item is among the README's open
items.

Trim range of lattice45 at 27 C
-------------------------------

*Failed.* At 27 C and 1.2 V, lattice45's code-2 step spreads over 1.7 to
1.9 deg across the process corners. Half a unit to spare at both ends of a
three-unit bank asks a unit of about 0.95 deg at the corner where the unit is
smallest, and the unit varies 1.4 times over the corners, so the fast corner's
slope would leave the -0.95 deg a code of trim_slope_45.

*Cause.* The spread follows the process and passive corners, and the step of
a cell whose series arm holds 1.6 pF moves by 0.0026 deg for each fF of it
(``design/center_trim.py``).

*Fix.* The unit went to 15.11 um (0.53 to 0.84 deg a code), and C_s to 29.33
um so that the ideal step lies between codes 1 and 2 at tt. The bank keeps
less than half a unit to spare at the slow and fast corners.

Trim procedure against the cells' reflections
---------------------------------------------

*Failed.* With lattice45's bank centred, the procedure at slow_cold's own
conditions lowered the 10 GHz rms by only 0.07 deg (trim_lowers_error asks
0.1), and a bank 0.4 deg lower made it worse at fast_cold (-0.28 deg).

*Cause.* In the cascade's combined states the 45 degree step sits a few
tenths of a degree above the bit's own step from word 0, because of the
reflections between the cells (lattice45's own match is -10 to -12 dB). The
procedure sets each bit on its own step, so the code nearest the ideal is not
the one of least rms.

*Fix.* lattice45's L_s was set to a single 24 um turn of d = 146 um
(0.285 nH), between the two cases, which gives 0.75, 0.24 and 0.20 deg at
slow_hot, slow_cold and fast_cold at the nominal sample and at least 0.18 deg
over three samples at slow_cold and fast_cold.

Trim at tt on a centred bank
----------------------------

*Failed.* With lattice90's ideal step set midway between codes 1 and 2 at
tt, the production procedure at tt took code 1 (0.375 deg from the ideal,
against 0.399 deg at code 2), and the cascade's 10 GHz rms error rose from
0.270 to 0.314 deg. The logic bench fails a trim that raises the error, and
CI on commit 587de9d failed on it.

*Cause.* As for lattice45 at slow_cold, the combined states see the bits'
steps moved by the reflections between the cells, so the code nearest the
ideal from word 0 is not always the one of least rms.

*Fix.* lattice90's C_s went from 17.05 to 17.02 um, which moves its steps
about 0.05 deg up, so the procedure keeps code 2 at tt.

Per-cell match on the wide spirals
----------------------------------

*Failed.* With the spirals drawn for Q 15, lattice90's output match at
fast_cold fell from -23.6 to -18.7 dB and its input to -19.3 dB, under the
-20 dB budget that both met before at that corner; lattice45's stays at -10.2
to -12.4 dB, and lattice180's output reaches -19.6 dB at the crossing
slow_bcs.

*Cause.* A 24 um single turn carries 48 to 75 fF from its ends to the
substrate, where the 2 um spirals carried about 5 to 11 fF, and the port
lines cannot go under 0.231 nH at that width. The solve meets the match at tt
only.

*Fix.* None yet. The rows stay on the open list; the cells are solved again
when lattice90 and lattice180 are drawn.

Phase shift over supply at the production codes
-----------------------------------------------

*Failed.* At slow_hot, with the codes that production chooses on that die
(0, 1 and 2), word 3's phase relative to word 0 moved 1.29 deg over
1.08-1.32 V against the 1 deg limit. The supply bench read each state's own
insertion phase at the default codes (0.61 deg), in which lattice45's two
states move in opposite directions and do not add, and cell45_supply read
each state alone as well.

*Cause.* A closed switch leaves a reactance of about Ron^2/X across the
element that it shorts: S2 a capacitive one in state A, S1 an inductive one
in state B, and S4's Ron sits in the cross arm of state B. As vdd_drv rises,
Ron falls and the two states move apart, so the step grows. lattice45 alone
moved 1.09 deg at code 0 at slow_hot and lattice90 0.31 deg. Code 0 moved
most, because a closed trim leg works the other way: its share of the series
capacitance grows as its Ron falls.

*Attempts.* Figures are the step change of lattice45 extracted, alone, at
slow_hot, worst code and frequency, and the cascade's S11 at fast_cold.

- S1, S2 and S4 twice as wide: 0.27 deg, but the cell's match fell from
  -11.3 to -7.4 dB, and was still -8.1 dB after its spirals and caps were
  solved again (a run on the extraction of the time, not kept).
- Two supply legs a half beside C_x, each a 25 x 14 um cap_cmim behind a
  9.34 um switch on en_b, drawn and extracted: 0.40 deg, but S11 reached
  -8.67 dB. The legs' plates and wiring put about 15 fF on nodes that a
  closed S2 joins to the output port in state A.
- One supply leg a half, a 28 x 11 um cap_cmim behind the trim unit's
  14 um switch, with the trim unit cut from 15.11 to 11 um and C_x left to
  S4's Coff (the least cap_cmim that the layout draws there cost 0.6 dB of
  match): 0.55 deg, and S11 -10.2 dB. A leg with 1.4 times the cap and 1.5
  times the switch reaches 0.45 deg, with the trim unit at 0.92 deg a code
  against trim_slope_45's 0.95, and its cap no longer fits the trim row
  (``design/supply_legs.py``, ``design/sweeps/supply_legs.json``).

*Fix.* The third attempt is drawn, and lattice90 takes two copies of its trim
unit's leg on en_b. The supply row now holds the phase shift at the
production codes and reads 0.36 to 0.46 deg over the corners in the CI run
on commit 7978008. cell45_supply stays open at 0.53 deg there against its
0.3 deg budget.

*Then.* The first CI run of the legs failed logic_bench: with L_x's track
across the wider core measured again (115 to 127 pH), lattice45's C_s of
22.64 um left its code-2 step 0.07 deg under the centre, the procedure took
code 1 at tt on the model, and the trim raised the 10 GHz rms from 0.49 to
0.56 deg. C_s went to the centred 22.37 um, where the procedure keeps code 2
and lowers the rms from 0.44 to 0.25 deg.
