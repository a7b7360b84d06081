# Sessions of the side-state revision

Revision e4f65f3 adds the truth table, the probes of every side state, and nand3_1, nor2_4 and a221oi_1 to the CI cells. This report gives the cost of each cell's sessions in its CI run and the agreement of its libraries with signoff.

## Run

`.ci/run` of revision e4f65f3 on a fresh clone with an empty HOME, pinned to two cores, took 1844 s (reports/ci-times.md gives its stages). In this revision a point was one transient holding both edges, so the transients below are counts of points. Seconds are summed over the cell's sessions, so they add up to core seconds. Refinement points are the grid points that the three rounds added, summed over the chosen states, and the spread is the largest difference between the fastest and slowest side state at the probe points.

| cell | corner | transients | seconds | refinement points | largest spread |
|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 449 | 42.2 | 128 | one state |
| inv_2 | tt_025C_1v80 | 515 | 61.0 | 154 | one state |
| inv_4 | tt_025C_1v80 | 493 | 78.8 | 140 | one state |
| inv_6 | tt_025C_1v80 | 528 | 116.5 | 151 | one state |
| inv_8 | tt_025C_1v80 | 523 | 144.4 | 154 | one state |
| nand3_1 | tt_025C_1v80 | 1176 | 135.5 | 309 | one state per arc |
| nor2_4 | tt_025C_1v80 | 1048 | 241.8 | 302 | one state per arc |
| a221oi_1 | tt_025C_1v80 | 2695 | 476.9 | 630 | 440.3 ps, C1 cell_rise at 5 ps, 45.0 fF |
| inv_1 | sf_025C_1v80 | 669 | 55.1 | 196 | one state |
| inv_2 | sf_025C_1v80 | 627 | 72.3 | 188 | one state |
| inv_4 | sf_025C_1v80 | 670 | 108.6 | 203 | one state |
| inv_6 | sf_025C_1v80 | 672 | 150.0 | 201 | one state |
| inv_8 | sf_025C_1v80 | 654 | 172.7 | 199 | one state |
| nand3_1 | sf_025C_1v80 | 1605 | 176.1 | 474 | one state per arc |
| nor2_4 | sf_025C_1v80 | 1234 | 260.6 | 368 | one state per arc |
| a221oi_1 | sf_025C_1v80 | 2902 | 509.0 | 721 | 460.5 ps, C1 cell_rise at 5 ps, 36.6 fF |

In that run a221oi_1 started last of the eight sessions and ran alone at the end. Revision b77db7e starts sessions with the cell that has the most arc and side-state pairs, and its run had the same transients and refinement points per cell. reports/side-state-spread.md gives the spread of every arc of a221oi_1 in the CI run of revision 7810ee2, whose largest spreads are those of the table above to the digits shown.

## Agreement with signoff

The libraries of this run ended in SIGNOFF PASS on both configurations. The kit median at the anchor is 8.61% over 10936 entries. The CI run of revision e811e7a also ended in SIGNOFF PASS on both, with the same kit median of 8.61%, and its faults check caught both planted faults: effort_fit_swapped through `whet check`, which printed the unseen points past their bound, and delay_from_10pct through signoff's arcs check on inv_1's fall delay. `signoff run --only reference`, run on one cell at a time, gave 11.00% for inv_1, 5.16% for inv_2, 5.02% for inv_4, 8.10% for inv_6, 9.23% for inv_8, 7.29% for nand3_1, 10.78% for nor2_4 and 9.67% for a221oi_1. Which of the two runs' libraries these per-cell runs judged was not recorded. They agree with the per-cell medians of revision db1fc8b in reports/edges-and-sessions.md.
