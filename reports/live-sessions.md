# One live session per cell beside one session per pass

Revision f63191f ran every pass of a cell as an ngspice session of its own. Revision e1f2fa0 sends every pass of a cell to one live session. This report compares the two on the inverter family.

## Runs

Both revisions ran the inverter family with `whet anchor tt_025C_1v80` and then with `whet characterise sf_025C_1v80`, each with `-jobs 2`, side by side on this machine, each from a fresh clone with no build folder, on two cores of its own (`taskset -c 0,1` and `taskset -c 2,3`). The libraries were then judged by `signoff run` on both configurations.

## Cost per cell

Seconds run from a session's start, or from the sending of a block, to its end, summed over the cell's sessions or blocks, so they add up to core seconds. A model load is an ngspice process started. In both revisions a point was one transient holding both edges, so the transients below are counts of points.

| cell | corner | transients | f63191f seconds | f63191f loads | e1f2fa0 seconds | e1f2fa0 loads |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 449 | 68.5 | 3 | 43.3 | 1 |
| inv_2 | tt_025C_1v80 | 515 | 97.1 | 3 | 59.4 | 1 |
| inv_4 | tt_025C_1v80 | 493 | 149.1 | 4 | 96.5 | 1 |
| inv_6 | tt_025C_1v80 | 528 | 202.7 | 4 | 137.1 | 1 |
| inv_8 | tt_025C_1v80 | 523 | 250.3 | 4 | 184.7 | 1 |
| inv_1 | sf_025C_1v80 | 669 | 97.9 | 4 | 58.5 | 1 |
| inv_2 | sf_025C_1v80 | 627 | 116.2 | 4 | 70.0 | 1 |
| inv_4 | sf_025C_1v80 | 670 | 176.4 | 4 | 106.8 | 1 |
| inv_6 | sf_025C_1v80 | 672 | 238.6 | 4 | 147.4 | 1 |
| inv_8 | sf_025C_1v80 | 654 | 289.2 | 4 | 203.8 | 1 |

Both revisions ran the same transients, because the kit's compatibility mode moved no table value of these cells at these corners. The family took 521.0 core seconds at tt_025C_1v80 against 767.7 (0.68 times) and 586.5 at sf_025C_1v80 against 918.3 (0.64 times). The wall time of both corners fell from 1044 s to 709 s. The saving is the model loads: inv_1 at tt_025C_1v80 ran the same 449 transients in 25.2 s less with two loads fewer, about 12.6 s a load in this run.

## Agreement with signoff

Both revisions ended in SIGNOFF PASS on both configurations with the same figures. The kit median at the anchor is 7.71% against the limit of 25%. The largest arc error as a share of its bound (5% or 2 ps) is 0.265 at tt_025C_1v80 (inv_8 fall_transition between grid points, 250.96 ps in the table against 254.32 ps) and 0.233 at sf_025C_1v80 (inv_1 rise_transition between grid points, 59.70 ps against 60.41 ps). Only the pin capacitances moved, by less than 0.1%, with the charge window.

The kit's compatibility mode, which e1f2fa0 takes from the kit's spinit, does move the tables at a fast cold corner (reports/ff-probe.md).
