Design review
=============

The plan was reviewed before design work by reviewers given only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was changed to fix it. No limit of the specification was eased.
The last column names the test or run that covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - Switch junction capacitance to vss (about 0.2 fF/um a terminal) was
       absorbed nowhere, so lattice45 in state B held about 190 fF on each
       port node and the cascade reached only -5.5 to -7 dB of return loss.
     - Port-node capacitance is absorbed into 100 ohm low-pass sections by the
       series lines Lp and Li (L = 50^2 x C_p a side). Mid-node capacitance is
       solved into the arm values.
     - ``sparam`` prints each cell's Sdd11 and Sdd22 (rows ``cell45_sdd11`` to
       ``cell180_sdd22``) beside the cascade's. ``design/junction_check.py``
       runs lattice45 with and without junction areas
       (``design/sweeps/junctions.json``).
   * - DR2
     - high
     - Sizing switches by Ron <= X/10 breaks the match, while Ron = X/5 moves
       the phase 1 to 1.3 deg over supply at slow_hot, since Ron changes about
       40% over 1.08-1.32 V.
     - Widths come from a sweep against two budgets a cell: Sdd11 and Sdd22 at
       -20 dB or better, phase change over supply at 0.3 deg or less.
     - ``supply`` at every corner. The width sweep is kept in
       ``design/sweeps/``.
   * - DR3
     - medium
     - Three cells at -16 dB each give -11.2 to -9.7 dB on the cascade, not
       -12 dB.
     - Each cell is held to -20 dB with junctions at every corner.
     - Project rows ``cell45_sdd11`` to ``cell180_sdd22`` at every corner.
   * - DR4
     - high
     - The typical optimum sat between trim codes, leaving about 1 deg that no
       code removes, and a common 10% MIM shift barely moved the optimum of a
       near-even split, so the search returned the default codes.
     - The typical optimum sits on code 2 (lattice180 symmetric at code 2) and
       the unit is sized from the spread of each bit's optimum, at most
       1.5 deg a code.
     - ``sparam`` prints each bit's step at each code and the chosen codes
       at every corner. At tt code 2 is every bit's optimum on the cascade
       with lattice45 extracted and the spirals on their model (44.84, 90.00
       and 180.00 deg), and so it is over the eight mismatch samples. The
       units are 0.49, 0.53 and 0.30 deg a code as the bank moves both words
       (DR14, DR15). The model bench at slow_hot, slow_cold and fast_cold
       with three seeds prints each bit's code and ``trim_gain_deg`` (row
       ``trim_lowers_error``, at least 0.28 deg over the samples).
   * - DR5
     - medium
     - The even split is the flattest for ideal elements, and an uneven split
       shrinks the reactances and doubles the switch widths of DR1.
     - The split is chosen by a sweep with every parasitic in place, for
       flatness and equal loss of the two states, and kept.
     - Split sweep at tt in ``design/sweeps/``, reading the step at 9, 10 and
       11 GHz.
   * - DR6
     - medium
     - lattice180 built from off-switch capacitance alone needs 550-800 um
       switches, with 60-90 fF on every node and 2 pF more gate on the rail.
     - cap_cmim arm capacitors in every cell.
     - Schematics of all three cells; per-cell match rows at every corner.
   * - DR7
     - high
     - With the clock running the sequencer draws about 47 uA, a clock stopped
       one edge after a change leaves a bit in BREAK, and d_cosim draws no
       supply current.
     - clk may stop only while delayed is low. A clock gate lowers the clocked
       idle current. The idle bench runs the synthesised sequencer as kit
       standard cells.
     - ``idle`` prints ``supply_ua`` (clock stopped) and
       ``supply_clocked_ua``. ``tests/test_sequencer.py`` stops the clock
       low and high right after a change and checks that the change is made
       when it runs again. The ``logic`` bench stops the clock right after
       ``delayed`` falls with a word change while stopped (check
       ``clock_stop``, row ``logic_bench``).
   * - DR8
     - medium
     - At slow_cold rhigh is 1.25 times higher and colder, so R_g C_g grows to
       2.2 ns and the phase settles about 9 ns after make, after delayed fell
       with SETTLE = 2.
     - SETTLE = 3, R_g C_g at most 1.0 ns at tt, and a project row
       ``flag_margin`` of at least 0 ns at every corner.
     - ``settle`` at every corner prints ``flag_margin_ns``.
   * - DR9
     - medium
     - Words changing every 8 ns sag vdd_drv by 26%.
     - Word changes at least 40 ns apart; R_f C_g <= 2 ns, C_f >= 20 C_g,
       R_f C_f >= 40 ns.
     - ``settle`` holds a burst of nine changes 40 ns apart at every corner.
   * - DR10
     - low
     - A reset released 1 ns before an edge let that edge make while the old
       gate was still at 0.62 V; power-up without reset could hold both
       enables high.
     - Reset release through two flops and one full clock of BREAK after it.
       The unused state code decodes as BREAK.
     - ``logic`` bench (row ``logic_bench``): short reset pulses released
       100 ps either side of an edge, resets in the middle of a sequence and
       the unused code forced on one bit and on all bits; the reset test in
       Icarus (row ``logic_reset``).
   * - DR11
     - medium
     - The planted fault "trim bank across L_s" cannot fail
       ``trim_lowers_error``, since the search then gains more.
     - The model-visible circuit fault aims at each bit's signed trim slope.
     - Planted fault ``trim_bank_across_ls`` moves the lattice90 bank across
       L_s in the schematic. The project row ``trim_slope_90`` on the model
       bench (between -0.95 and -0.35 deg a code, -0.59 to -0.66 on the clean
       design) then fails at every corner, the slope having turned positive
       (+0.55 deg a code at slow_hot).
   * - DR12
     - low
     - The settle transient takes 4 to 8 minutes a corner, over the 3 minutes
       planned.
     - 4 to 8 minutes a corner on parallel workers, only the needed nodes
       saved.
     - ``signoff run``: the settle transient takes about 21 minutes a corner
       with the extracted lattice45 and the spirals on their model, on the
       KLU solver (402 ns simulated, five nodes saved), and the whole run
       23 minutes on 8 cores (recorded in the README).
   * - DR13
     - medium
     - The phase-error bench searched new trim codes at every corner
       temperature, while a die is trimmed once in production. Codes one step
       off at the other temperature can add 2.8 deg rms in use.
     - ``sparam`` picks the codes once for each process corner and mismatch
       sample at 27 C and 1.2 V, and holds them at the corner's temperature
       and supply.
     - ``sparam`` at slow_hot, slow_cold and fast_cold prints the codes found
       at 27 C and 1.2 V and the phase error at the corner.
   * - DR14
     - high
     - The lattice45 bank was not binary. At tt its 10 GHz step was 45.32,
       45.05, 45.00 and 44.74 deg at codes 0 to 3, so codes 1 and 2 lay
       0.05 deg apart. A 2 fF leg across the 851 fF C_s moves the step by at
       most 0.05 deg, so most of each leg's effect came from parts that were
       equal in both legs and landed on the port node when the switch closed.
     - The 2-unit leg is two copies of the unit leg, so every part doubles.
       The leg's parts were swept on lattice45 alone first: a unit leg with
       no capacitor still moved the step by 0.36 deg, and about 1 fF on a
       port node moves it by 0.09 deg against 0.024 deg per fF across C_s.
       The trim gate now has a 20 um rhigh, which floats it at RF, and the
       inner node a 4 um rhigh in place of the 40 um rppd. The unit was then
       sized from the spread (about 62 fF in lattice45 and 12 fF in
       lattice90, the smallest cap_cmim in lattice180).
     - Project row ``trim_binary`` on ``sparam``: the worst code step departs
       at most 0.5 unit from the bit's mean step, at 27 C and 1.2 V and at the
       corner's own conditions, every corner (0.13 unit at most over the four
       corners, with lattice45 extracted). The fault of DR11 is planted in
       lattice90, whose 12 fF unit dominates the parts of its legs, and is
       caught by the sign of the trim slope.
   * - DR15
     - high
     - With the codes chosen at 27 C and held, the 10 GHz error at fast_cold
       fell only from 0.449 to 0.380 deg, and lattice90 at fast_cold sat at
       90.46 deg at code 2 with code 3 reaching only 90.14 deg.
     - ``sparam`` also runs the procedure at the corner's own temperature and
       supply and prints its gain beside the gain of the held 27 C codes.
       Each bank's unit and code-2 centre were set from the cascade's steps
       at every corner's own conditions. lattice90 drifts up at fast_cold and
       down at slow_cold, so a half unit to spare at the top end at
       fast_cold and a gain at fast_cold cannot both hold: the centre was
       chosen for the gain, and code 3 reaches 0.18 deg below the ideal at
       fast_cold, 0.27 unit inside the end rather than 0.5. The extracted
       lattice45 keeps 0.55 unit at the bottom end at slow_hot and 0.48 unit
       at the top end at fast_cold.
     - Project row ``trim_gain_own`` on ``sparam`` at slow_hot, slow_cold and
       fast_cold (at least 0.1 deg): 0.75, 0.49 and 0.29 deg. Row
       ``trim_lowers_error`` on the model bench, the procedure run on the
       model's tables made at the corner's own conditions, three samples at
       each corner: at least 0.63, 0.41 and 0.28 deg. On the spiral model
       lattice90 and lattice180 drift under 0.1 deg over the corners, and
       the same trade fell on lattice45: its code 2 sits 0.16 deg low at tt
       so that the procedure moves a code at slow_cold and fast_cold, and
       code 3 reaches the ideal step at fast_cold with almost no spare.

Third round: the drawn macro
----------------------------

The plan's section on the drawn macro was reviewed by one reviewer given the
specification, the plan, the limits files of the blocks still to be drawn and
the landed design with lattice45 extracted. The layout rows (DR21 to DR23)
came from reading the lattice45 drawing and its extraction. A finding whose
part belongs to a block not drawn yet is marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR16
     - high
     - The settle transient already takes 12 to 22 minutes a corner with
       lattice45 extracted. With three cells extracted it would pass its
       30-minute time-out, and settling, function, function_typical and
       flag_margin would fail at every corner.
     - Settle is timed alone at slow_cold on the drawn cascade first, and its
       time-out, any split of its word sequence and the CI budget are set from
       that run. The whole transient runs as a recorded make target outside
       CI.
     - Open: it applies once lattice90 and lattice180 are drawn. With
       lattice45 alone extracted and the spirals on their model, CI's settle
       runs stay within their 30 minutes (README).
   * - DR17
     - high
     - A 20 dB rail filter row at 250 MHz passed with 8 of its 10 MIMs open,
       while that filter drooped 14.5% on a full-word change.
     - The locked row asks 34 dB. The droop and R_f C_g rules become project
       rows on the extracted filter, and the 40 ns burst stays whole in one
       settle piece.
     - Open: the rail filter is not drawn yet, so ``rail_filter_function``
       stands in ``signoff/pending``.
   * - DR18
     - high
     - A pi spiral model without capacitance across the spiral or substrate
       resistance cannot show an arm's resonance. lattice45's 5.9 nH L_x with
       22 to 35 fF across it resonated at 11 to 14 GHz.
     - ``spice/spiral.lib`` carries turn-to-turn and cross-under capacitance
       across the spiral and an oxide capacitance to a substrate RC at each
       end. lattice45's L_x is 4.05 nH on a 3-turn spiral at 8 um spacing,
       and its cross switches are 20 um in 1.25 um fingers.
     - ``spiral`` bench (L, Q, physical Q, self-resonance, outer size) and
       the project row ``arm_resonance`` at 16.5 GHz or more at every corner:
       the least is lattice90's L_x with its lead pair at 16.6 GHz at
       fast_cold (CI run on commit 0c23f5a). The EM record
       ``design/sweeps/em_spirals.json`` checks the model's branches against
       Palace runs of the drawn PCell, and every cell spiral carries its own
       EM elements (DR25, DR34 to DR38).
   * - DR19
     - high
     - Drawn, lattice180 loses its symmetry. Its step moves about 0.42 deg per
       fF of difference across C_s and C_x, and its bank reaches only
       -0.33/+0.66 deg about code 2.
     - Series and cross arms drawn alike, with a dummy cross-over on the series
       arms, a project row on the extracted step, and the unit sized again from
       the extracted spread.
     - Open: lattice180 is not drawn yet. Its lead estimates in
       ``spice/cell180.spice`` are already equal for both arms, since an
       unequal estimate moved the step to 178.5 deg (``doc/failures.rst``).
   * - DR20
     - medium
     - Capacitance-only extraction leaves out the RF buses' inductance inside a
       core (0.05 to 0.1 nH across lattice45), so a re-solve on the extraction
       is blind to it.
     - Each core bus and spiral lead enters ``spice/cellNN.spice`` at 1 nH/mm
       of drawn length before the arms and lines are solved again: measured
       on lattice45's drawing, estimated from the same floorplan for the other
       cells.
     - ``design/solve_cells.py`` and its records; the per-cell match and step
       rows of ``sparam`` and ``lattice45_function``.
   * - DR21
     - medium
     - Each switch's substrate ring reached vss through one narrow strap and a
       single pin at the right edge, about 16 ohm from S1p's ring.
     - A Metal1 to Metal3 vss stack along the axis, every ring tied on two
       sides, vss pins on both edges.
     - ``make vss-resistance``: every ring of lattice45 under 1.2 ohm to its
       pins, S1 and S2 about 0.6 ohm (README, Layout).
   * - DR22
     - medium
     - At +10 dBm S2 carried 9.8 mA rms and S1 11.4 mA rms, about 0.76 mA in a
       0.2 um Metal2 column against the kit's 0.6 mA rule and 0.38 mA in
       finger Metal1 against 0.36 mA.
     - Straps, columns and the share of each finger under its vias sized for
       each switch's current at +10 dBm against the kit's current-density
       rules.
     - The current table in the README's Layout section, from a 10 GHz AC
       run of the extracted cell at tt.
   * - DR23
     - low
     - ``layout/gds_fixup.py`` painted EXTBlock and nSD on resistor cells by
       name and never checked that it found them all. DRC cannot tell rppd
       from rhigh, and the kit's density deck was not run.
     - The fix-up fails unless every PolyRes shape ends under EXTBlock and it
       painted as many rhigh cells as the schematic holds. Density is run once
       on the assembled macro.
     - ``tests/test_layout.py`` (a cell left unpainted and a wrong count fail);
       the fix-up's own count in every build. Density is open until the macro
       is assembled.
   * - DR24
     - high
     - With 1.5 fF/nH across each spiral and 3 fF/nH from each end, the
       cascade at tt, codes 2, went from 0.84 to 5.3 deg rms untrimmed,
       lattice45's step from 44.8 to 40.1 deg and S11 from -19.2 to -13.2 dB,
       beyond what the trim takes up.
     - The spiral pi model, with its series resistance for the stated Q of 15
       at 10 GHz, replaces the lumped inductor in every row, and all three
       cells are solved again on it.
     - Every binding row at every corner on the spiral model (README,
       Results); ``spiral`` bench.

Fourth round: drawn spirals, leads and trim range
-------------------------------------------------

The plan's sections on spiral loss and the leads were reviewed on the landed
design: a read of its netlists, schematics and design scripts with short
ngspice runs at tt, a filament (PEEC) solve of the eleven spirals, the kit's
inductor2 PCell instantiated to count its via cuts and read its feed, and a
cascade on plain decks with each spiral's series R set from its drawing. One
reviewer then read the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR25
     - high
     - The drawn spirals miss the stated Q. The one-face skin expression (a
       factor 3.4 on R_dc) printed a skin-effect Q of 2.6 to 6.5, but a
       2 x 3 um track conducts round its perimeter, with R_ac/R_dc of 1.11 to
       1.23. The PCell puts one TopVia2 cut of 1.1 ohm at each of its 2n
       connections at w = 2 um, which holds the port lines near Q = 3 and
       L_x near 12. With each spiral's R so set, the cascade at tt loses
       7.68 dB in place of 4.38 dB, and the 10 dB loss row could not fail
       (about 9.5 dB at slow_hot).
     - Each geometry is chosen again for a physical Q of at least 15 at
       85 C, from the EM record with TopMetal2's 3800 ppm/K. The lines and
       the small arm spirals take one 24 um turn, which has no cuts, the
       45 and 90 degree L_x two 9 um turns and three 6 um turns, and
       lattice180's arms two 10 um turns. The rows keep Q = 15.
     - ``spiral_q_physical`` (least physical Q of any cell spiral, at least
       15 at every corner) and ``loss_physical_excess`` (the cascade's
       worst loss with every spiral's physical R, at most 0.1 dB over the
       stated-Q figure), both on the EM record through ``r_em``. Candidates
       and the three rounds in ``design/em_spirals.toml`` and
       ``doc/failures.rst``.
   * - DR26
     - high
     - inductor2 places its pins about 30 um below the winding on a
       TopMetal1 pair, which the pi model left out. L_s's feed loop moved
       lattice45's step from 44.84 to 46.04 deg, and with the feed on every
       spiral the untrimmed rms error rose from 0.64 to 1.54 deg.
     - The pi model carries the feed pair's L and R, and every cell spiral
       now carries its own EM elements (series L, capacitance across,
       physical R and both ends), in which the feed is included.
     - The EM record's ports sit at the PCell's pins, so each cell spiral's
       elements include its feed; ``spiral_em_agreement`` and the cells
       solved again on them.
   * - DR27
     - high
     - L_s's lead was counted as two independent 40 um wires (80 pH); as the
       pair it is drawn as it is about 35 pH. The input bus was lumped at
       50 pH, but it feeds S1 at 24 um and S3 at 111 um. Lead capacitance
       (0.087 fF/um) moved the step -0.23 deg and the match by 1.5 to
       2 dB, and the lead pair's capacitance across L_x takes its arm
       resonance to about 16 GHz, which a row counting only the spiral and
       switch does not see.
     - Each arm spiral's leads are a ``leadpair`` in ``spice/spiral.lib``:
       two TopMetal2 tracks side by side with their self and mutual
       inductance, R, the capacitance between them and to the substrate.
       ``arm_resonance`` counts the pair. The core buses are still lumped
       at one point each.
     - ``arm_resonance`` on the spiral bench with the lead pairs; the cells
       solved again. Open: splitting the buses at the devices needs a core
       pin at each device (README, open items).
   * - DR28
     - medium
     - ``design/center_trim.py`` ran every corner at 1.2 V, while its
       docstring, the README and the datasheet said "own supply". At
       slow_hot's own 1.08 V lattice45's code-2 step was 43.80 deg, and
       code 0 reached only 44.75 deg.
     - The range is set from the spread at 27 C and 1.2 V on each corner's
       process, and the spread at each corner's own temperature and supply
       is printed beside it. lattice45's unit grew to 13.68 um (about
       0.85 deg a code) and lattice90's to 3.64 um (about 0.75 deg).
     - ``center_trim.py spread`` (``design/sweeps/spread.json``);
       ``trim_binary``, ``trim_gain_own`` and the slope rows. lattice45's
       27 C spread (1.7 deg) needs a unit of about 0.95 deg where its unit is
       smallest, which takes the fast corner past the slope row's 0.95, so
       its bank keeps less than half a unit to spare (``doc/failures.rst``).
   * - DR29
     - medium
     - The supply row read 0.81 deg at slow_hot against 1 deg, and
       lattice45's step alone moved 0.4 deg from 1.2 to 1.08 V. The trim
       cannot take this up, since the binding rows hold the 27 C codes.
     - A project row per cell at 0.3 deg on the cell's step at every code,
       and a sweep of lattice45's supply legs at slow_hot
       (``design/supply_legs.py``, DR39).
     - ``cell45_supply``, ``cell90_supply`` and ``cell180_supply`` on the
       sparam bench. lattice45 reaches 0.53 deg at slow_hot with its supply
       leg, and its row stays open with that figure
       (``design/sweeps/supply_legs.json``).
   * - DR30
     - medium
     - The 2.9 kohm rhigh on every gate shunts the switch node; the 150 um
       switch already has R_g C_g = 0.70 ns.
     - Each R_g is sized for R_g C_g of 1.0 ns at tt from its switch's
       on-state C_g, with its figure in its note. lattice45's trim gates
       had 65.1 kohm (1.57 ns) and now have 41.3 kohm.
     - A sparam and settle run at tt, on the design of that time, against
       the same run with the old resistors: worst cascade loss 4.63 to
       4.31 dB, settling 9.17 to 9.44 ns. ``settling`` at every corner
       (11.0 ns at slow_cold in the CI run on commit 0c23f5a).
   * - DR31
     - medium
     - lattice90's C_B (1.38 um) and lattice180's trim unit (1.15 um) are
       under the 2 um that the layout script drew, and lattice45's C_B sat
       at its lower bound on a node that L_x's end already loads.
     - The layout script passes the kit's least side to Magic's
       generator. Removing lattice45's C_B moved its step 0.02 deg and
       bettered its match by 0.05 to 0.14 dB, so it was removed.
       lattice45's C_x is drawn at 1.7 um, the least that passes DRC beside
       its strap.
     - DRC and LVS of lattice45; the trim slope rows. lattice90 and
       lattice180 are drawn in the next work.
   * - DR32
     - low
     - The band codes set each bit on its own 10 GHz step, and in the hot
       bands they raised the 9-11 GHz error by 0.2 to 0.4 deg over the
       single 27 C set.
     - Each band's set is the one of the 64 with the least 9-11 GHz rms
       on the model at the worse end of the band.
     - ``make bands`` (``doc/bands.md``), with tests in
       ``tests/test_bands.py``.
   * - DR33
     - low
     - The datasheet gave 20 kohm of port bias where a port sees 10 kohm,
       and several schematic notes were stale (trim units, the C_B note,
       one gate-resistor note for every switch).
     - Notes and datasheet follow the design.
     - Reading.

Fifth round: the EM check
-------------------------

The plan's paragraph on the EM check was reviewed by one reviewer, given the
specification and the plan, by reading and hand arithmetic. Nothing was
simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR34
     - high
     - One-port L and Q with one end grounded cannot separate the
       capacitance across a spiral from that at its ends. For lattice45's
       6 nH L_x, w^2 L C is about 0.64 at 10 GHz, so it reads about 17 nH
       and Q 5. The port gaps add 10 to 20 pH, 4 to 7% of a 0.28 nH line.
     - The record keeps the de-embedded two-port's branches, -1/Y21 and each
       end's Y11 + Y21, and each branch is fitted separately.
     - The EM record's branch columns: series L and R from -1/Y21, and the C
       and G of each end's shunt, at 9, 10 and 11 GHz, with each port
       sheet's inductance taken out of Z11 and Z22 first.
   * - DR35
     - high
     - One fit over spirals from 0.2 to 6 nH, within 3% in L and 10% in Q,
       passes on average. But 3% on L_x moves lattice45's step 1.3 deg
       against a bank of +1.02/-0.43 deg, and 10% in Q costs about 0.3 dB.
       The hand model already read 8.5% high in L on the trial coil.
     - Each spiral is bounded by its cell's sensitivity, a quarter trim unit
       of step or 0.05 dB of loss. The EM check comes before the geometries
       are chosen for Q.
     - Project row ``spiral_em_agreement`` on the ``spiral`` bench, each cell
       spiral's series L at 10 GHz against the record in units of its own
       bound (``design/sweeps/spiral_bounds.json``: 0.26 to 0.98% on the
       arms, 5.5 to 198% on the port lines). No expression meets an arm that
       closely, so every arm spiral carries its own EM elements.
   * - DR36
     - medium
     - The octagon check had no pass band, and Palace already missed the
       measured differential Q by 20%. The 12 um octagon has many cuts a
       connection, so it never tests the single 1.1 ohm cuts that limit the
       2 um spirals.
     - Pass bands of 10% in differential L and 20% in one-end Q, a 2 um,
       three-turn spiral's low-frequency R beside R_dc and its cuts, and one
       run at half the mesh.
     - The flow checks that ``design/fit_spiral.py`` prints from the record:
       the octagon at +4.2% in differential L and -10.4% in one-end Q, the
       half mesh at -0.95% in series L and -0.02% in series R, and
       lattice180's arm spiral at 12.59 ohm at 0.5 GHz against 12.45 ohm of
       R_dc and six cuts. All pass.
   * - DR37
     - medium
     - At 9.3 GB on 6 ranks the runs go one at a time, 3 to 5 hours in all.
       With 2 um tracks and a finer mesh the element count grows 4 to 8
       times, past 23 GB.
     - Time and memory are measured on L_x first. The record is solved at
       9, 10 and 11 GHz only, and conductivity boundaries on the top metals
       are used where memory needs it.
     - The record's wall time, ranks and peak memory of each run, beside its
       tetrahedra and unknowns. On L_x a 2 um mesh with the adaptive sweep
       took 529 s and 7.6 GB, and 3 um with three exact points 344 s and
       4.9 GB. The first batch of 16 geometries took about 33 minutes and
       6.5 GB at most, with every conductor a volume.
   * - DR38
     - medium
     - A CI row that holds a Q = 15 model to the record fails a spiral with
       an EM Q of 18. A least-Q row that reads the fitted model passes an EM
       Q of 13.7. A record with no resonance inside a 30 GHz sweep could not
       run.
     - The model gives a physical R and a stated R (Q = 15). CI holds only
       the series L against the record, the least-Q and loss rows read the
       physical branch, and "above the sweep" is a recorded value.
     - ``spice/spiral.lib`` takes the stated R = 2 pi f0 L / 15 at
       physical=0, on which every row runs, and at physical=1 the spiral's
       EM series R (r_em) or k_ac R_dc + R_cuts, raised at 3800 ppm/K. ``spiral_em_agreement`` compares series L on the physical
       R, the ``spiral`` bench prints each spiral's physical Q beside its EM
       Q, and the record gives each self-resonance or "above the sweep". The
       least-Q and loss rows, ``spiral_q_physical`` and
       ``loss_physical_excess``, read each spiral's EM series R (DR25).
   * - DR39
     - high
     - The supply row read each state's own phase at default codes; at
       slow_hot, production codes, word 3 moved 1.29 deg.
     - Row reads phase shift at production codes; supply legs hold the
       steps.
     - ``supply``
