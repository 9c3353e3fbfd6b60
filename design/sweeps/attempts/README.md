# Attempts on the per-cell match of lattice45 and lattice90

Each file is the sweep record that `design/size_cells.py` wrote for one attempt, kept as it was. The
current record, one level up, is the third attempt.

| Attempt | Files | What changed | Best worst-case Sdd11/Sdd22 at tt, cell alone |
|---|---|---|---|
| 1 | `1_widths_*.json` | first sizing: splits 17/28 and 20/25 (37/53 and 40/50), widths 0.7, 1.0 and 1.4 times the first cut, trim unit 1.2 to 1.4 deg a code | lattice45 -19.0 dB at 0.7 times, lattice90 -16.7 dB at 0.7 times |
| 2 | `2_fixed_ls_*.json` | L_s left unswitched, C_s solved to cancel it in state B | lattice45 -13.8 dB, lattice90 -11.1 dB; step spread 2.4 and 10 deg, dropped |
| 3 | `../lattice45.json`, `../lattice90.json` | a balancing cap_cmim at the cross mid node solved with the arms, trim unit at the kit's smallest cap, widths 1.0, 1.25 and 1.5 times | lattice45 -16.5 dB, lattice90 -17.4 dB at 1.0 times |

In every attempt a width that gives the cell -20 dB moves its phase by more than the supply row allows, because
the junction capacitance that a wider switch adds to the mid nodes moves from one port node to the other with
the state.
