# CI times

Every run below is `.ci/run` on a fresh clone with an empty HOME, pinned to two cores with `taskset`. The stages are those that `.ci/run` prints (`ci stage NAME N s`): the unit tests (`tclsh tests/all.tcl`), `whet anchor tt_025C_1v80` and `whet characterise sf_025C_1v80` on the CI cells, `whet check` at both corners, and `signoff run` on both configurations. The runs were made at different times on a shared machine, so a difference in time between two revisions is not put down to their change unless they ran side by side.

| revision | change | unit tests (s) | anchor (s) | sf_025C_1v80 (s) | whet check (s) | signoff (s) | total (s) |
|---|---|---|---|---|---|---|---|
| 85857ef | live sessions | 46 | 315 | 369 | | 14 | 744 |
| 886bc79 | CI script | | | | | | 889 |
| b9362f2 | the sizing pass | 68 | 230 | 284 | | 12 | 595 |
| e4f65f3 | truth table, probes, nand3_1, nor2_4 and a221oi_1 | 89 | 806 | 925 | | 24 | 1844 |
| b77db7e | sessions start with the cell that has the most arc and side-state pairs | 98 | 626 | 734 | | 19 | 1477 |
| e811e7a | effort stage, `whet check`, two planted faults | 154 | 552 | 624 | under 1 | 246 | 1577 |
| 992191f | DC transfer, rings, the unity_gain_half fault | 222 | 628 | 756 | 1 | 276 | 1883 |
| db1fc8b | | 227 | 755 | 799 | 0 | 278 | 2059 |
| 8b6d774 | per-edge transients, one session per cell | 272 | 718 | 773 | 1 | 303 | 2067 |
| 7810ee2 | | 275 | 806 | 893 | 0 | 289 | 2263 |
| 865e459 | one way through the stages | 326 | 741 | 864 | 0 | 336 | 2267 |
| a1cf160 | mux2i_1 and xnor2_1 with one timing group per sense, every side state fitted, the fourth fault, `whet report` | 295 | 886 | 1014 | 0 | 296 | 2493 |
| 315f781 | unit test files run over the cores, the third review's bad inputs | 222 | 799 | 1047 | 0 | 258 | 2331 |
| 27caf10 | fa_2 at the anchor, the sample at sf_025C_1v80, both corners in one pool, centres screened, splits per group | 438 | 2297 for both corners in one pool | | 0 | 326 | 3064 |
| ef3ccfe | the revision before 27caf10, run again on the machine of 27caf10 beside 093c0cb | 396 | 1193 | 1314 | 0 | 451 | 3356 |
| 093c0cb | both of fa_2's outputs loaded at every point | 440 | 2376 for both corners in one pool | | 1 | 304 | 3122 |

The inverter family alone made up the CI cells up to b9362f2, and the eight cells of the anchor's configuration from e4f65f3 on. The run of b9362f2, which added the sizing pass, had the transients per cell of reports/live-sessions.md. The run of 85857ef was pinned with `taskset -c 0,1`, and the core pairs of the runs from 886bc79 to 992191f were not recorded. The pair of db1fc8b and 8b6d774 ran side by side (reports/edges-and-sessions.md gives their arrangement and stages). The runs of db1fc8b, 8b6d774 and 7810ee2 exited 0. The run of 7810ee2 was pinned with `taskset -c 0,1`, and its log gives 282 s for signoff hd_anchor and 7 s for signoff hd_corners.

## Notes by revision

In the run of e4f65f3, a221oi_1 started last of the eight sessions and ran alone at the end. Revision b77db7e starts sessions with the cell that has the most arc and side-state pairs, and its run had the same transients and refinement points per cell (reports/side-state-sessions.md).

In the run of e811e7a, the anchor's 552 s hold 62 s of effort stage and sf_025C_1v80's 624 s hold 77 s. Of its 246 s of sign-off, 232 s were the two planted faults. In the run of 992191f, the anchor's 628 s hold 109 s of effort stage and sf_025C_1v80's 756 s hold 156 s, and 261 s of its 276 s of sign-off were the three planted faults.

Revision cbf5166, the first with per-edge transients, reset the circuit before every transient. Its `.ci/run`, alone on cores 4 and 5 with other jobs on other cores, took 2666 s (reports/edges-and-sessions.md).

The runs of 865e459 and a1cf160 were pinned with `taskset -c 0,1`; the run of a1cf160 ran under `env -i` with PATH, PDK_ROOT and an empty HOME only, and its CI cells were the ten of both signoff configurations. Its 296 s of sign-off are 288 s for hd_anchor, 278 s of it the four planted faults, and 8 s for hd_corners, and `whet report` of both corners took 1 s.

In the run of 7810ee2, the stage lines of build/times give 780.1 s of sessions and 18.1 s of effort stage (the effort files and the ring session) for the anchor, and 869.6 s and 14.4 s for sf_025C_1v80.

The run of 315f781 was pinned with `taskset -c 0,1` under `env -i` with PATH, PDK_ROOT and an empty HOME, and exited 0 with SIGNOFF PASS in both configurations. Its unit tests ran 893 cases over the two cores in 222 s. While they ran, `tclsh tests/all.tcl` of revision e713144, whose runner takes the files one after another, ran its 786 cases on cores 2 and 3 of the same machine under the same `env -i` in 289 s (365 s user), so the files over the cores took 67 s less wall time while running 107 more cases, among them the effort stage of the inverter family at sf_025C_1v80 (about 90 core seconds). Its 258 s of sign-off are 253 s for hd_anchor, with the four planted faults, and 5 s for hd_corners. The stage lines of build/times give 780.8 s of sessions and 12.0 s of effort stage for the anchor, and 1030.6 s and 9.9 s for sf_025C_1v80.

The run of 27caf10 was pinned with `taskset -c 0,1` under `env -i` with PATH, PDK_ROOT and an empty HOME, and exited 0 with SIGNOFF PASS in both configurations. From revision 27caf10 on, CI characterises the eleven cells of the first list at the anchor and eight at sf_025C_1v80 (the inverter family, nand3_1, mux2i_1 and xnor2_1) in one `whet batch`, so the two corners have one stage. During its unit tests and the first half of its characterisation, other runs of fa_2 and of the anchor ran on cores 2 to 7 of the same machine, so its unit tests took 438 s against 222 s for 315f781. Its pool ran 4355 core seconds of sessions in 2231 s, 98% of two cores: fa_2 1732 s (5169 transients, its session started first), the other ten cells at the anchor 1504 s and the sample at sf_025C_1v80 1119 s. Its 326 s of sign-off are 318 s for hd_anchor, with the four planted faults and fa_2, and 8 s for hd_corners.

The runs of ef3ccfe and 093c0cb were made side by side on one machine, each on a fresh clone pinned to two cores of its own (093c0cb on cores 0 and 1 from 08:58 UTC, ef3ccfe on cores 2 and 3 from 09:10 UTC) under `env -i` with PATH, PDK_ROOT and an empty HOME, and both exited 0 with SIGNOFF PASS in both configurations. This machine ran tests/accuracy.test alone on one core in 190 s at both revisions, so it is slower than the one of the runs up to 315f781, and only the runs from 27caf10 on and this run of ef3ccfe compare with each other. ef3ccfe characterised ten cells at both corners in 2507 s. 093c0cb characterised eleven at the anchor, fa_2 among them, and the sample of eight at sf_025C_1v80 in 2376 s, and its whole run took 3122 s against 3356 s. Its pool ran 2315.6 s, fa_2's session 1918.1 s (5151 transients, one model load, 95.0 MB at most by the VmHWM of its ngspice process, read every 15 s). Its 304 s of sign-off are 296 s for hd_anchor and 8 s for hd_corners, against 438 s and 13 s for ef3ccfe.

The run of dd9a38f, the fit of least worst share with 21 h per side state in the effort passes (seven fit, thirteen unseen and R_eff's) in place of ten, was pinned with `taskset -c 0,1` under `env -i` with PATH, PDK_ROOT and an empty HOME on a machine of its own, and exited 0 in 1410 s with SIGNOFF PASS in both configurations: unit tests 189 s (1005 cases), both corners 1058 s, `whet check` 1 s, signoff 157 s for hd_anchor with the four planted faults and 4 s for hd_corners. The stage lines of build/times give a pool of 1033.0 s, fa_2's session 830.8 s with 5750 transients against 5151 in the run of 093c0cb. This machine is faster than the one of 093c0cb, whose fa_2 session took 1918.1 s, so the two runs' seconds do not compare.

The runs of 71dc34d (the fit of least worst share, on cores 0 and 1 from 00:32 UTC) and f28ec9a (the least-squares fit with the unseen h = 2.5, 5 and 7, on cores 2 and 3 from 00:29 UTC) were made side by side on the machine of dd9a38f, each on a fresh clone under `env -i` with PATH, PDK_ROOT and an empty HOME, and both exited 0 with SIGNOFF PASS in both configurations. 71dc34d took 1668 s against 1605 s: unit tests 230 s (1012 cases) against 203 s (998), both corners 1282 s against 1247 s, sign-off 155 s against 154 s. The stage lines of build/times give pools of 1251.4 s and 1216.9 s, and fa_2's session 1035.8 s with 5750 transients against 964.2 s with 5151, so the effort passes' 21 h per side state in place of 10 cost about 35 s of the two cores' wall time.
