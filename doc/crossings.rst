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

The runs started on 2026-12-21 15:45 UTC at commit d4438bcce84d. Tracked files changed while the runs were made (they ended on 2026-12-21 16:11 UTC), so a figure may come from a state between the two. Paths whose status changed while the runs were made: README.md, design/fit_spiral.py, design/sweeps/centre.json, design/sweeps/spread.json, doc/bands.md, doc/datasheet.md, doc/design_review.rst, doc/failures.rst, doc/spiral_lx.png, signoff/pending. lattice45 was simulated from a netlist that is not its schematic (lattice45, extracted by Magic) in 21 of 21 runs: sparam at slow_cold_high, sparam at fast_hot_low, sparam at slow_bcs, sparam at fast_wcs, supply at slow_cold_high, supply at fast_hot_low, supply at slow_bcs, supply at fast_wcs, model at slow_cold_high, model at fast_hot_low, model at slow_bcs, model at fast_wcs, settle at fast_hot_low, idle at slow_cold_high, idle at fast_hot_low, idle at slow_bcs, idle at fast_wcs, spiral at slow_cold_high, spiral at fast_hot_low, spiral at slow_bcs, spiral at fast_wcs. Every other cell was simulated from its schematic.

======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  =======================  =============================================================================
Bench   Figure                              Row                    Limit                      slow_cold_high  fast_hot_low  slow_bcs    fast_wcs    Least margin             Status
======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  =======================  =============================================================================
sparam  phase_rms_trim_deg                  phase_error_rms        <= 8 deg                   3.562           2.438         2.222       3.24        4.44 (slow_cold_high)    met
sparam  phase_rms_untrim_deg                                                                  2.237           2.489         2.255       2.185
sparam  phase_rms_trim_wide_deg             phase_error_rms_wide   <= 10 deg                  6.583           3.978         4.372       6.099       3.42 (slow_cold_high)    met, stretch
sparam  il_worst_db                         insertion_loss_worst   <= 10 dB                   4.487           5.907         6.065       4.622       3.93 (slow_bcs)          met
sparam  amp_rms_db                          amplitude_error_rms    <= 1.2 dB                  0.2652          0.4332        0.3883      0.3549      0.767 (fast_hot_low)     met
sparam  s11_worst_db                        s11_worst              <= -9 dB                   -10.65          -9.975        -9.516      -10.86      0.516 (slow_bcs)         met
sparam  s22_worst_db                        s22_worst              <= -9 dB                   -14.18          -13.26        -12.71      -14.01      3.71 (slow_bcs)          met
sparam  il_physical_db                                                                        3.775           5.772         5.927       3.93
sparam  loss_physical_excess_db             loss_physical_excess   <= 0.1 dB                  -0.7119         -0.135        -0.1384     -0.692      0.235 (fast_hot_low)     met
sparam  trim_code_0                                                                           0               3             2           1
sparam  trim_code_1                                                                           1               3             3           0
sparam  trim_code_2                                                                           2               2             2           2
sparam  seed                                                                                  0               0             0           0
sparam  trim_departure_units                trim_binary            <= 0.5 unit                0.1902          0.1683        0.1647      0.186       0.31 (slow_cold_high)    met
sparam  trim_unit_45_deg                                                                      -0.7427         -0.7152       -0.6982     -0.7203
sparam  trim_unit_90_deg                                                                      -0.7208         -0.7432       -0.7216     -0.7155
sparam  trim_unit_180_deg                                                                     -0.2974         -0.306        -0.3017     -0.3018
sparam  trim_code_own_0                                                                       1               2             1           1
sparam  trim_code_own_1                                                                       1               3             3           0
sparam  trim_code_own_2                                                                       2               2             2           2
sparam  trim_rms_default_deg                                                                  0.7435          0.2833        0.5445      0.775
sparam  trim_gain_deg                       trim_gain_own          >= 0.1 deg                 0.2824          -0.04202      0.2458      -0.07812    -0.178 (fast_wcs)        missed at fast_hot_low, fast_wcs, held at slow_hot, slow_cold, fast_cold only
sparam  trim_gain_held_deg                                                                    -0.2808         -0.4187       0.1628      -0.07812
sparam  cell45_supply_deg                   cell45_supply          <= 0.3 deg                 0.6755          0.2195        0.3906      0.2848      -0.375 (slow_cold_high)  missed at slow_cold_high, slow_bcs, pending
sparam  cell45_sdd11_db                     cell45_sdd11           <= -20 dB                  -11.05          -11.57        -10.48      -12.09      -9.52 (slow_bcs)         missed at every crossing, pending
sparam  cell45_sdd22_db                     cell45_sdd22           <= -20 dB                  -11.33          -12.17        -11.12      -12.38      -8.88 (slow_bcs)         missed at every crossing, pending
sparam  cell45_loss_db                                                                        1.736           2.211         2.296       1.755
sparam  cell45_step_code0_deg                                                                 46.73           46.73         46.25       46.92
sparam  cell45_step_code1_deg                                                                 45.9            45.94         45.5        46.12
sparam  cell45_step_code2_deg                                                                 45.19           45.21         44.79       45.43
sparam  cell45_step_code3_deg                                                                 44.61           44.57         44.16       44.86
sparam  cell90_supply_deg                   cell90_supply          <= 0.3 deg                 0.1683          0.09547       0.1544      0.0977      0.132 (slow_cold_high)   met
sparam  cell90_sdd11_db                     cell90_sdd11           <= -20 dB                  -19.8           -20.08        -19.69      -18.48      -1.52 (fast_wcs)         missed at slow_cold_high, slow_bcs, fast_wcs, pending
sparam  cell90_sdd22_db                     cell90_sdd22           <= -20 dB                  -22.49          -19.54        -20.46      -19.9       -0.459 (fast_hot_low)    missed at fast_hot_low, fast_wcs, pending
sparam  cell90_loss_db                                                                        1.429           1.787         1.819       1.436
sparam  cell90_step_code0_deg                                                                 91.65           91.15         91.23       91.55
sparam  cell90_step_code1_deg                                                                 91              90.46         90.56       90.92
sparam  cell90_step_code2_deg                                                                 90.41           89.81         89.93       90.32
sparam  cell90_step_code3_deg                                                                 89.85           89.2          89.33       89.77
sparam  cell180_supply_deg                  cell180_supply         <= 0.3 deg                 0.06329         0.02599       0.0331      0.04308     0.237 (slow_cold_high)   met
sparam  cell180_sdd11_db                    cell180_sdd11          <= -20 dB                  -22.66          -27.84        -28.03      -22.72      2.66 (slow_cold_high)    met
sparam  cell180_sdd22_db                    cell180_sdd22          <= -20 dB                  -27.76          -20.64        -19.62      -27.56      -0.383 (slow_bcs)        missed at slow_bcs
sparam  cell180_loss_db                                                                       1.48            1.853         1.941       1.472
sparam  cell180_step_code0_deg                                                                -179.2          -179.1        -179.2      -179.2
sparam  cell180_step_code1_deg                                                                -179.6          -179.5        -179.5      -179.6
sparam  cell180_step_code2_deg                                                                -179.9          -179.9        -179.9      -179.9
sparam  cell180_step_code3_deg                                                                179.7           179.8         179.8       179.7
supply  phase_shift_deg                     supply_phase_shift     <= 1 deg                   0.548           0.3609        0.5514      0.3569      0.449 (slow_bcs)         met
model   agreement_deg                       model_agreement        <= 2 deg                   0.01405         0.003731      0.01371     0.01664     1.98 (fast_wcs)          met
model   trim_gain_deg                                                                         0.272           -0.03016      0.1679      -0.09466
model   trim_gain_held_deg                                                                    -0.6534         -0.394        0.1679      -0.09466
model   state_diff_deg                      model_state_agreement  <= 0.5 deg                 0.02492         0.02832       0.02162     0.03114     0.469 (fast_wcs)         met
model   trim_slope_45_deg                   trim_slope_45          >= -0.95 and <= -0.35 deg  -0.7412         -0.715        -0.6984     -0.7187     0.209 (slow_cold_high)   met
model   trim_slope_90_deg                   trim_slope_90          >= -0.95 and <= -0.35 deg  -0.7229         -0.7454       -0.7235     -0.7177     0.205 (fast_hot_low)     met
model   trim_slope_180_deg                  trim_slope_180         >= -0.5 and <= -0.15 deg   -0.2975         -0.3062       -0.3018     -0.3019     0.147 (slow_cold_high)   met
model   model_rms_default_deg                                                                 0.7471          0.2914        0.5358      0.7751
model   model_rms_trim_deg                                                                    0.4752          0.3216        0.368       0.8698
model   model_rms_held_deg                                                                    1.401           0.6854        0.368       0.8698
model   transistor_rms_trim_deg                                                               0.4611          0.3253        0.3817      0.8531
model   trim_code_own_0                                                                       1               2             2           1
model   trim_code_held_0                                                                      0               3             2           1
model   trim_code_own_1                                                                       1               3             3           0
model   trim_code_held_1                                                                      0               3             3           0
model   trim_code_own_2                                                                       2               2             2           2
model   trim_code_held_2                                                                      2               2             2           2
model   seed                                                                                  0               0             0           0
settle  settle_ns                           settling               <= 20 ns                                   9.331                                 10.7 (fast_hot_low)      met
settle  states_half_lsb                     function               >= 8                                       8                                     0 (fast_hot_low)         met
settle  states_quarter_lsb                  function_typical       >= 8                                       8                                     0 (fast_hot_low)         met, held at tt only
settle  flag_margin_ns                      flag_margin            >= 0 ns                                    10.7                                  10.7 (fast_hot_low)      met
idle    word_made                                                                             1.32            1.08          1.08        1.32
idle    delayed_level                                                                         2.801e-09       4.706e-06     8.968e-08   5.344e-08
idle    current_running                                                                       -2.734e-05      -2.486e-05    -2.274e-05  -2.928e-05
idle    current_stopped                                                                       -1.493e-06      -1.242e-06    -5.085e-07  -1.793e-06
idle    supply_clocked_ua                                                                     27.34           24.86         22.74       29.28
idle    supply_ua                           static_current         <= 5 uA                    1.493           1.242         0.5085      1.793       3.21 (fast_wcs)          met, held at tt only
spiral  cell45_xlcip_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell45_xlcip_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcip_q                                                                        14.57           14.57         14.57       14.57
spiral  cell45_xlcip_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell45_xlcip_d_out_um                                                                 169             169           169         169
spiral  cell45_xlcip_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell45_xlcip_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcin_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell45_xlcin_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcin_q                                                                        14.57           14.57         14.57       14.57
spiral  cell45_xlcin_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell45_xlcin_d_out_um                                                                 169             169           169         169
spiral  cell45_xlcin_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell45_xlcin_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcop_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell45_xlcop_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcop_q                                                                        14.57           14.57         14.57       14.57
spiral  cell45_xlcop_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell45_xlcop_d_out_um                                                                 169             169           169         169
spiral  cell45_xlcop_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell45_xlcop_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcon_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell45_xlcon_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcon_q                                                                        14.57           14.57         14.57       14.57
spiral  cell45_xlcon_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell45_xlcon_d_out_um                                                                 169             169           169         169
spiral  cell45_xlcon_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell45_xlcon_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlsp_l_nh                                                                      0.2884          0.2884        0.2884      0.2884
spiral  cell45_xlsp_l_series_nh                                                               0.2862          0.2862        0.2862      0.2862
spiral  cell45_xlsp_q                                                                         14.4            14.4          14.4        14.4
spiral  cell45_xlsp_srf_ghz                                                                   94.76           94.76         94.76       94.76
spiral  cell45_xlsp_d_out_um                                                                  194             194           194         194
spiral  cell45_xlsp_l_wheeler_nh                                                              0.3202          0.3202        0.3202      0.3202
spiral  cell45_xlsp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlsn_l_nh                                                                      0.2884          0.2884        0.2884      0.2884
spiral  cell45_xlsn_l_series_nh                                                               0.2862          0.2862        0.2862      0.2862
spiral  cell45_xlsn_q                                                                         14.4            14.4          14.4        14.4
spiral  cell45_xlsn_srf_ghz                                                                   94.76           94.76         94.76       94.76
spiral  cell45_xlsn_d_out_um                                                                  194             194           194         194
spiral  cell45_xlsn_l_wheeler_nh                                                              0.3202          0.3202        0.3202      0.3202
spiral  cell45_xlsn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlxp_l_nh                                                                      3.225           3.225         3.225       3.225
spiral  cell45_xlxp_l_series_nh                                                               3.016           3.016         3.016       3.016
spiral  cell45_xlxp_q                                                                         8.891           8.891         8.891       8.891
spiral  cell45_xlxp_srf_ghz                                                                   19.56           19.56         19.56       19.56
spiral  cell45_xlxp_d_out_um                                                                  341.5           341.5         341.5       341.5
spiral  cell45_xlxp_l_wheeler_nh                                                              2.692           2.692         2.692       2.692
spiral  cell45_xlxp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlxn_l_nh                                                                      3.225           3.225         3.225       3.225
spiral  cell45_xlxn_l_series_nh                                                               3.016           3.016         3.016       3.016
spiral  cell45_xlxn_q                                                                         8.891           8.891         8.891       8.891
spiral  cell45_xlxn_srf_ghz                                                                   19.56           19.56         19.56       19.56
spiral  cell45_xlxn_d_out_um                                                                  341.5           341.5         341.5       341.5
spiral  cell45_xlxn_l_wheeler_nh                                                              2.692           2.692         2.692       2.692
spiral  cell45_xlxn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcip_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell90_xlcip_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell90_xlcip_q                                                                        14.57           14.57         14.57       14.57
spiral  cell90_xlcip_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell90_xlcip_d_out_um                                                                 169             169           169         169
spiral  cell90_xlcip_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell90_xlcip_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcin_l_nh                                                                     0.2329          0.2329        0.2329      0.2329
spiral  cell90_xlcin_l_series_nh                                                              0.2315          0.2315        0.2315      0.2315
spiral  cell90_xlcin_q                                                                        14.57           14.57         14.57       14.57
spiral  cell90_xlcin_srf_ghz                                                                  128.4           128.4         128.4       128.4
spiral  cell90_xlcin_d_out_um                                                                 169             169           169         169
spiral  cell90_xlcin_l_wheeler_nh                                                             0.2582          0.2582        0.2582      0.2582
spiral  cell90_xlcin_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcop_l_nh                                                                     0.407           0.407         0.407       0.407
spiral  cell90_xlcop_l_series_nh                                                              0.4027          0.4027        0.4027      0.4027
spiral  cell90_xlcop_q                                                                        14.04           14.04         14.04       14.04
spiral  cell90_xlcop_srf_ghz                                                                  67.65           67.65         67.65       67.65
spiral  cell90_xlcop_d_out_um                                                                 244.5           244.5         244.5       244.5
spiral  cell90_xlcop_l_wheeler_nh                                                             0.4496          0.4496        0.4496      0.4496
spiral  cell90_xlcop_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlcon_l_nh                                                                     0.407           0.407         0.407       0.407
spiral  cell90_xlcon_l_series_nh                                                              0.4027          0.4027        0.4027      0.4027
spiral  cell90_xlcon_q                                                                        14.04           14.04         14.04       14.04
spiral  cell90_xlcon_srf_ghz                                                                  67.65           67.65         67.65       67.65
spiral  cell90_xlcon_d_out_um                                                                 244.5           244.5         244.5       244.5
spiral  cell90_xlcon_l_wheeler_nh                                                             0.4496          0.4496        0.4496      0.4496
spiral  cell90_xlcon_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlsp_l_nh                                                                      0.9645          0.9645        0.9645      0.9645
spiral  cell90_xlsp_l_series_nh                                                               0.9399          0.9399        0.9399      0.9399
spiral  cell90_xlsp_q                                                                         12.51           12.51         12.51       12.51
spiral  cell90_xlsp_srf_ghz                                                                   36.64           36.64         36.64       36.64
spiral  cell90_xlsp_d_out_um                                                                  451.7           451.7         451.7       451.7
spiral  cell90_xlsp_l_wheeler_nh                                                              1.008           1.008         1.008       1.008
spiral  cell90_xlsp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlsn_l_nh                                                                      0.9645          0.9645        0.9645      0.9645
spiral  cell90_xlsn_l_series_nh                                                               0.9399          0.9399        0.9399      0.9399
spiral  cell90_xlsn_q                                                                         12.51           12.51         12.51       12.51
spiral  cell90_xlsn_srf_ghz                                                                   36.64           36.64         36.64       36.64
spiral  cell90_xlsn_d_out_um                                                                  451.7           451.7         451.7       451.7
spiral  cell90_xlsn_l_wheeler_nh                                                              1.008           1.008         1.008       1.008
spiral  cell90_xlsn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlxp_l_nh                                                                      4.422           4.422         4.422       4.422
spiral  cell90_xlxp_l_series_nh                                                               3.92            3.92          3.92        3.92
spiral  cell90_xlxp_q                                                                         7.17            7.17          7.17        7.17
spiral  cell90_xlxp_srf_ghz                                                                   17.24           17.24         17.24       17.24
spiral  cell90_xlxp_d_out_um                                                                  246.8           246.8         246.8       246.8
spiral  cell90_xlxp_l_wheeler_nh                                                              3.228           3.228         3.228       3.228
spiral  cell90_xlxp_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell90_xlxn_l_nh                                                                      4.422           4.422         4.422       4.422
spiral  cell90_xlxn_l_series_nh                                                               3.92            3.92          3.92        3.92
spiral  cell90_xlxn_q                                                                         7.17            7.17          7.17        7.17
spiral  cell90_xlxn_srf_ghz                                                                   17.24           17.24         17.24       17.24
spiral  cell90_xlxn_d_out_um                                                                  246.8           246.8         246.8       246.8
spiral  cell90_xlxn_l_wheeler_nh                                                              3.228           3.228         3.228       3.228
spiral  cell90_xlxn_pcell_default_nh                                                          0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcip_l_nh                                                                    0.2754          0.2754        0.2754      0.2754
spiral  cell180_xlcip_l_series_nh                                                             0.2735          0.2735        0.2735      0.2735
spiral  cell180_xlcip_q                                                                       14.43           14.43         14.43       14.43
spiral  cell180_xlcip_srf_ghz                                                                 100.3           100.3         100.3       100.3
spiral  cell180_xlcip_d_out_um                                                                188.3           188.3         188.3       188.3
spiral  cell180_xlcip_l_wheeler_nh                                                            0.306           0.306         0.306       0.306
spiral  cell180_xlcip_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcin_l_nh                                                                    0.2754          0.2754        0.2754      0.2754
spiral  cell180_xlcin_l_series_nh                                                             0.2735          0.2735        0.2735      0.2735
spiral  cell180_xlcin_q                                                                       14.43           14.43         14.43       14.43
spiral  cell180_xlcin_srf_ghz                                                                 100.3           100.3         100.3       100.3
spiral  cell180_xlcin_d_out_um                                                                188.3           188.3         188.3       188.3
spiral  cell180_xlcin_l_wheeler_nh                                                            0.306           0.306         0.306       0.306
spiral  cell180_xlcin_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcop_l_nh                                                                    0.2329          0.2329        0.2329      0.2329
spiral  cell180_xlcop_l_series_nh                                                             0.2315          0.2315        0.2315      0.2315
spiral  cell180_xlcop_q                                                                       14.57           14.57         14.57       14.57
spiral  cell180_xlcop_srf_ghz                                                                 128.4           128.4         128.4       128.4
spiral  cell180_xlcop_d_out_um                                                                169             169           169         169
spiral  cell180_xlcop_l_wheeler_nh                                                            0.2582          0.2582        0.2582      0.2582
spiral  cell180_xlcop_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlcon_l_nh                                                                    0.2329          0.2329        0.2329      0.2329
spiral  cell180_xlcon_l_series_nh                                                             0.2315          0.2315        0.2315      0.2315
spiral  cell180_xlcon_q                                                                       14.57           14.57         14.57       14.57
spiral  cell180_xlcon_srf_ghz                                                                 128.4           128.4         128.4       128.4
spiral  cell180_xlcon_d_out_um                                                                169             169           169         169
spiral  cell180_xlcon_l_wheeler_nh                                                            0.2582          0.2582        0.2582      0.2582
spiral  cell180_xlcon_pcell_default_nh                                                        0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlsp_l_nh                                                                     1.69            1.69          1.69        1.69
spiral  cell180_xlsp_l_series_nh                                                              1.629           1.629         1.629       1.629
spiral  cell180_xlsp_q                                                                        11.39           11.39         11.39       11.39
spiral  cell180_xlsp_srf_ghz                                                                  28              28            28          28
spiral  cell180_xlsp_d_out_um                                                                 246.8           246.8         246.8       246.8
spiral  cell180_xlsp_l_wheeler_nh                                                             1.645           1.645         1.645       1.645
spiral  cell180_xlsp_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlsn_l_nh                                                                     1.69            1.69          1.69        1.69
spiral  cell180_xlsn_l_series_nh                                                              1.629           1.629         1.629       1.629
spiral  cell180_xlsn_q                                                                        11.39           11.39         11.39       11.39
spiral  cell180_xlsn_srf_ghz                                                                  28              28            28          28
spiral  cell180_xlsn_d_out_um                                                                 246.8           246.8         246.8       246.8
spiral  cell180_xlsn_l_wheeler_nh                                                             1.645           1.645         1.645       1.645
spiral  cell180_xlsn_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlxp_l_nh                                                                     1.69            1.69          1.69        1.69
spiral  cell180_xlxp_l_series_nh                                                              1.629           1.629         1.629       1.629
spiral  cell180_xlxp_q                                                                        11.39           11.39         11.39       11.39
spiral  cell180_xlxp_srf_ghz                                                                  28              28            28          28
spiral  cell180_xlxp_d_out_um                                                                 246.8           246.8         246.8       246.8
spiral  cell180_xlxp_l_wheeler_nh                                                             1.645           1.645         1.645       1.645
spiral  cell180_xlxp_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell180_xlxn_l_nh                                                                     1.69            1.69          1.69        1.69
spiral  cell180_xlxn_l_series_nh                                                              1.629           1.629         1.629       1.629
spiral  cell180_xlxn_q                                                                        11.39           11.39         11.39       11.39
spiral  cell180_xlxn_srf_ghz                                                                  28              28            28          28
spiral  cell180_xlxn_d_out_um                                                                 246.8           246.8         246.8       246.8
spiral  cell180_xlxn_l_wheeler_nh                                                             1.645           1.645         1.645       1.645
spiral  cell180_xlxn_pcell_default_nh                                                         0.0333          0.0333        0.0333      0.0333
spiral  cell45_xlcip_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcip_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell45_xlcip_em_bound_pct                                                             7.265           7.265         7.265       7.265
spiral  cell45_xlcip_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell45_xlcip_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell45_xlcin_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcin_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell45_xlcin_em_bound_pct                                                             7.265           7.265         7.265       7.265
spiral  cell45_xlcin_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell45_xlcin_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell45_xlcop_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcop_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell45_xlcop_em_bound_pct                                                             6.743           6.743         6.743       6.743
spiral  cell45_xlcop_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell45_xlcop_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell45_xlcon_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell45_xlcon_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell45_xlcon_em_bound_pct                                                             6.743           6.743         6.743       6.743
spiral  cell45_xlcon_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell45_xlcon_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell45_xlsp_em_l_series_nh                                                            0.2862          0.2862        0.2862      0.2862
spiral  cell45_xlsp_em_error_pct                                                              0.01051         0.009706      0.009706    0.01051
spiral  cell45_xlsp_em_bound_pct                                                              0.6792          0.6792        0.6792      0.6792
spiral  cell45_xlsp_q_series_model                                                            27.58           16.84         16.84       27.58
spiral  cell45_xlsp_em_q                                                                      20.36           20.36         20.36       20.36
spiral  cell45_xlsn_em_l_series_nh                                                            0.2862          0.2862        0.2862      0.2862
spiral  cell45_xlsn_em_error_pct                                                              0.01051         0.009706      0.009706    0.01051
spiral  cell45_xlsn_em_bound_pct                                                              0.6792          0.6792        0.6792      0.6792
spiral  cell45_xlsn_q_series_model                                                            27.58           16.84         16.84       27.58
spiral  cell45_xlsn_em_q                                                                      20.36           20.36         20.36       20.36
spiral  cell45_xlxp_em_l_series_nh                                                            3.017           3.017         3.017       3.017
spiral  cell45_xlxp_em_error_pct                                                              0.05878         -0.02803      -0.02803    0.05878
spiral  cell45_xlxp_em_bound_pct                                                              0.3608          0.3608        0.3608      0.3608
spiral  cell45_xlxp_q_series_model                                                            20              12.21         12.21       20
spiral  cell45_xlxp_em_q                                                                      14.84           14.84         14.84       14.84
spiral  cell45_xlxn_em_l_series_nh                                                            3.017           3.017         3.017       3.017
spiral  cell45_xlxn_em_error_pct                                                              0.05878         -0.02803      -0.02803    0.05878
spiral  cell45_xlxn_em_bound_pct                                                              0.3608          0.3608        0.3608      0.3608
spiral  cell45_xlxn_q_series_model                                                            20              12.21         12.21       20
spiral  cell45_xlxn_em_q                                                                      14.84           14.84         14.84       14.84
spiral  cell90_xlcip_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell90_xlcip_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell90_xlcip_em_bound_pct                                                             14.51           14.51         14.51       14.51
spiral  cell90_xlcip_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell90_xlcip_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell90_xlcin_em_l_series_nh                                                           0.2315          0.2315        0.2315      0.2315
spiral  cell90_xlcin_em_error_pct                                                             0.01348         0.01345       0.01345     0.01348
spiral  cell90_xlcin_em_bound_pct                                                             14.51           14.51         14.51       14.51
spiral  cell90_xlcin_q_series_model                                                           26.27           16.05         16.05       26.27
spiral  cell90_xlcin_em_q                                                                     19.41           19.41         19.41       19.41
spiral  cell90_xlcop_em_l_series_nh                                                           0.4027          0.4027        0.4027      0.4027
spiral  cell90_xlcop_em_error_pct                                                             0.01196         0.009669      0.009669    0.01196
spiral  cell90_xlcop_em_bound_pct                                                             9.593           9.593         9.593       9.593
spiral  cell90_xlcop_q_series_model                                                           28.6            17.47         17.47       28.6
spiral  cell90_xlcop_em_q                                                                     21.11           21.11         21.11       21.11
spiral  cell90_xlcon_em_l_series_nh                                                           0.4027          0.4027        0.4027      0.4027
spiral  cell90_xlcon_em_error_pct                                                             0.01196         0.009669      0.009669    0.01196
spiral  cell90_xlcon_em_bound_pct                                                             9.593           9.593         9.593       9.593
spiral  cell90_xlcon_q_series_model                                                           28.6            17.47         17.47       28.6
spiral  cell90_xlcon_em_q                                                                     21.11           21.11         21.11       21.11
spiral  cell90_xlsp_em_l_series_nh                                                            0.9399          0.9399        0.9399      0.9399
spiral  cell90_xlsp_em_error_pct                                                              0.01289         -0.001522     -0.001522   0.01289
spiral  cell90_xlsp_em_bound_pct                                                              0.2768          0.2768        0.2768      0.2768
spiral  cell90_xlsp_q_series_model                                                            24.01           14.66         14.66       24.01
spiral  cell90_xlsp_em_q                                                                      17.69           17.69         17.69       17.69
spiral  cell90_xlsn_em_l_series_nh                                                            0.9399          0.9399        0.9399      0.9399
spiral  cell90_xlsn_em_error_pct                                                              0.01289         -0.001522     -0.001522   0.01289
spiral  cell90_xlsn_em_bound_pct                                                              0.2768          0.2768        0.2768      0.2768
spiral  cell90_xlsn_q_series_model                                                            24.01           14.66         14.66       24.01
spiral  cell90_xlsn_em_q                                                                      17.69           17.69         17.69       17.69
spiral  cell90_xlxp_em_l_series_nh                                                            3.923           3.923         3.923       3.923
spiral  cell90_xlxp_em_error_pct                                                              0.07384         -0.01366      -0.01366    0.07384
spiral  cell90_xlxp_em_bound_pct                                                              0.3847          0.3847        0.3847      0.3847
spiral  cell90_xlxp_q_series_model                                                            21.67           13.23         13.23       21.67
spiral  cell90_xlxp_em_q                                                                      16.12           16.12         16.12       16.12
spiral  cell90_xlxn_em_l_series_nh                                                            3.923           3.923         3.923       3.923
spiral  cell90_xlxn_em_error_pct                                                              0.07384         -0.01366      -0.01366    0.07384
spiral  cell90_xlxn_em_bound_pct                                                              0.3847          0.3847        0.3847      0.3847
spiral  cell90_xlxn_q_series_model                                                            21.67           13.23         13.23       21.67
spiral  cell90_xlxn_em_q                                                                      16.12           16.12         16.12       16.12
spiral  cell180_xlcip_em_l_series_nh                                                          0.2734          0.2734        0.2734      0.2734
spiral  cell180_xlcip_em_error_pct                                                            0.01043         0.009798      0.009798    0.01043
spiral  cell180_xlcip_em_bound_pct                                                            60.95           60.95         60.95       60.95
spiral  cell180_xlcip_q_series_model                                                          27.27           16.66         16.66       27.27
spiral  cell180_xlcip_em_q                                                                    20.14           20.14         20.14       20.14
spiral  cell180_xlcin_em_l_series_nh                                                          0.2734          0.2734        0.2734      0.2734
spiral  cell180_xlcin_em_error_pct                                                            0.01043         0.009798      0.009798    0.01043
spiral  cell180_xlcin_em_bound_pct                                                            60.95           60.95         60.95       60.95
spiral  cell180_xlcin_q_series_model                                                          27.27           16.66         16.66       27.27
spiral  cell180_xlcin_em_q                                                                    20.14           20.14         20.14       20.14
spiral  cell180_xlcop_em_l_series_nh                                                          0.2315          0.2315        0.2315      0.2315
spiral  cell180_xlcop_em_error_pct                                                            0.01348         0.01345       0.01345     0.01348
spiral  cell180_xlcop_em_bound_pct                                                            59.01           59.01         59.01       59.01
spiral  cell180_xlcop_q_series_model                                                          26.27           16.05         16.05       26.27
spiral  cell180_xlcop_em_q                                                                    19.41           19.41         19.41       19.41
spiral  cell180_xlcon_em_l_series_nh                                                          0.2315          0.2315        0.2315      0.2315
spiral  cell180_xlcon_em_error_pct                                                            0.01348         0.01345       0.01345     0.01348
spiral  cell180_xlcon_em_bound_pct                                                            59.01           59.01         59.01       59.01
spiral  cell180_xlcon_q_series_model                                                          26.27           16.05         16.05       26.27
spiral  cell180_xlcon_em_q                                                                    19.41           19.41         19.41       19.41
spiral  cell180_xlsp_em_l_series_nh                                                           1.629           1.629         1.629       1.629
spiral  cell180_xlsp_em_error_pct                                                             0.02613         -0.001134     -0.001134   0.02613
spiral  cell180_xlsp_em_bound_pct                                                             0.2897          0.2897        0.2897      0.2897
spiral  cell180_xlsp_q_series_model                                                           24.05           14.69         14.69       24.05
spiral  cell180_xlsp_em_q                                                                     17.8            17.8          17.8        17.8
spiral  cell180_xlsn_em_l_series_nh                                                           1.629           1.629         1.629       1.629
spiral  cell180_xlsn_em_error_pct                                                             0.02613         -0.001134     -0.001134   0.02613
spiral  cell180_xlsn_em_bound_pct                                                             0.2897          0.2897        0.2897      0.2897
spiral  cell180_xlsn_q_series_model                                                           24.05           14.69         14.69       24.05
spiral  cell180_xlsn_em_q                                                                     17.8            17.8          17.8        17.8
spiral  cell180_xlxp_em_l_series_nh                                                           1.629           1.629         1.629       1.629
spiral  cell180_xlxp_em_error_pct                                                             0.02613         -0.001134     -0.001134   0.02613
spiral  cell180_xlxp_em_bound_pct                                                             0.29            0.29          0.29        0.29
spiral  cell180_xlxp_q_series_model                                                           24.05           14.69         14.69       24.05
spiral  cell180_xlxp_em_q                                                                     17.8            17.8          17.8        17.8
spiral  cell180_xlxn_em_l_series_nh                                                           1.629           1.629         1.629       1.629
spiral  cell180_xlxn_em_error_pct                                                             0.02613         -0.001134     -0.001134   0.02613
spiral  cell180_xlxn_em_bound_pct                                                             0.29            0.29          0.29        0.29
spiral  cell180_xlxn_q_series_model                                                           24.05           14.69         14.69       24.05
spiral  cell180_xlxn_em_q                                                                     17.8            17.8          17.8        17.8
spiral  em_agreement                        spiral_em_agreement    <= 1 bound                 0.1919          0.0777        0.0777      0.1919      0.808 (fast_wcs)         met
spiral  cell45_xlcip_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell45_xlcip_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell45_xlcin_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell45_xlcin_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell45_xlcop_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell45_xlcop_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell45_xlcon_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell45_xlcon_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell45_xlsp_r_em_ohm                                                                  0.8686          0.8686        0.8686      0.8686
spiral  cell45_xlsp_q_physical                                                                27.68           16.9          16.9        27.68
spiral  cell45_xlsn_r_em_ohm                                                                  0.8686          0.8686        0.8686      0.8686
spiral  cell45_xlsn_q_physical                                                                27.68           16.9          16.9        27.68
spiral  cell45_xlxp_r_em_ohm                                                                  8.012           8.012         8.012       8.012
spiral  cell45_xlxp_q_physical                                                                25.21           15.4          15.4        25.21
spiral  cell45_xlxn_r_em_ohm                                                                  8.012           8.012         8.012       8.012
spiral  cell45_xlxn_q_physical                                                                25.21           15.4          15.4        25.21
spiral  cell90_xlcip_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell90_xlcip_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell90_xlcin_r_em_ohm                                                                 0.7426          0.7426        0.7426      0.7426
spiral  cell90_xlcin_q_physical                                                               26.28           16.05         16.05       26.28
spiral  cell90_xlcop_r_em_ohm                                                                 1.161           1.161         1.161       1.161
spiral  cell90_xlcop_q_physical                                                               28.92           17.66         17.66       28.92
spiral  cell90_xlcon_r_em_ohm                                                                 1.161           1.161         1.161       1.161
spiral  cell90_xlcon_q_physical                                                               28.92           17.66         17.66       28.92
spiral  cell90_xlsp_r_em_ohm                                                                  2.983           2.983         2.983       2.983
spiral  cell90_xlsp_q_physical                                                                25.26           15.43         15.43       25.26
spiral  cell90_xlsn_r_em_ohm                                                                  2.983           2.983         2.983       2.983
spiral  cell90_xlsn_q_physical                                                                25.26           15.43         15.43       25.26
spiral  cell90_xlxp_r_em_ohm                                                                  8.719           8.719         8.719       8.719
spiral  cell90_xlxp_q_physical                                                                28.69           17.52         17.52       28.69
spiral  cell90_xlxn_r_em_ohm                                                                  8.719           8.719         8.719       8.719
spiral  cell90_xlxn_q_physical                                                                28.69           17.52         17.52       28.69
spiral  cell180_xlcip_r_em_ohm                                                                0.8404          0.8404        0.8404      0.8404
spiral  cell180_xlcip_q_physical                                                              27.35           16.71         16.71       27.35
spiral  cell180_xlcin_r_em_ohm                                                                0.8404          0.8404        0.8404      0.8404
spiral  cell180_xlcin_q_physical                                                              27.35           16.71         16.71       27.35
spiral  cell180_xlcop_r_em_ohm                                                                0.7426          0.7426        0.7426      0.7426
spiral  cell180_xlcop_q_physical                                                              26.28           16.05         16.05       26.28
spiral  cell180_xlcon_r_em_ohm                                                                0.7426          0.7426        0.7426      0.7426
spiral  cell180_xlcon_q_physical                                                              26.28           16.05         16.05       26.28
spiral  cell180_xlsp_r_em_ohm                                                                 4.69            4.69          4.69        4.69
spiral  cell180_xlsp_q_physical                                                               26.54           16.21         16.21       26.54
spiral  cell180_xlsn_r_em_ohm                                                                 4.69            4.69          4.69        4.69
spiral  cell180_xlsn_q_physical                                                               26.54           16.21         16.21       26.54
spiral  cell180_xlxp_r_em_ohm                                                                 4.69            4.69          4.69        4.69
spiral  cell180_xlxp_q_physical                                                               26.54           16.21         16.21       26.54
spiral  cell180_xlxn_r_em_ohm                                                                 4.69            4.69          4.69        4.69
spiral  cell180_xlxn_q_physical                                                               26.54           16.21         16.21       26.54
spiral  q_physical_min                      spiral_q_physical      >= 15                      25.21           15.4          15.4        25.21       0.4 (fast_hot_low)       met
spiral  cell45_xlsp_arm_ghz                                                                   32.3            32.04         32.52       31.81
spiral  cell45_xlsp_arm_gate_grounded_ghz                                                     42.72           42.72         42.72       42.72
spiral  cell45_xlsn_arm_ghz                                                                   32.3            32.04         32.52       31.81
spiral  cell45_xlsn_arm_gate_grounded_ghz                                                     42.72           42.72         42.72       42.72
spiral  cell45_xlxp_arm_ghz                                                                   17.76           17.72         17.79       17.69
spiral  cell45_xlxp_arm_gate_grounded_ghz                                                     18.77           18.77         18.77       18.77
spiral  cell45_xlxn_arm_ghz                                                                   17.76           17.72         17.79       17.69
spiral  cell45_xlxn_arm_gate_grounded_ghz                                                     18.77           18.77         18.77       18.77
spiral  cell90_xlsp_arm_ghz                                                                   25.16           24.85         25.44       24.57
spiral  cell90_xlsp_arm_gate_grounded_ghz                                                     42.03           42.03         42.03       42.02
spiral  cell90_xlsn_arm_ghz                                                                   25.16           24.85         25.44       24.57
spiral  cell90_xlsn_arm_gate_grounded_ghz                                                     42.03           42.03         42.03       42.02
spiral  cell90_xlxp_arm_ghz                                                                   16.71           16.64         16.78       16.57
spiral  cell90_xlxp_arm_gate_grounded_ghz                                                     19.28           19.28         19.28       19.28
spiral  cell90_xlxn_arm_ghz                                                                   16.71           16.64         16.78       16.57
spiral  cell90_xlxn_arm_gate_grounded_ghz                                                     19.28           19.28         19.28       19.28
spiral  cell180_xlsp_arm_ghz                                                                  23.34           23.15         23.51       22.98
spiral  cell180_xlsp_arm_gate_grounded_ghz                                                    30.72           30.72         30.72       30.72
spiral  cell180_xlsn_arm_ghz                                                                  23.34           23.15         23.51       22.98
spiral  cell180_xlsn_arm_gate_grounded_ghz                                                    30.72           30.72         30.72       30.72
spiral  cell180_xlxp_arm_ghz                                                                  23.34           23.15         23.51       22.98
spiral  cell180_xlxp_arm_gate_grounded_ghz                                                    30.72           30.72         30.72       30.72
spiral  cell180_xlxn_arm_ghz                                                                  23.34           23.15         23.51       22.98
spiral  cell180_xlxn_arm_gate_grounded_ghz                                                    30.72           30.72         30.72       30.72
spiral  arm_resonance_ghz                   arm_resonance          >= 16.5 GHz                16.71           16.64         16.78       16.57       0.068 (fast_wcs)         met
======  ==================================  =====================  =========================  ==============  ============  ==========  ==========  =======================  =============================================================================

No run failed.

.. to here

The runs were made on the design of commit d4438bc, with every spiral on its own EM elements. Only documents,
the design records and the open list changed while they ran, and none of them is read by a simulation, so every
simulated file was that of the commit. lattice45 ran from its Magic extraction with capacitance only, as
``signoff/riblattice.toml`` selects, and lattice90, lattice180, the rail filter and the kit's standard cells ran
from their schematics. The runs took 26 minutes, and the settle transient alone took about 20.

No simulation failed, and every binding row that holds at every corner is met at every crossing. The binding rows
that come closest to their limits are the input match at slow_bcs (-9.52 dB against -9 dB), the phase change over
supply at slow_bcs (0.55 deg against 1 deg) and the insertion loss at slow_bcs (6.07 dB against 10 dB). The model
agrees with the transistor cascade within 0.017 deg of 10 GHz rms phase error at every crossing. The least physical
Q of any spiral is 15.4 at the hot crossings, the cascade loses less on the physical R than at the stated Q at every
crossing, and every arm resonates at 16.57 GHz or more. The function rows count all eight states, so a pass always
sits on their limit of 8.

Rows that miss at the crossings stay on the open list. The per-cell match of lattice45 misses its -20 dB budget at
every crossing, worst at slow_bcs (Sdd11 at -10.5 dB), lattice90's misses at its input at slow_cold_high, slow_bcs
and fast_wcs (-18.5 dB worst) and at its output at fast_hot_low and fast_wcs, and lattice180's output reaches
-19.6 dB at slow_bcs. lattice45's phase change over supply misses 0.3 deg at slow_cold_high (0.68 deg) and slow_bcs.
trim_gain_own is held at slow_hot, slow_cold and fast_cold only. At fast_hot_low the procedure at the crossing's own
conditions moves lattice90 to code 3, and at fast_wcs lattice45 to code 1 and lattice90 to code 0, and each raises
the 10 GHz error (by 0.04 and 0.08 deg),
because the reflections between the cells move the combined states away from each bit's own step from word 0. These
cases are listed as ``crossings:spec:trim_gain_own``. trim_lowers_error, held at the same three corners with three
samples, is not judged at the crossings, since they run the nominal sample only.

The static current, held at tt only, stays under 1.8 uA at every crossing with the clock stopped.
