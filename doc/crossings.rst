Crossings
=========

The locked corners of riblattice pair the slow process with the low supply and worst-case passives,
and the fast process with the high supply and best-case passives. The specification's ranges also
allow the crossed combinations, so the shortest bench of each block is run once at each of them,
outside CI, before the corners count as closed.

Corners
-------

==============  =======  =======  ========  =============
Crossing        Process  vdd (V)  Temp (C)  res, cap, hbt
==============  =======  =======  ========  =============
slow_cold_high  ss       1.32     -40       wcs
fast_hot_low    ff       1.08     85        bcs
slow_bcs        ss       1.08     85        bcs
fast_wcs        ff       1.32     -40       wcs
==============  =======  =======  ========  =============

slow_cold_high is slow_cold at the high supply, and fast_hot_low is the fast process hot and at the
low supply, which no locked corner covers. slow_bcs and fast_wcs set the transistors against the
passives.

sparam, supply, model and idle are run at every crossing. settle, the transient of the whole circuit with
the sequencer in co-simulation, is run at fast_hot_low alone because it is the longest bench by far.
The sparam bench also simulates each lattice cell alone, for its match and its step at each trim
code, so the cells need no bench of their own. Note that the supply bench sets the driver supply to
1.08 and 1.32 V itself, so at slow_cold_high it repeats the locked slow_cold corner. sparam chooses
its trim codes at 27 C and 1.2 V on the crossing's process and passives, as in production, and then
measures the eight states at the crossing's own temperature and supply.

Running
-------

``make crossings`` runs every bench at every crossing, two runs at a time, each as::

    signoff sim design/crossings.toml BENCH --corner CROSSING --samples 0 -j 1

``design/crossings.toml`` includes ``signoff/riblattice.toml`` and adds the four crossings. The
library, SPICE include, benches, rows and locked limits are therefore those that CI uses, and none of
them is copied. The file is kept out of ``signoff/`` because CI runs every configuration there. With
``--samples 0`` the mismatch row, which is held at tt only, is left out, so each crossing is one
nominal run on one core.

signoff empties a bench's run folder on its next run, so the target keeps what each run left in
``build/crossings/BENCH.CROSSING/``: signoff's printed output (``sim.log``), its exit status,
``values.csv`` and ``table.md``, the bench's own logs, and the first line of every netlist, which
tells a schematic from an extracted cell. The date, commit and changed paths are recorded before and
after the runs (``state`` and ``state.end``). signoff's verdicts read "on the schematic" also when
lattice45 runs extracted, so the table leaves that phrase out and the netlists are named from the
run folders instead.

signoff sim exits 1 when a row is missed, so a run counts as failed when a row of its bench got no
value in its ``values.csv`` (``benches/measured.py``, as ``make typical`` uses it). The target goes on
past a failure, names every failed run at the end and then exits non-zero. Missed rows are printed
but do not fail the target.

The results below are printed by ``doc/crossings.py`` from ``build/crossings``::

    build/venv/bin/python doc/crossings.py

To renew this record, run both commands, put the script's output in place of the text between the
two comments of the next section, and revise the paragraphs that follow it. Every figure in the
table comes from the run that the paragraph above it describes. Least margin is the distance to the limit
at the crossing where it is smallest, in the row's unit, and negative where the row is missed.

Results
-------

.. printed by doc/crossings.py from here

The runs started on 2026-12-21 00:57 UTC at commit 434dbe43db16. Tracked files changed while the runs were made (they ended on 2026-12-21 01:16 UTC), so a figure may come from a state between the two. Paths whose status changed while the runs were made: README.md, doc/results.py. lattice45 was simulated from a netlist that is not its schematic (lattice45, extracted by Magic) in 17 of 17 runs: sparam at slow_cold_high, sparam at fast_hot_low, sparam at slow_bcs, sparam at fast_wcs, supply at slow_cold_high, supply at fast_hot_low, supply at slow_bcs, supply at fast_wcs, model at slow_cold_high, model at fast_hot_low, model at slow_bcs, model at fast_wcs, settle at fast_hot_low, idle at slow_cold_high, idle at fast_hot_low, idle at slow_bcs, idle at fast_wcs. Every other cell was simulated from its schematic.

======  =======================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================
Bench   Figure                   Row                    Limit                      slow_cold_high  fast_hot_low  slow_bcs    fast_wcs    Least margin            Status
======  =======================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================
sparam  phase_rms_trim_deg       phase_error_rms        <= 8 deg                   1.274           0.9395        0.9999      0.9883      6.73 (slow_cold_high)   met
sparam  phase_rms_untrim_deg                                                       0.5953          1.399         1.487       0.7208
sparam  phase_rms_trim_wide_deg  phase_error_rms_wide   <= 10 deg                  3.003           3.204         3.304       2.636       6.7 (slow_bcs)          met, stretch
sparam  il_worst_db              insertion_loss_worst   <= 10 dB                   3.739           5.134         5.358       3.767       4.64 (slow_bcs)         met
sparam  amp_rms_db               amplitude_error_rms    <= 1.2 dB                  0.1141          0.1697        0.1795      0.1342      1.02 (slow_bcs)         met
sparam  s11_worst_db             s11_worst              <= -9 dB                   -17.8           -20.28        -16.86      -16.8       7.8 (fast_wcs)          met
sparam  s22_worst_db             s22_worst              <= -9 dB                   -18.43          -18.28        -16.84      -16.4       7.4 (fast_wcs)          met
sparam  trim_code_0                                                                1               2             2           1
sparam  trim_code_1                                                                1               3             3           1
sparam  trim_code_2                                                                2               2             2           2
sparam  seed                                                                       0               0             0           0
sparam  trim_departure_units     trim_binary            <= 0.5 unit                0.1522          0.1441        0.1454      0.1501      0.348 (slow_cold_high)  met
sparam  trim_unit_45_deg                                                           -0.5743         -0.6505       -0.6766     -0.5477
sparam  trim_unit_90_deg                                                           -0.629          -0.6442       -0.6469     -0.6155
sparam  trim_unit_180_deg                                                          -0.3254         -0.3269       -0.3186     -0.3324
sparam  trim_code_own_0                                                            2               2             1           2
sparam  trim_code_own_1                                                            1               2             3           1
sparam  trim_code_own_2                                                            2               2             2           2
sparam  trim_rms_default_deg                                                       0.45            0.1612        0.2858      0.6136
sparam  trim_gain_deg            trim_gain_own          >= 0.1 deg                 0.2771          0             0.06299     0.385       -0.1 (fast_hot_low)     missed at fast_hot_low, slow_bcs, held at slow_hot, slow_cold, fast_cold only
sparam  trim_gain_held_deg                                                         0.09499         -0.2494       -0.09031    0.4111
sparam  cell45_sdd11_db          cell45_sdd11           <= -20 dB                  -15.74          -17.68        -14.86      -18.68      -5.14 (slow_bcs)        missed at every crossing, pending
sparam  cell45_sdd22_db          cell45_sdd22           <= -20 dB                  -16.18          -16.93        -14.43      -18.98      -5.57 (slow_bcs)        missed at every crossing, pending
sparam  cell45_step_code0_deg                                                      45.95           46.23         45.97       46
sparam  cell45_step_code1_deg                                                      45.34           45.53         45.25       45.4
sparam  cell45_step_code2_deg                                                      44.8            44.91         44.63       44.88
sparam  cell45_step_code3_deg                                                      44.35           44.37         44.08       44.43
sparam  cell90_sdd11_db          cell90_sdd11           <= -20 dB                  -15.88          -18.62        -16.71      -17.25      -4.12 (slow_cold_high)  missed at every crossing, pending
sparam  cell90_sdd22_db          cell90_sdd22           <= -20 dB                  -16.52          -21.13        -18.91      -18.18      -3.48 (slow_cold_high)  missed at slow_cold_high, slow_bcs, fast_wcs, pending
sparam  cell90_step_code0_deg                                                      91.34           91.45         91.41       91.29
sparam  cell90_step_code1_deg                                                      90.74           90.78         90.75       90.69
sparam  cell90_step_code2_deg                                                      90.17           90.15         90.13       90.12
sparam  cell90_step_code3_deg                                                      89.63           89.54         89.53       89.58
sparam  cell180_sdd11_db         cell180_sdd11          <= -20 dB                  -21.77          -30.12        -29.07      -21.85      1.77 (slow_cold_high)   met
sparam  cell180_sdd22_db         cell180_sdd22          <= -20 dB                  -23             -23.18        -21.99      -22.98      1.99 (slow_bcs)         met
sparam  cell180_step_code0_deg                                                     -179.4          -179.3        -179.3      -179.4
sparam  cell180_step_code1_deg                                                     -179.7          -179.7        -179.7      -179.7
sparam  cell180_step_code2_deg                                                     180             -180          -180        179.9
sparam  cell180_step_code3_deg                                                     179.6           179.7         179.7       179.6
supply  phase_shift_deg          supply_phase_shift     <= 1 deg                   0.4843          0.3116        0.5098      0.2936      0.49 (slow_bcs)         met
model   agreement_deg            model_agreement        <= 2 deg                   0.01375         0.008607      0.007269    0.01033     1.99 (slow_cold_high)   met
model   trim_gain_deg                                                              0.2899          0             0.04965     0.3954
model   trim_gain_held_deg                                                         0.08883         -0.2572       -0.09206    0.4012
model   state_diff_deg           model_state_agreement  <= 0.5 deg                 0.02066         0.01542       0.01186     0.02374     0.476 (fast_wcs)        met
model   trim_slope_45_deg        trim_slope_45          >= -0.95 and <= -0.35 deg  -0.5715         -0.6481       -0.6743     -0.5449     0.195 (fast_wcs)        met
model   trim_slope_90_deg        trim_slope_90          >= -0.95 and <= -0.35 deg  -0.6314         -0.6461       -0.649      -0.6177     0.268 (fast_wcs)        met
model   trim_slope_180_deg       trim_slope_180         >= -0.5 and <= -0.15 deg   -0.3264         -0.3279       -0.3194     -0.3334     0.167 (fast_wcs)        met
model   model_rms_default_deg                                                      0.4491          0.1525        0.2797      0.6136
model   model_rms_trim_deg                                                         0.1592          0.1525        0.2301      0.2183
model   model_rms_held_deg                                                         0.3603          0.4098        0.3718      0.2125
model   transistor_rms_trim_deg                                                    0.1729          0.1612        0.2228      0.2286
model   trim_code_own_0                                                            2               2             1           2
model   trim_code_held_0                                                           1               2             2           1
model   trim_code_own_1                                                            1               2             3           1
model   trim_code_held_1                                                           1               3             3           1
model   trim_code_own_2                                                            2               2             2           2
model   trim_code_held_2                                                           2               2             2           2
model   seed                                                                       0               0             0           0
settle  settle_ns                settling               <= 20 ns                                   9.041                                 11 (fast_hot_low)       met
settle  states_half_lsb          function               >= 8                                       8                                     0 (fast_hot_low)        met
settle  states_quarter_lsb       function_typical       >= 8                                       8                                     0 (fast_hot_low)        met, held at tt only
settle  flag_margin_ns           flag_margin            >= 0 ns                                    10.99                                 11 (fast_hot_low)       met
idle    word_made                                                                  1.32            1.08          1.08        1.32
idle    delayed_level                                                              2.801e-09       4.706e-06     8.968e-08   5.344e-08
idle    current_running                                                            -2.719e-05      -2.479e-05    -2.267e-05  -2.914e-05
idle    current_stopped                                                            -1.477e-06      -1.241e-06    -5.05e-07   -1.781e-06
idle    supply_clocked_ua                                                          27.19           24.79         22.67       29.14
idle    supply_ua                static_current         <= 5 uA                    1.477           1.241         0.505       1.781       3.22 (fast_wcs)         met, held at tt only
======  =======================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================

No run failed.

.. to here

The runs were made on the design of commit 434dbe4. README.md and doc/results.py changed while they
ran, and neither is read by a bench, so every simulated file was that of the commit. lattice45 ran
from its Magic extraction with capacitance only, as ``signoff/riblattice.toml`` selects, and
lattice90, lattice180, the rail filter and the kit's standard cells ran from their schematics. The
runs took 19 minutes, and the settle transient alone took 18.

No simulation failed, and every binding row that holds at every corner is met at every crossing.
slow_bcs, slow transistors against fast passives, gives the least margin for more rows than any
other crossing. The binding rows that come closest to their limits are both found there: the
insertion loss at 5.36 dB against 10 dB and the phase change over supply at 0.51 deg against 1 deg,
each about half of its limit. The model agrees with the transistor cascade within 0.014 deg of
10 GHz rms phase error at every crossing. The function rows count all eight states, so a pass
always sits on their limit of 8.

Five rows miss at the crossings. The per-cell match of lattice45 and lattice90 misses its -20 dB
budget here as at the locked corners, worst at slow_bcs (lattice45 Sdd22 at -14.4 dB), and stays on
the open list. lattice180 alone keeps 1.8 dB of margin at slow_cold_high. trim_gain_own is held at
slow_hot, slow_cold and fast_cold only, but at fast_hot_low and slow_bcs the codes that the production
procedure chooses at the crossing's own temperature and supply lower the 10 GHz error by less than
0.1 deg (0 and 0.06 deg on the transistors, 0 and 0.05 deg on the model). At fast_hot_low every
bit's step at code 2 is within half a unit of its ideal, so the procedure keeps the default codes.
At slow_bcs it moves lattice45 to code 1 and lattice90 to code 3, which bring each bit's 10 GHz step
nearer its ideal but leave little gain on the eight states, because the procedure sets each bit from
word 0 alone and the cells interact through their port lines. Both cases stay on the open list
(``crossings:spec:trim_gain_own``). trim_lowers_error, held at the same three corners with three
samples, is not judged at the crossings, since they run the nominal sample only.

The trim made at 27 C and 1.2 V lowers the rms phase error at the hot crossings (1.40 to 0.94 deg at
fast_hot_low, 1.49 to 1.00 deg at slow_bcs) and raises it at the cold ones (0.60 to 1.27 deg at
slow_cold_high, 0.72 to 0.99 deg at fast_wcs), well inside the 8 deg limit in every case. The
static current, held at tt only, stays under 1.8 uA at every crossing with the clock stopped.
