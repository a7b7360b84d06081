# Time-step trial

Each point's time step is a twentieth of the shorter of its ramp and its estimated output slew (lib/whet/control.tcl). This trial runs the same points with a fortieth and a tenth, on the first grid of each inverter at tt_025C_1v80.

## Run

At revision 7810ee2, with the package unchanged, HOME set to an empty temporary folder and two sessions at once on cores 4 and 5:

    taskset -c 4,5 tclsh reports/timestep-trial.tcl SCRATCH inv_1 inv_2 inv_4 inv_6 inv_8

The script builds each cell's session as tests/accuracy.test does and runs it live through run::sessions: the sizing pass, then the 49 grid points and 36 centres of its first grid three times, with the step at a twentieth, a fortieth and a tenth. It makes the step by rewriting the two step lines of each point in the block that control::block writes, and refuses a block that does not hold exactly those two. The table compares every cell_rise, cell_fall, rise_transition and fall_transition of the last two passes with the first, 340 values per cell, as ngspice printed them (a transition is the time between the slew thresholds, before the derate). A change in % is over the value at a twentieth, which is given in parentheses with its point. Each cell's session loaded the models once and ran 514 transients.

| cell | step | values | largest change (%) | at | largest change (ps) | at |
|---|---|---|---|---|---|---|
| inv_1 | 1/40 | 340 | -0.36% (-0.76 ps) | fall_transition at 401.9 ps, 38.59 fF (210.20 ps) | -1.31 ps (-0.21%) | fall_transition at 579.7 ps, 142.4 fF (613.59 ps) |
| inv_1 | 1/10 | 340 | +1.38% (+0.44 ps) | fall_transition at 60.04 ps, 5.864 fF (31.70 ps) | +5.07 ps (+0.33%) | rise_transition at 1500 ps, 142.4 fF (1514.01 ps) |
| inv_2 | 1/40 | 340 | +0.52% (+0.02 ps) | cell_fall at 579.7 ps, 0.5 fF (-3.57 ps) | -1.31 ps (-0.21%) | fall_transition at 579.7 ps, 284.9 fF (613.58 ps) |
| inv_2 | 1/10 | 340 | +1.44% (+0.08 ps) | fall_transition at 12.94 ps, 1.44 fF (5.67 ps) | +5.07 ps (+0.33%) | rise_transition at 1500 ps, 284.9 fF (1513.99 ps) |
| inv_4 | 1/40 | 340 | +0.67% (+0.01 ps) | cell_fall at 579.7 ps, 1.616 fF (2.17 ps) | -1.32 ps (-0.25%) | fall_transition at 1040 ps, 373 fF (524.69 ps) |
| inv_4 | 1/10 | 340 | +1.59% (+0.23 ps) | fall_transition at 23.2 ps, 11.05 fF (14.61 ps) | +5.07 ps (+0.33%) | rise_transition at 1500 ps, 569.7 fF (1514.00 ps) |
| inv_6 | 1/40 | 340 | +0.79% (+0.02 ps) | cell_fall at 579.7 ps, 1.729 fF (-2.10 ps) | -1.31 ps (-0.21%) | fall_transition at 579.7 ps, 854.6 fF (613.59 ps) |
| inv_6 | 1/10 | 340 | +1.58% (+0.07 ps) | fall_transition at 12.94 ps, 1.729 fF (4.20 ps) | +5.07 ps (+0.33%) | rise_transition at 1500 ps, 854.6 fF (1514.02 ps) |
| inv_8 | 1/40 | 340 | +0.42% (+0.02 ps) | cell_fall at 579.7 ps, 1.814 fF (-4.49 ps) | -1.31 ps (-0.21%) | fall_transition at 579.7 ps, 1140 fF (613.60 ps) |
| inv_8 | 1/10 | 340 | +1.72% (+1.98 ps) | fall_transition at 155.3 ps, 200.4 fF (115.59 ps) | +5.07 ps (+0.33%) | rise_transition at 1500 ps, 1140 fF (1514.04 ps) |

| cell | seconds at a twentieth | at a fortieth | at a tenth |
|---|---|---|---|
| inv_1 | 6.1 | 10.6 | 4.3 |
| inv_2 | 8.3 | 14.7 | 5.3 |
| inv_4 | 12.2 | 23.4 | 7.4 |
| inv_6 | 16.5 | 51.2 | 10.8 |
| inv_8 | 21.1 | 39.5 | 11.2 |

Halving the step moved no value by more than 0.79% (a cell_fall of inv_6 near zero, by 0.02 ps) or by more than 1.32 ps (0.25%). Doubling it moved values by up to 1.72% (inv_8's fall_transition of 115.59 ps, by 1.98 ps) and by up to 5.07 ps (0.33%, each cell's rise_transition at its largest slew and load). Halving took 1.7 to 3.1 times the seconds of a twentieth, with other jobs running on other cores. A twentieth is kept.

The method formerly gave the figures of a one-off trial on first-pass decks at tt_025C_1v80, whose revision was not recorded: halving moved no value of inv_1 by more than 0.36% (1.7 ps), and doubling moved values of inv_8 by up to 1.5% (3.5 ps). This run gives 0.36% (0.76 ps, with a largest change of 1.31 ps) for inv_1 at a fortieth, and 1.72% (1.98 ps, with a largest change of 5.07 ps) for inv_8 at a tenth.
