# Where refinement splits go

The tally below is of the ten CI cells before fa_2 (the inverter family, nand3_1, nor2_4, a221oi_1, mux2i_1 and xnor2_1) at tt_025C_1v80, run by revision ef3ccfe, whose method simulated every centre and put every split into the axes of the whole output. reports/refinement-splits.patch was applied to a scratch copy of that revision to log each pass of points, each interval past the refine bound and each judged centre. `whet anchor tt_025C_1v80 -cells ... -jobs 5` ran once with WHET_SPLITS set and again from its own cache with WHET_CENTRES set, and `tclsh reports/refinement-splits.tcl SPLITS CENTRES` printed the tables. The refine bound is half of the arc bound, 2.5% or 1 ps, whichever is larger.

## Points asked for after the probes

| pass | points |
|---|---|
| centre_runs, all rounds | 6058 |
| centre_runs, round 0 | 972 |
| centre_runs, round 1 | 2280 |
| centre_runs, round 2 | 2376 |
| centre_runs, round 3 | 430 |
| grid_runs, all rounds | 3746 |
| grid_runs, round 0 | 1080 |
| grid_runs, round 1 | 1330 |
| grid_runs, round 2 | 1197 |
| grid_runs, round 3 | 139 |

## Intervals past the refine bound (897 in all)

| kind | intervals |
|---|---|
| cell_fall | 494 |
| cell_rise | 131 |
| fall_transition | 139 |
| rise_transition | 133 |

| split axis | intervals |
|---|---|
| load | 316 |
| slew | 581 |

| bound that ruled | intervals |
|---|---|
| 1 ps floor | 141 |
| 2.5% | 756 |

| centre slew | intervals |
|---|---|
| 100 to 300 ps | 145 |
| 30 to 100 ps | 55 |
| 300 ps and above | 697 |

| centre load | intervals |
|---|---|
| 10 to 50 fF | 231 |
| 2 to 10 fF | 357 |
| 50 fF and above | 122 |
| below 2 fF | 187 |

| round | intervals |
|---|---|
| 0 | 698 |
| 1 | 189 |
| 2 | 10 |

## Grid points that the splits add, counted on an 8 x 8 table per group and chosen state

| splits run by | points |
|---|---|
| every group of the output | 2773 |
| the group that missed alone | 2015 |

## Centres judged by the refine bound, against a screen at a share of it (8484 judgements)

| share | centres left to the estimate | of them past the refine bound | largest error among them, in refine bounds |
|---|---|---|---|
| 0.25 | 2884 (34%) | 0 | 0.33 |
| 0.5 | 5356 (63%) | 0 | 0.62 |
| 0.6 | 6039 (71%) | 0 | 0.64 |
| 0.75 | 6826 (80%) | 1 | 1.50 |
| 1.0 | 7480 (88%) | 3 | 1.50 |

## Findings

- Centres were 62% of the points that the sessions asked for after their probes (6058 of 9804), so the centre runs, not the splits, were the larger cost.
- Of the 897 intervals past the refine bound, 697 (78%) had their centre at a slew of 300 ps or more, in the last two intervals of the first slew axis (224 to 580 ps and 580 ps to 1.5 ns), and 494 (55%) were in cell_fall. The 2.5% ruled 756 of them and the 1 ps floor 141. 581 split the slew axis and 316 the load axis, and none needed both.
- A screen that simulates a centre only where the grid's estimate reaches half of the refine bound would have left 63% of the centre judgements to the estimate. None of those centres was past the refine bound, and the largest error among them was 0.62 of it. At three quarters of the bound, one centre past the refine bound (1.50 of it) would have been left out, so Whet screens at one half.
- The splits of one group, run by that group alone, add 2015 points against 2773 when every group of the output runs them (on an 8 x 8 table per group and chosen state, a model rather than a count of runs), 27% fewer, and more for cells of many groups (a221oi_1 238 against 550).
- A first grid denser at the slow end of the slew axis, where the misses cluster, was not tried.

## The method after the change

Revision 78f6469 screens the centres at one half of the refine bound and puts each split into the axes of the group that missed. Its `whet anchor tt_025C_1v80` on the eleven cells of the first list, with -jobs 5 on a machine of eight cores that ran other sessions beside it, took these transients per session, against the run of ef3ccfe above (fa_2: its own run of ef3ccfe on one core, tables only, no effort passes).

| cell | transients, ef3ccfe | transients, 78f6469 |
|---|---|---|
| inv_1 | 930 | 726 |
| inv_2 | 1062 | 770 |
| inv_4 | 1018 | 790 |
| inv_6 | 1088 | 834 |
| inv_8 | 1078 | 838 |
| nand3_1 | 2418 | 1486 |
| nor2_4 | 2144 | 1322 |
| a221oi_1 | 5780 | 3028 |
| mux2i_1 | 3096 | 2158 |
| xnor2_1 | 2768 | 1250 |
| fa_2 | 6215 (tables only) | 5169 (with its effort passes) |

The ten cells took 13202 transients against 21382, 38% fewer. fa_2's tables asked for 162 probe points, 720 grid points, 536 centres, 154 points of one refinement round and 223 of its centres, against 162, 720, 647, 294 and 501 by ef3ccfe. Its session took 1829 s against 1957 s, with other sessions on the machine in both runs, so those seconds compare only roughly. `signoff run signoff/hd_anchor.toml --only arcs,reference,liberty,logic` on the library of 78f6469 passed all 279 arcs items, with a kit median of 8.92% over 13864 entries, and its most negative share of the arc bound was -0.549 (fa_2 B to SUM negative_unate fall_transition between points), against -0.265 for the ten cells at ef3ccfe. The item at -0.46, fa_2 B to SUM positive_unate cell_rise between points, lies at the centre of an interval whose centre was simulated: a deck of its own gave 271.76 ps for the slowest side state (A = CIN = 1) against 265.60 ps interpolated, 2.3%, inside the refine bound, so no split was due.
