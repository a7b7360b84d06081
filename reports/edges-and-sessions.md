# Per-edge transients and one session per cell

Revision 8b6d774 runs every timing point as one transient per input edge, each from the DC operating point, and runs every analysis of a cell at a corner spec in that cell's one session. Revision db1fc8b ran one transient holding both edges, and separate FO4, effort and small-signal sessions. This report compares the two on the eight CI cells at both CI corners.

## Runs

Both runs were `.ci/run` on a fresh clone beside the shared folder, with an empty HOME and CI=true, started together on 2026-12-20 on this machine, each pinned to two cores of its own (`taskset -c 0,1` for db1fc8b and `taskset -c 2,3` for 8b6d774). No other job ran on those four cores. Both exited 0 and both configurations ended in SIGNOFF PASS in each run.

| stage | db1fc8b (s) | 8b6d774 (s) |
|---|---|---|
| unit tests | 227 | 272 |
| characterise anchor | 755 | 718 |
| characterise sf_025C_1v80 | 799 | 773 |
| whet check | 0 | 1 |
| signoff hd_anchor (3 faults included) | 271 | 296 |
| signoff hd_corners | 7 | 7 |
| total | 2059 | 2067 |

Each revision also ran alone once, earlier the same day, with the same command on cores 6 and 7 while other jobs ran on other cores: db1fc8b in 2031 s and 8b6d774 in 2036 s, with the same tables, effort figures and signoff items as the side-by-side runs.

## Cost per cell

A point is one slew and load of one arc and side state. Before, a point was one transient. Now it is two, so the transients double while the points stay about the same. The few extra points at tt_025C_1v80 are each session's own FO4 inverter (sizing, its centre point and the FO4 runs), which before ran once, in inv_1's FO4 session. At sf_025C_1v80 the refinement of inv_8, nand3_1 and a221oi_1 split other intervals once the history effect was gone. Seconds run from a block's sending to its end marker, summed over the cell's sessions and passes, so they add up to core seconds and include each model load. inv_1's figures include the ring, one transient in a session of its own in both revisions. The figures come from the `session` lines of build/times/*.txt of each run.

| cell | corner | points before / after | transients before / after | core s before / after | sessions (model loads) before / after |
|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 462 / 465 | 463 / 931 | 72.1 / 55.8 | 5 (5) / 2 (2) |
| inv_2 | tt_025C_1v80 | 525 / 531 | 525 / 1062 | 67.5 / 60.0 | 3 (3) / 1 (1) |
| inv_4 | tt_025C_1v80 | 503 / 509 | 503 / 1018 | 79.8 / 73.7 | 3 (3) / 1 (1) |
| inv_6 | tt_025C_1v80 | 538 / 544 | 538 / 1088 | 108.0 / 99.8 | 3 (3) / 1 (1) |
| inv_8 | tt_025C_1v80 | 533 / 539 | 533 / 1078 | 134.0 / 120.9 | 3 (3) / 1 (1) |
| nand3_1 | tt_025C_1v80 | 1203 / 1209 | 1203 / 2418 | 128.7 / 155.3 | 3 (3) / 1 (1) |
| nor2_4 | tt_025C_1v80 | 1066 / 1072 | 1066 / 2144 | 249.7 / 236.9 | 3 (3) / 1 (1) |
| a221oi_1 | tt_025C_1v80 | 2779 / 2785 | 2779 / 5570 | 496.3 / 529.3 | 3 (3) / 1 (1) |
| all eight | tt_025C_1v80 | 7609 / 7654 | 7610 / 15309 | 1336.1 / 1331.7 | 26 / 9 |
| inv_1 | sf_025C_1v80 | 682 / 685 | 683 / 1371 | 77.8 / 70.0 | 5 (5) / 2 (2) |
| inv_2 | sf_025C_1v80 | 637 / 643 | 637 / 1286 | 72.5 / 68.9 | 3 (3) / 1 (1) |
| inv_4 | sf_025C_1v80 | 680 / 686 | 680 / 1372 | 106.6 / 89.0 | 3 (3) / 1 (1) |
| inv_6 | sf_025C_1v80 | 682 / 688 | 682 / 1376 | 120.5 / 118.1 | 3 (3) / 1 (1) |
| inv_8 | sf_025C_1v80 | 664 / 705 | 664 / 1410 | 146.3 / 141.0 | 3 (3) / 1 (1) |
| nand3_1 | sf_025C_1v80 | 1632 / 1419 | 1632 / 2838 | 161.1 / 148.7 | 3 (3) / 1 (1) |
| nor2_4 | sf_025C_1v80 | 1252 / 1258 | 1252 / 2516 | 260.0 / 240.3 | 3 (3) / 1 (1) |
| a221oi_1 | sf_025C_1v80 | 2986 / 3209 | 2986 / 6418 | 502.2 / 529.7 | 3 (3) / 1 (1) |
| all eight | sf_025C_1v80 | 9215 / 9293 | 9216 / 18587 | 1447.0 / 1405.7 | 26 / 9 |

A point costs about what it did, although it now holds two transients, because each edge sets its ramp and load with `alter` and a block resets the circuit once per arc and side state. The first per-edge revision, cbf5166, reset the circuit before every transient. Its `.ci/run`, alone on cores 4 and 5 with other jobs on other cores, took 2666 s, and the eight cells took 1700.5 core seconds at tt_025C_1v80 and 1875.3 at sf_025C_1v80 for the same transients. A batch trial outside the tests, 200 of each, put a reset at 22 ms against 28 ms for a whole transient of a221oi_1 at 86 ps and 5 fF. The revision and machine arrangement of that trial were not recorded.

## Agreement with signoff

Each arcs item of signoff's report.json (build/signoff/NAME/report.json) gives table_ps, Whet's table value, and ngspice_ps, the smallest and largest of signoff's own runs over side states. The share below is (table_ps less the largest ngspice_ps) over the arc bound, the larger of 5% of that value and 2 ps, for every delay and slew item, at the grid point and between points. A negative share is a table faster than signoff's slowest side state. The kit median of each cell is the median of |own_ps - kit_ps| / |kit_ps| over that cell's rows of signoff's models/reference.tt_025C_1v80.csv. Over all rows it gives 8.614% and 8.568%, the report's own figures.

| cell | corner | most negative share before / after | largest share either way before / after | kit median before / after |
|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | -0.17 / -0.17 | -0.17 / -0.17 | 11.00% / 11.00% |
| inv_2 | tt_025C_1v80 | -0.23 / -0.23 | -0.23 / -0.23 | 5.16% / 5.16% |
| inv_4 | tt_025C_1v80 | -0.23 / -0.22 | -0.23 / -0.22 | 5.02% / 5.02% |
| inv_6 | tt_025C_1v80 | -0.10 / -0.10 | -0.10 / -0.10 | 8.10% / 8.11% |
| inv_8 | tt_025C_1v80 | -0.26 / -0.26 | -0.26 / -0.26 | 9.23% / 9.22% |
| nand3_1 | tt_025C_1v80 | -0.26 / -0.26 | -0.26 / -0.26 | 7.29% / 7.29% |
| nor2_4 | tt_025C_1v80 | -0.67 / -0.19 | +0.95 / -0.19 | 10.78% / 10.82% |
| a221oi_1 | tt_025C_1v80 | -1.39 / -0.25 | -1.39 / +0.29 | 9.67% / 9.30% |
| inv_1 | sf_025C_1v80 | -0.23 / -0.23 | -0.23 / -0.23 | |
| inv_2 | sf_025C_1v80 | -0.15 / -0.15 | -0.15 / -0.15 | |
| inv_4 | sf_025C_1v80 | -0.09 / -0.09 | +0.10 / +0.10 | |
| inv_6 | sf_025C_1v80 | -0.18 / -0.18 | -0.18 / -0.18 | |
| inv_8 | sf_025C_1v80 | -0.16 / -0.23 | -0.16 / -0.23 | |
| nand3_1 | sf_025C_1v80 | -0.10 / -0.12 | -0.10 / +0.12 | |
| nor2_4 | sf_025C_1v80 | -0.58 / -0.16 | -0.58 / -0.16 | |
| a221oi_1 | sf_025C_1v80 | -0.96 / -0.21 | -0.96 / +0.31 | |

The kit ships no tables at sf_025C_1v80, so that corner has no kit median.

Before, two items lay below the slowest side state by more than the bound, both a221oi_1's A1 to Y rise delay at tt_025C_1v80: 160.22 ps against 136.63 to 172.17 ps at 86.6 ps and 1.06 fF (-1.39), and 228.99 ps against 211.33 to 243.34 ps between points (-1.18). Signoff passed both, because it accepts any side state's value. nor2_4's A to Y rise slew between points was 78.93 ps against 75.36 ps (+0.95), and its rise delay there 154.85 ps against 160.26 ps (-0.67). After, no item lies below the slowest side state by more than 0.26 of the bound at tt_025C_1v80 or 0.23 at sf_025C_1v80, and the largest share either way is +0.31 (a221oi_1's A1 to Y fall slew between points at sf_025C_1v80, 30.08 ps against 21.09 to 29.46 ps), a table slower than every side state. The kit median at the anchor went from 8.61% to 8.57% over 10936 entries.
