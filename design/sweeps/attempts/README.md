# Attempts on the per-cell match of lattice45 and lattice90

Each file is the sweep record that `design/size_cells.py` wrote for one attempt, kept as it was. The
current record, one level up, is the third attempt. Figures are the worst differential return of both states
over 9-11 GHz, each cell alone with its port lines, schematic at tt.

| Attempt | Files | What changed | Width sets (times the first cut) and worst return |
|---|---|---|---|
| 1 | `1_balance_cap_*.json` | a balancing cap_cmim at the cross mid node solved with the arms; trim unit 1.2 to 1.4 deg a code | lattice45 -18.6, -15.1, -12.5 dB at 0.8, 1.0, 1.25; lattice90 -18.1, -15.4, -15.1 dB |
| 2 | `2_fixed_ls_*.json` | L_s left unswitched (S1 removed), C_s solved to cancel it in state B | lattice45 -14.9 dB at best, lattice90 -11.8 dB; step spread 2.4 and 10 deg, dropped |
| 3 | `../lattice45.json`, `../lattice90.json` | as attempt 1, with the trim unit at the kit's smallest cap_cmim, widths 1.0, 1.25 and 1.5 | lattice45 -16.5 dB, lattice90 -17.4 dB at 1.0 |

An earlier sweep without the balancing cap (widths 0.7, 1.0 and 1.4) was overwritten by attempt 1 and is not
kept as a file.

In every attempt the widths that bring a cell near -20 dB move its phase over supply by more than the supply
row allows, because the junction capacitance that a wider switch adds to the mid nodes moves from one port node
to the other with the state.
