# Reports

| file | made by |
|---|---|
| sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib | `whet anchor tt_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in `.ci/run` of revision b9362f2 on a fresh clone, then `tclsh reports/sample.tcl build/anchor/lib/plain/sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__tt_025C_1v80.inv_1.lib` |
| sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib | `whet characterise sf_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8` in the same run, then `tclsh reports/sample.tcl build/lib/plain/sky130_fd_sc_hd__sf_025C_1v80.lib sky130_fd_sc_hd__inv_1 reports/sky130_fd_sc_hd__sf_025C_1v80.inv_1.lib` |

Each sample keeps the library's header, whose comment names the command and revision that wrote it (with any uncommitted change and any untracked file under corners/ and cells/), and one cell. Both libraries of that run ended in SIGNOFF PASS (signoff/hd_anchor.toml and signoff/hd_corners.toml), and the kit median error at the anchor was 7.71% over 4108 entries against a limit of 25%.
