# Reports

| file | made by |
|---|---|
| sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib | `whet anchor tt_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in `.ci/run` of revision b9362f2 on a fresh clone, then `tclsh reports/sample.tcl build/anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib` |
| sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib | `whet characterise sf_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in the same run, then `tclsh reports/sample.tcl build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib` |
| sky130_fd_sc_hd__tt_025C_1v80.xnor2_1.lib | `whet anchor tt_025C_1v80` on the ten CI cells in `.ci/run` of revision a1cf160 on a fresh clone with an empty HOME, pinned to two cores, then `tclsh reports/sample.tcl build/anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__xnor2_1 reports/sky130_fd_sc_hd__tt_025C_1v80.xnor2_1.lib`; each input has one negative_unate and one positive_unate timing group, and tests/liberty.test liberty-samples-xnor2 reads both samples with OpenSTA and fails on any warning |
| sky130_fd_sc_hd__sf_025C_1v80.xnor2_1.lib | `whet characterise sf_025C_1v80` in the same run, then `tclsh reports/sample.tcl build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib sky130_fd_sc_hd__xnor2_1 reports/sky130_fd_sc_hd__sf_025C_1v80.xnor2_1.lib` |
| effort.tt_025C_1v80.xnor2_1.json | the effort file of the anchor in `.ci/run` of revision dd9a38f on a fresh clone with an empty HOME, pinned to two cores, cut to xnor2_1 by `tclsh reports/effort-sample.tcl build/anchor/effort/plain/tt_025C_1v80.json sky130_fd_sc_hd__xnor2_1 reports/effort.tt_025C_1v80.xnor2_1.json`; g and p of each of its groups, side states and output edges, the unseen points, pin capacitances and noise margins of each input in each sensitising state, beside the whole file's inverter family, FO4 slew and ring |
| histograms.md | `sh reports/histograms.sh` on the signoff reports of the same run; the output of `whet report` at both CI corners |
| check.tt_025C_1v80.txt | `bin/whet check tt_025C_1v80 > reports/check.tt_025C_1v80.txt`, run on the build of `.ci/run` of revision 8b6d774 on a fresh clone pinned to two cores |
| check.sf_025C_1v80.txt | `bin/whet check sf_025C_1v80 > reports/check.sf_025C_1v80.txt`, on the same build |
| refactor-identity.md | `sh reports/refactor-identity.sh` with the build folder of the `.ci/run` of revision 8fd9ac5, at revision 4daaf6c; the section on revision 887f98b comes from the script of that time, with the build folder of the `.ci/run` of revision 7810ee2 |
| lowest-supply.md | the table is the output of `taskset -c 6 tclsh reports/lowest-supply.tcl` at revision 9003c0f, with the rest written by hand |
| edges-and-sessions.md | written from the build/times files, signoff's report.json and signoff's reference CSV of the `.ci/run` of revisions db1fc8b and 8b6d774, run side by side on fresh clones, each on two cores of its own |
| ci-times.md | the stage times printed by `.ci/run` of revisions 85857ef to 27caf10, each on a fresh clone pinned to two cores, and a run of the unit tests of e713144 beside that of 315f781 |
| live-sessions.md | `whet anchor tt_025C_1v80` and `whet characterise sf_025C_1v80` on the inverter family by revisions f63191f and e1f2fa0, side by side on two cores each, and `signoff run` on their libraries |
| side-state-sessions.md | the sessions of the `.ci/run` of revision e4f65f3, and the kit medians of the runs of e4f65f3 and e811e7a |
| effort-figures.md | the effort, DC transfer and ring figures of the `.ci/run` of revisions e811e7a, 992191f, 8b6d774 and 7810ee2 |
| test-figures.md | the figures that the accuracy tests printed in the `.ci/run` of revisions 7810ee2 and 315f781, and a run of tests/effort_accuracy.test at revision b266825 |
| timestep-trial.md | `tclsh reports/timestep-trial.tcl` at revision 7810ee2 on cores 4 and 5 |
| side-state-spread.md | `tclsh reports/side-state-spread.tcl` on the build folder of the `.ci/run` of revision 7810ee2; measure names carry the group's sense since the change that split non-unate arcs, so the script as it is now reads builds from that change on, and the version that made the report is the one at 7810ee2 |
| refinement-splits.md | the tables are the output of `tclsh reports/refinement-splits.tcl` on the logs of revision ef3ccfe with reports/refinement-splits.patch applied in a scratch copy, and the transients of the change are the session lines of `whet anchor tt_025C_1v80` by revision 78f6469, with the rest written by hand |
| other-output.md | the decks of signoff's run in the `.ci/run` of revision 27caf10, read for the loads of fa_2's outputs, and the output of reports/other-output.sp run by ngspice at revision 27caf10, with the rest written by hand |
| ff-probe.md | `sh reports/ff-probe.sh` with revisions f63191f, e1f2fa0 and 7810ee2 on cores 4 and 5, which runs `whet anchor ff_n40C_1v95 -cells inv_1,inv_8`, then `signoff run reports/ff_n40C_1v95.toml` in each revision's worktree, then `tclsh reports/ff-probe.tcl` |
| structure-counts.md | the counts and lists are the output of `tclsh reports/structure-counts.tcl TREE` on a fresh clone checked out at revision 8fd9ac5 and on the tree that closes issue 24, with the rest of the text written from that output |

Each sample keeps the library's header, whose comment names the command and revision that wrote it (with any uncommitted change and any untracked file under corners/ and cells/), and one cell. Both libraries of that run ended in SIGNOFF PASS (signoff/hd_anchor.toml and signoff/hd_corners.toml), and the kit median error at the anchor was 7.71% over 4108 entries against a limit of 25%.

The xnor2_1 samples and the effort sample come from a run whose two libraries ended in SIGNOFF PASS (signoff/hd_anchor.toml with its four faults, and signoff/hd_corners.toml), with a kit median error at the anchor of 8.62% over 14824 entries against a limit of 25%.

Each check report is the whole output of `whet check` on that corner's effort file: its first line names the file and the command and revision that wrote it, then tau, p_inv, gamma, the FO4 slew, g and p of every input and output edge with the largest residual of its fit, every unseen point, R_eff, second pin capacitance and noise margin comparison against its bound, the worst side state of each arc, the worst unseen point and both rings. Both ended with every figure within its bound.

Each Markdown report names the revision, command and machine arrangement of its figures, or says where one was not recorded, and each script under reports/ says at its top which report it generates.
