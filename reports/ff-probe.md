# The ff_n40C_1v95 probe

The kit's spinit sets `ngbehavior=hsa`, the BSIM compatibility of nf against W that signoff's own runs use. Revision f63191f ran ngspice without it, and revision e1f2fa0 copies the spinit beside every deck. At tt_025C_1v80 and sf_025C_1v80 the mode moved no table value of the inverter family (reports/live-sessions.md). This probe asks whether it matters at a fast cold corner that the kit ships.

## Runs

Each revision was checked out as its own worktree in a scratch folder (`git worktree add`) and ran, with HOME set to an empty temporary folder and pinned to cores 4 and 5,

    bin/whet anchor ff_n40C_1v95 -cells inv_1,inv_8 -jobs 2
    signoff run reports/ff_n40C_1v95.toml

with reports/ff_n40C_1v95.toml copied into the worktree, since signoff reads the paths of a configuration from the project's root. The configuration includes the locked signoff/hd_anchor.limits.toml, names the corner and the anchor's library, and lists the two cells. The three runs were made with these commands one after the other on 2026-12-20, with other jobs on other cores, and reports/ff-probe.tcl printed the table below from signoff's report.json of each worktree. reports/ff-probe.sh makes the same runs and the table in one go, and a run of it with the three revisions in a new scratch folder (`sh reports/ff-probe.sh SCRATCH f63191f e1f2fa0 7810ee2`, the same day and cores) printed the same table to the digits shown. `whet anchor` took 154 s at f63191f, 113 s at e1f2fa0 and 124 s at 7810ee2. Every signoff run ended in SIGNOFF PASS, with lock not applicable because the worktrees have no shared folder beside them.

## Figures

The delay and slew are those of signoff's arcs items for inv_1's A to Y rise at its grid point, 86.6 ps and 31.99 fF in the library of f63191f and 86.6 ps and 32.65 fF in the other two. The share is the table's error against signoff's ngspice over the arc bound, 5% of the ngspice value or 2 ps, whichever is larger. The kit median is signoff's reference figure over the 1832 entries of both cells.

| revision | inv_1 rise delay (ps) | share | inv_1 rise slew (ps) | share | kit median | verdict |
|---|---|---|---|---|---|---|
| f63191f | 261.66 against 256.26 (+2.11%) | +0.42 | 314.86 against 307.44 (+2.41%) | +0.48 | 10.38% | PASS |
| e1f2fa0 | 260.28 against 260.49 (-0.08%) | -0.02 | 312.59 against 313.86 (-0.40%) | -0.08 | 9.46% | PASS |
| 7810ee2 | 260.28 against 260.49 (-0.08%) | -0.02 | 312.60 against 313.86 (-0.40%) | -0.08 | 9.46% | PASS |

Without the compatibility mode, inv_1's rise items at the grid point came out 2.1% (delay) and 2.4% (transition) above signoff's ngspice, 0.42 and 0.48 of the bound. With it they are 0.1% and 0.4% below, and the kit median of the two cells falls from 10.38% to 9.46%. Revision 7810ee2 gives the figures of e1f2fa0, the slew differing by 0.01 ps. The runs at f63191f and e1f2fa0 repeat the figures that the method gave for a one-off run whose configuration was not kept.
