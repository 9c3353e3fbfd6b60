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

sparam, supply, model, idle and spiral are run at every crossing. settle, the transient of the whole circuit with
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

The runs started on 2026-12-21 06:38 UTC at commit 0e4b3d525303. The work tree was dirty: doc/datasheet.md. Tracked files changed while the runs were made (they ended on 2026-12-21 07:03 UTC), so a figure may come from a state between the two. Paths whose status changed while the runs were made: README.md, doc/bands.md, doc/design_review.rst, doc/failures.rst, doc/lattice45_layout.png, doc/match_tt.png, doc/settle_tt.png, doc/states_tt.png, doc/trim_steps.png, signoff/pending. lattice45 was simulated from a netlist that is not its schematic (lattice45, extracted by Magic) in 21 of 21 runs: sparam at slow_cold_high, sparam at fast_hot_low, sparam at slow_bcs, sparam at fast_wcs, supply at slow_cold_high, supply at fast_hot_low, supply at slow_bcs, supply at fast_wcs, model at slow_cold_high, model at fast_hot_low, model at slow_bcs, model at fast_wcs, settle at fast_hot_low, idle at slow_cold_high, idle at fast_hot_low, idle at slow_bcs, idle at fast_wcs, spiral at slow_cold_high, spiral at fast_hot_low, spiral at slow_bcs, spiral at fast_wcs. Every other cell was simulated from its schematic.

======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================================
Bench   Figure                              Row                    Limit                      slow_cold_high  fast_hot_low  slow_bcs    fast_wcs    Least margin            Status
======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================================
sparam  phase_rms_trim_deg                  phase_error_rms        <= 8 deg                   0.9131          0.6896        0.6799      0.8645      7.09 (slow_cold_high)   met
sparam  phase_rms_untrim_deg                                                                  0.5664          0.7508        0.7172      0.5325
sparam  phase_rms_trim_wide_deg             phase_error_rms_wide   <= 10 deg                  2.247           2.109         2.091       2.081       7.75 (slow_cold_high)   met, stretch
sparam  il_worst_db                         insertion_loss_worst   <= 10 dB                   3.865           5.163         5.382       3.91        4.62 (slow_bcs)         met
sparam  amp_rms_db                          amplitude_error_rms    <= 1.2 dB                  0.09817         0.107         0.07725     0.107       1.09 (fast_wcs)         met
sparam  s11_worst_db                        s11_worst              <= -9 dB                   -17.23          -17.82        -16.05      -15.35      6.35 (fast_wcs)         met
sparam  s22_worst_db                        s22_worst              <= -9 dB                   -21.01          -18.44        -15.95      -17.88      6.95 (slow_bcs)         met
sparam  trim_code_0                                                                           1               3             2           1
sparam  trim_code_1                                                                           2               2             3           2
sparam  trim_code_2                                                                           2               2             2           2
sparam  seed                                                                                  0               0             0           0
sparam  trim_departure_units                trim_binary            <= 0.5 unit                0.1314          0.1235        0.1241      0.1293      0.369 (slow_cold_high)  met
sparam  trim_unit_45_deg                                                                      -0.4089         -0.4451       -0.46       -0.3918
sparam  trim_unit_90_deg                                                                      -0.5183         -0.5435       -0.5422     -0.5098
sparam  trim_unit_180_deg                                                                     -0.295          -0.2973       -0.2895     -0.3021
sparam  trim_code_own_0                                                                       2               1             1           2
sparam  trim_code_own_1                                                                       2               2             2           2
sparam  trim_code_own_2                                                                       2               2             2           2
sparam  trim_rms_default_deg                                                                  0.1212          0.1668        0.3137      0.1006
sparam  trim_gain_deg                       trim_gain_own          >= 0.1 deg                 0               -0.02354      0.1485      0           -0.124 (fast_hot_low)   missed at slow_cold_high, fast_hot_low, fast_wcs, held at slow_hot, slow_cold, fast_cold only
sparam  trim_gain_held_deg                                                                    -0.1389         -0.3133       -0.2156     -0.1761
sparam  cell45_sdd11_db                     cell45_sdd11           <= -20 dB                  -15.98          -16.86        -14.68      -18.3       -5.32 (slow_bcs)        missed at every crossing, pending
sparam  cell45_sdd22_db                     cell45_sdd22           <= -20 dB                  -15.72          -16.23        -13.94      -18.46      -6.06 (slow_bcs)        missed at every crossing, pending
sparam  cell45_loss_db                                                                        1.271           1.611         1.724       1.219
sparam  cell45_step_code0_deg                                                                 45.66           45.69         45.38       45.73
sparam  cell45_step_code1_deg                                                                 45.23           45.2          44.88       45.31
sparam  cell45_step_code2_deg                                                                 44.85           44.77         44.44       44.95
sparam  cell45_step_code3_deg                                                                 44.52           44.38         44.04       44.62
sparam  cell90_sdd11_db                     cell90_sdd11           <= -20 dB                  -20.33          -20.12        -19.5       -19.47      -0.532 (fast_wcs)       missed at slow_bcs, fast_wcs, pending
sparam  cell90_sdd22_db                     cell90_sdd22           <= -20 dB                  -23.67          -24.48        -21.36      -21.97      1.36 (slow_bcs)         met
sparam  cell90_loss_db                                                                        1.306           1.702         1.754       1.296
sparam  cell90_step_code0_deg                                                                 91.39           90.98         90.88       91.44
sparam  cell90_step_code1_deg                                                                 90.9            90.43         90.33       90.95
sparam  cell90_step_code2_deg                                                                 90.42           89.9          89.81       90.48
sparam  cell90_step_code3_deg                                                                 89.98           89.39         89.3        90.03
sparam  cell180_sdd11_db                    cell180_sdd11          <= -20 dB                  -22.93          -33.77        -33.07      -22.85      2.85 (fast_wcs)         met
sparam  cell180_sdd22_db                    cell180_sdd22          <= -20 dB                  -27.47          -22.06        -20.63      -26.89      0.634 (slow_bcs)        met
sparam  cell180_loss_db                                                                       1.39            1.88          1.972       1.384
sparam  cell180_step_code0_deg                                                                -179.4          -179.3        -179.3      -179.4
sparam  cell180_step_code1_deg                                                                -179.7          -179.6        -179.6      -179.7
sparam  cell180_step_code2_deg                                                                -180            -179.9        -179.9      -180
sparam  cell180_step_code3_deg                                                                179.7           179.8         179.8       179.7
supply  phase_shift_deg                     supply_phase_shift     <= 1 deg                   0.7296          0.4567        0.6984      0.4715      0.27 (slow_cold_high)   met
model   agreement_deg                       model_agreement        <= 2 deg                   0.001306        0.00654       0.007098    0.00147     1.99 (slow_bcs)         met
model   trim_gain_deg                                                                         0               -0.0361       0.1409      0
model   trim_gain_held_deg                                                                    -0.1416         -0.3126       -0.2107     -0.1825
model   state_diff_deg                      model_state_agreement  <= 0.5 deg                 0.01158         0.01675       0.01589     0.01829     0.482 (fast_wcs)        met
model   trim_slope_45_deg                   trim_slope_45          >= -0.95 and <= -0.35 deg  -0.4074         -0.4437       -0.4588     -0.3902     0.0402 (fast_wcs)       met
model   trim_slope_90_deg                   trim_slope_90          >= -0.95 and <= -0.35 deg  -0.5205         -0.5454       -0.5441     -0.5119     0.162 (fast_wcs)        met
model   trim_slope_180_deg                  trim_slope_180         >= -0.5 and <= -0.15 deg   -0.2953         -0.2978       -0.2899     -0.3025     0.14 (slow_bcs)         met
model   model_rms_default_deg                                                                 0.1225          0.1608        0.3131      0.102
model   model_rms_trim_deg                                                                    0.1225          0.1968        0.1722      0.102
model   model_rms_held_deg                                                                    0.2641          0.4733        0.5239      0.2845
model   transistor_rms_trim_deg                                                               0.1212          0.1903        0.1651      0.1006
model   trim_code_own_0                                                                       2               1             1           2
model   trim_code_held_0                                                                      1               3             2           1
model   trim_code_own_1                                                                       2               2             2           2
model   trim_code_held_1                                                                      2               2             3           2
model   trim_code_own_2                                                                       2               2             2           2
model   trim_code_held_2                                                                      2               2             2           2
model   seed                                                                                  0               0             0           0
settle  settle_ns                           settling               <= 20 ns                                   8.991                                 11 (fast_hot_low)       met
settle  states_half_lsb                     function               >= 8                                       8                                     0 (fast_hot_low)        met
settle  states_quarter_lsb                  function_typical       >= 8                                       8                                     0 (fast_hot_low)        met, held at tt only
settle  flag_margin_ns                      flag_margin            >= 0 ns                                    11.04                                 11 (fast_hot_low)       met
idle    word_made                                                                             1.32            1.08          1.08        1.32
idle    delayed_level                                                                         2.801e-09       4.706e-06     8.968e-08   5.344e-08
idle    current_running                                                                       -2.711e-05      -2.471e-05    -2.26e-05   -2.904e-05
idle    current_stopped                                                                       -1.469e-06      -1.236e-06    -5.024e-07  -1.768e-06
idle    supply_clocked_ua                                                                     27.11           24.71         22.6        29.04
idle    supply_ua                           static_current         <= 5 uA                    1.469           1.236         0.5025      1.768       3.23 (fast_wcs)         met, held at tt only
spiral  cell45_xlcip_l_nh                                                                     0.2789          0.2789        0.2789      0.2789
spiral  cell45_xlcip_l_series_nh                                                              0.2782          0.2782        0.2782      0.2782
spiral  cell45_xlcip_q                                                                        14.82           14.82         14.82       14.82
spiral  cell45_xlcip_q_skin                                                                   3.506           3.506         3.506       3.506
spiral  cell45_xlcip_srf_ghz                                                                  146.9           146.9         146.9       146.9
spiral  cell45_xlcip_d_out_um                                                                 47.04           47.04         47.04       47.04
spiral  cell45_xlcip_l_wheeler_nh                                                             0.2794          0.2794        0.2794      0.2794
spiral  cell45_xlcip_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcin_l_nh                                                                     0.2789          0.2789        0.2789      0.2789
spiral  cell45_xlcin_l_series_nh                                                              0.2782          0.2782        0.2782      0.2782
spiral  cell45_xlcin_q                                                                        14.82           14.82         14.82       14.82
spiral  cell45_xlcin_q_skin                                                                   3.506           3.506         3.506       3.506
spiral  cell45_xlcin_srf_ghz                                                                  146.9           146.9         146.9       146.9
spiral  cell45_xlcin_d_out_um                                                                 47.04           47.04         47.04       47.04
spiral  cell45_xlcin_l_wheeler_nh                                                             0.2794          0.2794        0.2794      0.2794
spiral  cell45_xlcin_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcop_l_nh                                                                     0.3776          0.3776        0.3776      0.3776
spiral  cell45_xlcop_l_series_nh                                                              0.3761          0.3761        0.3761      0.3761
spiral  cell45_xlcop_q                                                                        14.71           14.71         14.71       14.71
spiral  cell45_xlcop_q_skin                                                                   3.801           3.801         3.801       3.801
spiral  cell45_xlcop_srf_ghz                                                                  115.6           115.6         115.6       115.6
spiral  cell45_xlcop_d_out_um                                                                 56.86           56.86         56.86       56.86
spiral  cell45_xlcop_l_wheeler_nh                                                             0.3763          0.3763        0.3763      0.3763
spiral  cell45_xlcop_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcon_l_nh                                                                     0.3776          0.3776        0.3776      0.3776
spiral  cell45_xlcon_l_series_nh                                                              0.3761          0.3761        0.3761      0.3761
spiral  cell45_xlcon_q                                                                        14.71           14.71         14.71       14.71
spiral  cell45_xlcon_q_skin                                                                   3.801           3.801         3.801       3.801
spiral  cell45_xlcon_srf_ghz                                                                  115.6           115.6         115.6       115.6
spiral  cell45_xlcon_d_out_um                                                                 56.86           56.86         56.86       56.86
spiral  cell45_xlcon_l_wheeler_nh                                                             0.3763          0.3763        0.3763      0.3763
spiral  cell45_xlcon_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlsp_l_nh                                                                      0.3844          0.3844        0.3844      0.3844
spiral  cell45_xlsp_l_series_nh                                                               0.3826          0.3826        0.3826      0.3826
spiral  cell45_xlsp_q                                                                         14.67           14.67         14.67       14.67
spiral  cell45_xlsp_q_skin                                                                    3.571           3.571         3.571       3.571
spiral  cell45_xlsp_srf_ghz                                                                   117.5           117.5         117.5       117.5
spiral  cell45_xlsp_d_out_um                                                                  63.04           63.04         63.04       63.04
spiral  cell45_xlsp_l_wheeler_nh                                                              0.3841          0.3841        0.3841      0.3841
spiral  cell45_xlsp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlsn_l_nh                                                                      0.3844          0.3844        0.3844      0.3844
spiral  cell45_xlsn_l_series_nh                                                               0.3826          0.3826        0.3826      0.3826
spiral  cell45_xlsn_q                                                                         14.67           14.67         14.67       14.67
spiral  cell45_xlsn_q_skin                                                                    3.571           3.571         3.571       3.571
spiral  cell45_xlsn_srf_ghz                                                                   117.5           117.5         117.5       117.5
spiral  cell45_xlsn_d_out_um                                                                  63.04           63.04         63.04       63.04
spiral  cell45_xlsn_l_wheeler_nh                                                              0.3841          0.3841        0.3841      0.3841
spiral  cell45_xlsn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlxp_l_nh                                                                      5.988           5.988         5.988       5.988
spiral  cell45_xlxp_l_series_nh                                                               4.743           4.743         4.743       4.743
spiral  cell45_xlxp_q                                                                         5.919           5.919         5.919       5.919
spiral  cell45_xlxp_q_skin                                                                    6.346           6.346         6.346       6.346
spiral  cell45_xlxp_srf_ghz                                                                   17.25           17.25         17.25       17.25
spiral  cell45_xlxp_d_out_um                                                                  237.3           237.3         237.3       237.3
spiral  cell45_xlxp_l_wheeler_nh                                                              4.02            4.02          4.02        4.02
spiral  cell45_xlxp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlxn_l_nh                                                                      5.988           5.988         5.988       5.988
spiral  cell45_xlxn_l_series_nh                                                               4.743           4.743         4.743       4.743
spiral  cell45_xlxn_q                                                                         5.919           5.919         5.919       5.919
spiral  cell45_xlxn_q_skin                                                                    6.346           6.346         6.346       6.346
spiral  cell45_xlxn_srf_ghz                                                                   17.25           17.25         17.25       17.25
spiral  cell45_xlxn_d_out_um                                                                  237.3           237.3         237.3       237.3
spiral  cell45_xlxn_l_wheeler_nh                                                              4.02            4.02          4.02        4.02
spiral  cell45_xlxn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcip_l_nh                                                                     0.2198          0.2198        0.2198      0.2198
spiral  cell90_xlcip_l_series_nh                                                              0.2194          0.2194        0.2194      0.2194
spiral  cell90_xlcip_q                                                                        14.88           14.88         14.88       14.88
spiral  cell90_xlcip_q_skin                                                                   3.409           3.409         3.409       3.409
spiral  cell90_xlcip_srf_ghz                                                                  169.9           169.9         169.9       169.9
spiral  cell90_xlcip_d_out_um                                                                 38.58           38.58         38.58       38.58
spiral  cell90_xlcip_l_wheeler_nh                                                             0.2204          0.2204        0.2204      0.2204
spiral  cell90_xlcip_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcin_l_nh                                                                     0.2198          0.2198        0.2198      0.2198
spiral  cell90_xlcin_l_series_nh                                                              0.2194          0.2194        0.2194      0.2194
spiral  cell90_xlcin_q                                                                        14.88           14.88         14.88       14.88
spiral  cell90_xlcin_q_skin                                                                   3.409           3.409         3.409       3.409
spiral  cell90_xlcin_srf_ghz                                                                  169.9           169.9         169.9       169.9
spiral  cell90_xlcin_d_out_um                                                                 38.58           38.58         38.58       38.58
spiral  cell90_xlcin_l_wheeler_nh                                                             0.2204          0.2204        0.2204      0.2204
spiral  cell90_xlcin_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcop_l_nh                                                                     0.3408          0.3408        0.3408      0.3408
spiral  cell90_xlcop_l_series_nh                                                              0.3396          0.3396        0.3396      0.3396
spiral  cell90_xlcop_q                                                                        14.75           14.75         14.75       14.75
spiral  cell90_xlcop_q_skin                                                                   3.7             3.7           3.7         3.7
spiral  cell90_xlcop_srf_ghz                                                                  125.4           125.4         125.4       125.4
spiral  cell90_xlcop_d_out_um                                                                 53.27           53.27         53.27       53.27
spiral  cell90_xlcop_l_wheeler_nh                                                             0.3405          0.3405        0.3405      0.3405
spiral  cell90_xlcop_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcon_l_nh                                                                     0.3408          0.3408        0.3408      0.3408
spiral  cell90_xlcon_l_series_nh                                                              0.3396          0.3396        0.3396      0.3396
spiral  cell90_xlcon_q                                                                        14.75           14.75         14.75       14.75
spiral  cell90_xlcon_q_skin                                                                   3.7             3.7           3.7         3.7
spiral  cell90_xlcon_srf_ghz                                                                  125.4           125.4         125.4       125.4
spiral  cell90_xlcon_d_out_um                                                                 53.27           53.27         53.27       53.27
spiral  cell90_xlcon_l_wheeler_nh                                                             0.3405          0.3405        0.3405      0.3405
spiral  cell90_xlcon_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlsp_l_nh                                                                      0.7456          0.7456        0.7456      0.7456
spiral  cell90_xlsp_l_series_nh                                                               0.7363          0.7363        0.7363      0.7363
spiral  cell90_xlsp_q                                                                         14.11           14.11         14.11       14.11
spiral  cell90_xlsp_q_skin                                                                    4.222           4.222         4.222       4.222
spiral  cell90_xlsp_srf_ghz                                                                   70.52           70.52         70.52       70.52
spiral  cell90_xlsp_d_out_um                                                                  96.52           96.52         96.52       96.52
spiral  cell90_xlsp_l_wheeler_nh                                                              0.7251          0.7251        0.7251      0.7251
spiral  cell90_xlsp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlsn_l_nh                                                                      0.7456          0.7456        0.7456      0.7456
spiral  cell90_xlsn_l_series_nh                                                               0.7363          0.7363        0.7363      0.7363
spiral  cell90_xlsn_q                                                                         14.11           14.11         14.11       14.11
spiral  cell90_xlsn_q_skin                                                                    4.222           4.222         4.222       4.222
spiral  cell90_xlsn_srf_ghz                                                                   70.52           70.52         70.52       70.52
spiral  cell90_xlsn_d_out_um                                                                  96.52           96.52         96.52       96.52
spiral  cell90_xlsn_l_wheeler_nh                                                              0.7251          0.7251        0.7251      0.7251
spiral  cell90_xlsn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlxp_l_nh                                                                      4.305           4.305         4.305       4.305
spiral  cell90_xlxp_l_series_nh                                                               3.772           3.772         3.772       3.772
spiral  cell90_xlxp_q                                                                         8.061           8.061         8.061       8.061
spiral  cell90_xlxp_q_skin                                                                    6.493           6.493         6.493       6.493
spiral  cell90_xlxp_srf_ghz                                                                   19.91           19.91         19.91       19.91
spiral  cell90_xlxp_d_out_um                                                                  184.4           184.4         184.4       184.4
spiral  cell90_xlxp_l_wheeler_nh                                                              3.204           3.204         3.204       3.204
spiral  cell90_xlxp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlxn_l_nh                                                                      4.305           4.305         4.305       4.305
spiral  cell90_xlxn_l_series_nh                                                               3.772           3.772         3.772       3.772
spiral  cell90_xlxn_q                                                                         8.061           8.061         8.061       8.061
spiral  cell90_xlxn_q_skin                                                                    6.493           6.493         6.493       6.493
spiral  cell90_xlxn_srf_ghz                                                                   19.91           19.91         19.91       19.91
spiral  cell90_xlxn_d_out_um                                                                  184.4           184.4         184.4       184.4
spiral  cell90_xlxn_l_wheeler_nh                                                              3.204           3.204         3.204       3.204
spiral  cell90_xlxn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcip_l_nh                                                                    0.1906          0.1906        0.1906      0.1906
spiral  cell180_xlcip_l_series_nh                                                             0.1903          0.1903        0.1903      0.1903
spiral  cell180_xlcip_q                                                                       14.9            14.9          14.9        14.9
spiral  cell180_xlcip_q_skin                                                                  2.936           2.936         2.936       2.936
spiral  cell180_xlcip_srf_ghz                                                                 261.6           261.6         261.6       261.6
spiral  cell180_xlcip_d_out_um                                                                67.55           67.55         67.55       67.55
spiral  cell180_xlcip_l_wheeler_nh                                                            0.1672          0.1672        0.1672      0.1672
spiral  cell180_xlcip_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcin_l_nh                                                                    0.1906          0.1906        0.1906      0.1906
spiral  cell180_xlcin_l_series_nh                                                             0.1903          0.1903        0.1903      0.1903
spiral  cell180_xlcin_q                                                                       14.9            14.9          14.9        14.9
spiral  cell180_xlcin_q_skin                                                                  2.936           2.936         2.936       2.936
spiral  cell180_xlcin_srf_ghz                                                                 261.6           261.6         261.6       261.6
spiral  cell180_xlcin_d_out_um                                                                67.55           67.55         67.55       67.55
spiral  cell180_xlcin_l_wheeler_nh                                                            0.1672          0.1672        0.1672      0.1672
spiral  cell180_xlcin_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcop_l_nh                                                                    0.09845         0.09845       0.09845     0.09845
spiral  cell180_xlcop_l_series_nh                                                             0.0984          0.0984        0.0984      0.0984
spiral  cell180_xlcop_q                                                                       14.96           14.96         14.96       14.96
spiral  cell180_xlcop_q_skin                                                                  2.576           2.576         2.576       2.576
spiral  cell180_xlcop_srf_ghz                                                                 428.6           428.6         428.6       428.6
spiral  cell180_xlcop_d_out_um                                                                40.62           40.62         40.62       40.62
spiral  cell180_xlcop_l_wheeler_nh                                                            0.09224         0.09224       0.09224     0.09224
spiral  cell180_xlcop_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcon_l_nh                                                                    0.09845         0.09845       0.09845     0.09845
spiral  cell180_xlcon_l_series_nh                                                             0.0984          0.0984        0.0984      0.0984
spiral  cell180_xlcon_q                                                                       14.96           14.96         14.96       14.96
spiral  cell180_xlcon_q_skin                                                                  2.576           2.576         2.576       2.576
spiral  cell180_xlcon_srf_ghz                                                                 428.6           428.6         428.6       428.6
spiral  cell180_xlcon_d_out_um                                                                40.62           40.62         40.62       40.62
spiral  cell180_xlcon_l_wheeler_nh                                                            0.09224         0.09224       0.09224     0.09224
spiral  cell180_xlcon_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlsp_l_nh                                                                     1.53            1.53          1.53        1.53
spiral  cell180_xlsp_l_series_nh                                                              1.478           1.478         1.478       1.478
spiral  cell180_xlsp_q                                                                        12.63           12.63         12.63       12.63
spiral  cell180_xlsp_q_skin                                                                   5.259           5.259         5.259       5.259
spiral  cell180_xlsp_srf_ghz                                                                  38.6            38.6          38.6        38.6
spiral  cell180_xlsp_d_out_um                                                                 107.6           107.6         107.6       107.6
spiral  cell180_xlsp_l_wheeler_nh                                                             1.438           1.438         1.438       1.438
spiral  cell180_xlsp_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlsn_l_nh                                                                     1.53            1.53          1.53        1.53
spiral  cell180_xlsn_l_series_nh                                                              1.478           1.478         1.478       1.478
spiral  cell180_xlsn_q                                                                        12.63           12.63         12.63       12.63
spiral  cell180_xlsn_q_skin                                                                   5.259           5.259         5.259       5.259
spiral  cell180_xlsn_srf_ghz                                                                  38.6            38.6          38.6        38.6
spiral  cell180_xlsn_d_out_um                                                                 107.6           107.6         107.6       107.6
spiral  cell180_xlsn_l_wheeler_nh                                                             1.438           1.438         1.438       1.438
spiral  cell180_xlsn_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlxp_l_nh                                                                     1.53            1.53          1.53        1.53
spiral  cell180_xlxp_l_series_nh                                                              1.478           1.478         1.478       1.478
spiral  cell180_xlxp_q                                                                        12.63           12.63         12.63       12.63
spiral  cell180_xlxp_q_skin                                                                   5.259           5.259         5.259       5.259
spiral  cell180_xlxp_srf_ghz                                                                  38.6            38.6          38.6        38.6
spiral  cell180_xlxp_d_out_um                                                                 107.6           107.6         107.6       107.6
spiral  cell180_xlxp_l_wheeler_nh                                                             1.438           1.438         1.438       1.438
spiral  cell180_xlxp_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlxn_l_nh                                                                     1.53            1.53          1.53        1.53
spiral  cell180_xlxn_l_series_nh                                                              1.478           1.478         1.478       1.478
spiral  cell180_xlxn_q                                                                        12.63           12.63         12.63       12.63
spiral  cell180_xlxn_q_skin                                                                   5.259           5.259         5.259       5.259
spiral  cell180_xlxn_srf_ghz                                                                  38.6            38.6          38.6        38.6
spiral  cell180_xlxn_d_out_um                                                                 107.6           107.6         107.6       107.6
spiral  cell180_xlxn_l_wheeler_nh                                                             1.438           1.438         1.438       1.438
spiral  cell180_xlxn_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlsp_arm_ghz                                                                   27.84           27.61         28.04       27.4
spiral  cell45_xlsp_arm_gate_grounded_ghz                                                     37.39           37.39         37.39       37.39
spiral  cell45_xlsn_arm_ghz                                                                   27.84           27.61         28.04       27.4
spiral  cell45_xlsn_arm_gate_grounded_ghz                                                     37.39           37.39         37.39       37.39
spiral  cell45_xlxp_arm_ghz                                                                   18.31           18.27         18.4        18.18
spiral  cell45_xlxp_arm_gate_grounded_ghz                                                     20.35           20.35         20.35       20.35
spiral  cell45_xlxn_arm_ghz                                                                   18.31           18.27         18.4        18.18
spiral  cell45_xlxn_arm_gate_grounded_ghz                                                     20.35           20.35         20.35       20.35
spiral  cell90_xlsp_arm_ghz                                                                   31.65           31.11         32.16       30.61
spiral  cell90_xlsp_arm_gate_grounded_ghz                                                     114.3           114.1         114.4       113.9
spiral  cell90_xlsn_arm_ghz                                                                   31.65           31.11         32.16       30.61
spiral  cell90_xlsn_arm_gate_grounded_ghz                                                     114.3           114.1         114.4       113.9
spiral  cell90_xlxp_arm_ghz                                                                   20.48           20.36         20.65       20.19
spiral  cell90_xlxp_arm_gate_grounded_ghz                                                     26.65           26.65         26.65       26.65
spiral  cell90_xlxn_arm_ghz                                                                   20.48           20.36         20.65       20.19
spiral  cell90_xlxn_arm_gate_grounded_ghz                                                     26.65           26.65         26.65       26.65
spiral  cell180_xlsp_arm_ghz                                                                  29.76           29.37         30.14       28.99
spiral  cell180_xlsp_arm_gate_grounded_ghz                                                    54.36           54.36         54.36       54.35
spiral  cell180_xlsn_arm_ghz                                                                  29.76           29.37         30.14       28.99
spiral  cell180_xlsn_arm_gate_grounded_ghz                                                    54.36           54.36         54.36       54.35
spiral  cell180_xlxp_arm_ghz                                                                  29.74           29.36         30.13       28.98
spiral  cell180_xlxp_arm_gate_grounded_ghz                                                    54.36           54.36         54.36       54.35
spiral  cell180_xlxn_arm_ghz                                                                  29.74           29.36         30.13       28.98
spiral  cell180_xlxn_arm_gate_grounded_ghz                                                    54.36           54.36         54.36       54.35
spiral  arm_resonance_ghz                   arm_resonance          >= 16.5 GHz                18.31           18.27         18.4        18.18       1.68 (fast_wcs)         met
======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  ======================  =============================================================================================

No run failed.

.. to here

The runs were made on the design of commit 0e4b3d5, with every spiral on its pi model. Only documents
and the open list changed while they ran, and none of them is read by a simulation, so every simulated
file was that of the commit. lattice45 ran from its Magic extraction with capacitance only, as
``signoff/riblattice.toml`` selects, and lattice90, lattice180, the rail filter and the kit's standard
cells ran from their schematics. The runs took 25 minutes, and the settle transient alone took 20.

No simulation failed, and every binding row that holds at every corner is met at every crossing. The
binding rows that come closest to their limits are the insertion loss at slow_bcs (5.38 dB against
10 dB), the phase change over supply at slow_cold_high (0.73 deg against 1 deg) and the input match at
fast_wcs (-15.4 dB against -9 dB). The model agrees with the transistor cascade within 0.008 deg of
10 GHz rms phase error at every crossing, and every arm resonates at 18.2 GHz or more. The function
rows count all eight states, so a pass always sits on their limit of 8.

Rows that miss at the crossings stay on the open list. The per-cell match of lattice45 misses its
-20 dB budget at every crossing, worst at slow_bcs (Sdd22 at -13.9 dB), and lattice90's Sdd11 misses
at slow_bcs and fast_wcs (-19.5 dB). lattice180 alone keeps 0.6 dB of margin at slow_bcs.
trim_gain_own is held at slow_hot, slow_cold and fast_cold only. At slow_cold_high and fast_wcs every
bit's step at code 2 lies within half a unit of its ideal, so the procedure at the crossing's own
temperature and supply keeps the default codes and gains nothing. At fast_hot_low it moves lattice45
to code 1, which brings that bit's step nearer its ideal but raises the 10 GHz error of the eight
states by 0.02 deg on the transistors (0.04 deg on the model), because the procedure sets each bit
from word 0 alone. At slow_bcs it gains 0.15 deg. These cases are listed as
``crossings:spec:trim_gain_own``. trim_lowers_error, held at the same three corners with three
samples, is not judged at the crossings, since they run the nominal sample only, and the model's
figures beside it are those of trim_gain_own.

The trim made at 27 C and 1.2 V lowers the rms phase error at the hot crossings (0.75 to 0.69 deg at
fast_hot_low, 0.72 to 0.68 deg at slow_bcs) and raises it at the cold ones (0.57 to 0.91 deg at
slow_cold_high, 0.53 to 0.86 deg at fast_wcs), well inside the 8 deg limit in every case. The static
current, held at tt only, stays under 1.8 uA at every crossing with the clock stopped.
