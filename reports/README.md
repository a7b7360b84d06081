# Reports

| file | made by |
|---|---|
| sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib | `whet anchor tt_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in `.ci/run` of revision b9362f2 on a fresh clone, then `tclsh reports/sample.tcl build/anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib` |
| sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib | `whet characterise sf_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in the same run, then `tclsh reports/sample.tcl build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib` |
| check.tt_025C_1v80.txt | `bin/whet check tt_025C_1v80 > reports/check.tt_025C_1v80.txt`, run on the build of `.ci/run` of revision 8b6d774 on a fresh clone pinned to two cores |
| check.sf_025C_1v80.txt | `bin/whet check sf_025C_1v80 > reports/check.sf_025C_1v80.txt`, on the same build |
| lowest-supply.md | the table is the output of `taskset -c 6 tclsh reports/lowest-supply.tcl` at revision 9003c0f, with the rest written by hand |
| edges-and-sessions.md | written from the build/times files, signoff's report.json and signoff's reference CSV of the `.ci/run` of revisions db1fc8b and 8b6d774, run side by side on fresh clones, each on two cores of its own |

Each sample keeps the library's header, whose comment names the command and revision that wrote it (with any uncommitted change and any untracked file under corners/ and cells/), and one cell. Both libraries of that run ended in SIGNOFF PASS (signoff/hd_anchor.toml and signoff/hd_corners.toml), and the kit median error at the anchor was 7.71% over 4108 entries against a limit of 25%.

Each check report is the whole output of `whet check` on that corner's effort file: its first line names the file and the command and revision that wrote it, then tau, p_inv, gamma, the FO4 slew, g and p of every input and output edge with the largest residual of its fit, every unseen point, R_eff, second pin capacitance and noise margin comparison against its bound, the worst side state of each arc, the worst unseen point and both rings. Both ended with every figure within its bound.
