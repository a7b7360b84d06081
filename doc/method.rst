Method
======

Whet characterises one cell at one corner spec in one live ngspice session. The session loads libs.tech/combined/sky130.lib.spice once, at the spec's process section, and every pass of the cell is typed into it as a block: the truth table, the sizing pass, the probes of every side state, the grid and its centres, up to three rounds of refinement and, when the run holds the inverter family, the effort passes (the FO4 slew, the effort loads, the small-signal pass and both DC transfer measurements). A block loops over the spec's supplies, the cell's arcs and side states, the input slews and the loads with ``alterparam`` and ``reset``. Every number that reaches a Liberty or effort file is printed by the session as ``NAME = VALUE``, read back by a strict parser and cached per pass. Only the inv_1 ring, a circuit of its own, runs in a session of its own.

Decks
-----

decks/arc.sp holds the cell, its supplies, one source per input, an ideal capacitor per output, a forcing source per output behind a resistor, and inv_1 as the FO4 inverter with a source and capacitor of its own. Each input source holds its level parameter, which is also its DC value, and ``reset`` puts every source back to it. A block sets the side inputs at their state and the switching input at 0 through those parameters, with one ``reset`` per arc and side state, and each transient then sets the switching input's ramp from its start level to its end level with ``alter`` on the source's PWL, and the load with ``alter`` on the output's capacitor. A reset cost about as much as a whole transient of a221oi_1 (22 ms against 28 ms in a trial of 200 of each at 86 ps and 5 fF, outside the tests), and the ``alter`` and ``reset`` routes gave the same delay and charge to the digits printed. The same source is swept by ``dc`` and driven by ``ac`` once ``alter`` sets its DC value and AC magnitude, and ``reset`` undoes every ``alter``. The output's resistor is a parameter, 1 Tohm while the output is free and 1 milliohm while it is forced. The FO4 inverter's pins are renamed FO4_A and FO4_Y, so that its nodes, parameters and measures stand apart from the cell's. Every source that a block does not ramp is still, so the FO4 inverter and the cell do not disturb each other's time steps. The blocks are written by lib/whet/control.tcl.

.. list-table::
   :header-rows: 1

   * - quantity
     - measured as
   * - delay
     - input crossing to output crossing at the header's input and output thresholds (50%)
   * - transition
     - time between the header's slew thresholds (20% and 80%), divided by slew_derate_from_library
   * - input edge
     - a straight ramp over the full swing, lasting the table slew times the derate over the span of the slew thresholds (1/0.6)
   * - pin capacitance
     - charge drawn from the input source over the transient of each edge, from t = 0 to its stop, divided by the supply, at the middle slew and middle load of the grid pass; rise_capacitance for the rising input, fall_capacitance for the falling one, and capacitance their mean. The source delivers charge on the rising edge and takes it back on the falling one, so a charge of the other sign fails the cell with that point named
   * - load
     - an ideal capacitor on the arc's output; other outputs carry none

Each point runs one transient per input edge, rising and then falling, and each starts from the DC operating point with the switching input at its start level and the side inputs at their state, as signoff's decks and the kit's tables start it. A transient that held both edges left the node between nor2_4's pull-up pfets at 0.80 V when the second edge came, against 0.48 V at DC, and its rise came out 2.0% fast (87.4 ps against 89.1 ps at 86.6 ps and 5 fF, tests/accuracy.test accuracy-history-node). The edge starts 50 ps after t = 0, and its window is the ramp, four output slews estimated from the sizing line below, and 20 ps. A transient whose output has not come within 2% of its rail at the stop is run again with its window doubled, three times at most, and the point then prints ``failed``. The crossings are measured only once the output has settled, because a ``meas`` that finds no crossing prints an ngspice ``Error:`` line, which ends the session (tests/accuracy.test accuracy-window-doubled and accuracy-window-spent run inv_1 with a first window far too short). After its two edges the input is left still at 0. The time step is at most a twentieth of the shorter of the ramp and the estimated output slew. In a one-off trial on first-pass decks at tt_025C_1v80, outside the tests, halving it moved no value of inv_1 by more than 0.36% (1.7 ps), and doubling it moved values of inv_8 by up to 1.5% (3.5 ps), so a twentieth is kept. Each transient saves only the input and output nodes and the input sources' currents, and ends with ``destroy all``.

Sessions
--------

Each session runs ``ngspice -p deck.sp`` in a folder of its own (build/runs/SPEC/VIEW/CELL) with the kit's libs.tech/combined/spinit copied beside the deck as .spiceinit. The spinit sets ``ngbehavior=hsa``, the BSIM compatibility of nf against W that signoff's own runs use, and a session whose output does not report a compatibility mode fails its cell with ngspice's line. Lines typed into ngspice are not lower-cased as deck lines are, so every parameter, vector and node name in a block is lower case.

A pass is written to the session's standard input in the background while its output is read, because ngspice echoes every line it reads and a large block fills both pipes. The block ends by echoing a marker, which is matched as a whole line. At the marker the worker is free, and the pass is parsed, cached and reviewed in the reader's callback. A cell's next pass goes to its own session ahead of any session that has not started yet, so no cell waits for another and the models are loaded once per cell, corner and view. The last pass is followed by ``quit``, and the output is read to its end before the channel is closed. A session that exits, prints an ngspice ``Error:`` line or a garbled measure line, or ends a block without its marker fails its cell with ngspice's last lines, and that pass leaves no cache entry. Every block sets up the vectors it uses, so it needs nothing from the passes before it.

Pass n is cached under the SHA-256 of the circuit, of blocks 1 to n, of every model file that the .lib section reads, of .spiceinit and of ngspice's version line. A run that was stopped resumes at the first pass without an entry, with one model load for the rest. Each entry begins with the SHA-256 of its own text. An entry without that line, with a digest that does not match, or that can't be read is announced with its session and pass, deleted and simulated again. A cell's folder keeps the deck, each pass's block (pass1.txt, ...) and the session's log.

ngspice's warnings are counted by kind, the kind being the warning's text with numbers and instance or model names replaced, and the count is printed with the session's cost and kept in build/times. The kit's spinit sets ``ng_nomodcheck``, so the BSIM4 parameter check is off, and inv_1 at ff and -40 C prints no warning. With the check on (tests/cases/run-spinit-modcheck), the kit's models print ``Eta0 = ... is negative`` once per analysis.

Truth table
-----------

Before any timing run, the session's first pass sets every input vector through the level parameters of the input sources and reads each output at its operating point. An output further than a tenth of the supply from the rail that its function gives rejects the cell, and the error names the vector, the level read and the supply. The truth table costs one operating point per vector and supply.

Grid and sizing
---------------

index_1 is input_net_transition: seven slews from 5 ps to 1.5 ns, geometric. index_2 is total_output_net_capacitance: seven loads from 0.5 fF to the largest load, geometric. The largest load of an output is the one at which its output slew reaches 1.5 ns in its slowest arc and side state.

The sizing pass finds that load for every arc and side state of the cell. Two transients at the smallest slew give the output slew at 50 fF and at the load that this first slew points to, and the line through them gives the load at which the slew reaches 1.5 ns. The arc and side state with the smallest such load set the output's load axis, and their line sizes every later window, so max_transition holds up to max_capacitance in every state. The output slew is measured between the slew thresholds, so the target of the line is 1.5 ns times slew_derate_from_library.

Every pin carries max_transition, the largest slew that its tables were run at, and every output carries max_capacitance, the largest load of its final grid. The library's default_max_transition is the smallest max_transition of its pins.

Every pass after sizing lists its points for each supply, arc and side state, and its measures are named by their place in that list, so the same block serves probes, grid points, centres and refinement.

Side states
-----------

cells/sky130_fd_sc_hd.cells gives each output's function in Liberty syntax. lib/whet/cell.tcl derives every arc, its timing_sense and its sensitising side states from the function. After sizing, every side state of every arc runs at nine probe points: the corners, the edge centres and the centre of the grid. A state that is slowest at any probe point in any of the four tables runs the whole grid, and so does every state of a tie. Each table entry is the slowest of those states at that point. The spread between the fastest and slowest state at the probe points is printed for each cell, with the arc, table and point where it is largest, and kept in build/times. Pin capacitance is taken at the centre of the grid, where every state ran.

Centre checks and refinement
----------------------------

Once the grid has run, the centre of each interval runs with the states that are slowest at its four corners in any table, which is every such state where the corners disagree. Bilinear interpolation of the table at each centre is compared with the slowest of those runs. Where they differ by more than half of the arc bound (2.5% or 1 ps, whichever is larger), the interval is split on one axis: the axis whose second divided differences on the grid predict the larger interpolation error, or both where neither prediction reaches a quarter of the miss. A split adds a whole row or column to the table. The next pass runs the new grid points of the chosen states, and the one after it the centres of the new intervals. After three such rounds, an interval still past the full bound (5% or 2 ps) takes its cell out of the written library. The cell is printed on standard error as a miss with the worst interval and its error, together with the row that it takes on signoff/pending, and the command writes the rest and exits 3.

Cost
----

The sizing pass runs two points for each arc and side state, and the probes nine. Each chosen state then runs the other 40 grid points, and each centre runs once for every state slowest at its corners, so an inverter runs 2, 9, 40 and 36 points before refinement, 87 in all. Every point is two transients, one per input edge. Up to revision db1fc8b a point was one transient holding both edges, so the transient counts quoted below for revisions up to db1fc8b are counts of points. The cost of per-edge transients and of one session per cell, run side by side with revision db1fc8b, is in reports/edges-and-sessions.md. Each later pass runs the points that its splits add. The table below compares revision f63191f, where every pass was an ngspice session of its own, with revision e1f2fa0, where every pass of a cell goes to one live session. Both ran the inverter family at tt_025C_1v80 (``whet anchor``) and then at sf_025C_1v80 (``whet characterise``), side by side on this machine, each from a fresh clone with no build folder, on two cores of its own (``taskset -c 0,1`` and ``taskset -c 2,3``) with ``-jobs 2``. Seconds run from a session's start, or from the sending of a block, to its end, summed over the cell's sessions or blocks, so they add up to core seconds. A model load is an ngspice process started.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - f63191f seconds
     - f63191f loads
     - e1f2fa0 seconds
     - e1f2fa0 loads
   * - inv_1
     - tt_025C_1v80
     - 449
     - 68.5
     - 3
     - 43.3
     - 1
   * - inv_2
     - tt_025C_1v80
     - 515
     - 97.1
     - 3
     - 59.4
     - 1
   * - inv_4
     - tt_025C_1v80
     - 493
     - 149.1
     - 4
     - 96.5
     - 1
   * - inv_6
     - tt_025C_1v80
     - 528
     - 202.7
     - 4
     - 137.1
     - 1
   * - inv_8
     - tt_025C_1v80
     - 523
     - 250.3
     - 4
     - 184.7
     - 1
   * - inv_1
     - sf_025C_1v80
     - 669
     - 97.9
     - 4
     - 58.5
     - 1
   * - inv_2
     - sf_025C_1v80
     - 627
     - 116.2
     - 4
     - 70.0
     - 1
   * - inv_4
     - sf_025C_1v80
     - 670
     - 176.4
     - 4
     - 106.8
     - 1
   * - inv_6
     - sf_025C_1v80
     - 672
     - 238.6
     - 4
     - 147.4
     - 1
   * - inv_8
     - sf_025C_1v80
     - 654
     - 289.2
     - 4
     - 203.8
     - 1

Both revisions ran the same transients, because the kit's compatibility mode moved no table value of these cells at these corners. The family took 521.0 core seconds at tt_025C_1v80 against 767.7 (0.68 times) and 586.5 at sf_025C_1v80 against 918.3 (0.64 times). The wall time of both corners fell from 1044 s to 709 s. The saving is the model loads: inv_1 at tt_025C_1v80 ran the same 449 transients in 25.2 s less with two loads fewer, about 12.6 s a load in this run. The cost of a transient grows with the cell's transistor count (2 for inv_1, 16 for inv_8).

The .ci/run of revision 85857ef, on a fresh clone with an empty HOME pinned to two cores (``taskset -c 0,1``), took 744 s in all: 46 s of unit tests, 315 s for the anchor, 369 s for sf_025C_1v80 and 14 s for both sign-off runs. The same run of revision 886bc79 took 889 s. The same run of revision b9362f2, which adds the sizing pass, took 595 s: 68 s of unit tests, 230 s for the anchor, 284 s for sf_025C_1v80 and 12 s for sign-off, with the transients per cell of the table above. The two runs were made at different times on a shared machine, so the difference in time is not put down to the change.

The .ci/run of revision e4f65f3, which adds the truth table, the probes and nand3_1, nor2_4 and a221oi_1, took 1844 s on a fresh clone with an empty HOME pinned to two cores: 89 s of unit tests, 806 s for the anchor, 925 s for sf_025C_1v80 and 24 s for sign-off. Its sessions are below. Refinement points are the grid points that the three rounds added, summed over the chosen states, and the spread is the largest difference between the fastest and slowest side state at the probe points.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - transients
     - seconds
     - refinement points
     - largest spread
   * - inv_1
     - tt_025C_1v80
     - 449
     - 42.2
     - 128
     - one state
   * - inv_2
     - tt_025C_1v80
     - 515
     - 61.0
     - 154
     - one state
   * - inv_4
     - tt_025C_1v80
     - 493
     - 78.8
     - 140
     - one state
   * - inv_6
     - tt_025C_1v80
     - 528
     - 116.5
     - 151
     - one state
   * - inv_8
     - tt_025C_1v80
     - 523
     - 144.4
     - 154
     - one state
   * - nand3_1
     - tt_025C_1v80
     - 1176
     - 135.5
     - 309
     - one state per arc
   * - nor2_4
     - tt_025C_1v80
     - 1048
     - 241.8
     - 302
     - one state per arc
   * - a221oi_1
     - tt_025C_1v80
     - 2695
     - 476.9
     - 630
     - 440.3 ps, C1 cell_rise at 5 ps, 45.0 fF
   * - inv_1
     - sf_025C_1v80
     - 669
     - 55.1
     - 196
     - one state
   * - inv_2
     - sf_025C_1v80
     - 627
     - 72.3
     - 188
     - one state
   * - inv_4
     - sf_025C_1v80
     - 670
     - 108.6
     - 203
     - one state
   * - inv_6
     - sf_025C_1v80
     - 672
     - 150.0
     - 201
     - one state
   * - inv_8
     - sf_025C_1v80
     - 654
     - 172.7
     - 199
     - one state
   * - nand3_1
     - sf_025C_1v80
     - 1605
     - 176.1
     - 474
     - one state per arc
   * - nor2_4
     - sf_025C_1v80
     - 1234
     - 260.6
     - 368
     - one state per arc
   * - a221oi_1
     - sf_025C_1v80
     - 2902
     - 509.0
     - 721
     - 460.5 ps, C1 cell_rise at 5 ps, 36.6 fF

In that run a221oi_1 started last of the eight sessions and ran alone at the end. Sessions now start with the cell that has the most arc and side-state pairs, and the same run of revision b77db7e took 1477 s: 98 s of unit tests, 626 s for the anchor, 734 s for sf_025C_1v80 and 19 s for sign-off, with the same transients and refinement points per cell. The same run of revision e811e7a, which adds the effort stage, the effort accuracy tests, ``whet check`` and the two planted faults of the anchor's configuration, took 1577 s: 154 s of unit tests, 552 s for the anchor (62 s of it the effort stage), 624 s for sf_025C_1v80 (77 s of effort), under a second for both ``whet check`` runs, and 246 s for sign-off, of which 232 s were the two faults. The same run of revision 992191f, which adds the DC transfer, the rings and the unity_gain_half fault, took 1883 s: 222 s of unit tests, 628 s for the anchor (109 s of effort), 756 s for sf_025C_1v80 (156 s of effort), 1 s for both ``whet check`` runs and 276 s for sign-off, of which 261 s were the three faults.

Agreement with signoff
----------------------

The libraries of the run of revision e4f65f3 ended in SIGNOFF PASS on both configurations. The kit median at the anchor is 8.61% over 10936 entries. The run of revision e811e7a also ended in SIGNOFF PASS on both, with the same kit median of 8.61%, and its faults check caught both planted faults: effort_fit_swapped through ``whet check``, which printed the unseen points past their bound, and delay_from_10pct through signoff's arcs check on inv_1's fall delay. Run on one cell at a time with ``signoff run --only reference``, it is 11.00% for inv_1, 5.16% for inv_2, 5.02% for inv_4, 8.10% for inv_6, 9.23% for inv_8, 7.29% for nand3_1, 10.78% for nor2_4 and 9.67% for a221oi_1.

Up to revision db1fc8b, rise delays through stacked pull-ups came out below the slowest of signoff's own runs, because a transient reached its rising output edge after the falling one, before the internal nodes of the stack had settled back to their DC levels. a221oi_1's A1 to Y rise at 86.6 ps and 1.06 fF was 160.2 ps in the table against 172.2 ps in signoff's slowest side state, 1.39 times the arc bound below it, and signoff passed the item only because it accepts any side state's value. Every edge now starts from its operating point, and in the .ci/run of revision 8b6d774 no table lies below signoff's slowest side state by more than the arc bound. reports/edges-and-sessions.md gives the largest share of the bound per cell before and after, the kit median per cell, and the cost of both revisions side by side.


The libraries of the same side-by-side run were judged by ``signoff run`` on both configurations, and both revisions ended in SIGNOFF PASS with the same figures. The kit median at the anchor is 7.71% against the limit of 25%. The largest arc error as a share of its bound (5% or 2 ps) is 0.265 at tt_025C_1v80 (inv_8 fall_transition between grid points, 250.96 ps in the table against 254.32 ps) and 0.233 at sf_025C_1v80 (inv_1 rise_transition between grid points, 59.70 ps against 60.41 ps). Only the pin capacitances moved, by less than 0.1%, with the charge window.

The compatibility mode matters at a fast cold corner. In a one-off run outside CI, inv_1 and inv_8 were characterised at the shipped corner ff_n40C_1v95 with ``whet anchor`` by both revisions and judged by ``signoff run`` with a configuration of that corner written for the run and not kept. With f63191f, inv_1's rise items at the grid point came out 2.1% (delay) and 2.4% (transition) above signoff's ngspice, 0.42 and 0.48 of the bound. With e1f2fa0 they are 0.1% and 0.4% below it, and the kit median of the two cells fell from 10.38% to 9.46%.

Logical effort
--------------

Once the libraries of a run are written, every corner whose library holds the whole inverter family (inv_1, inv_2, inv_4, inv_6 and inv_8) gets a logical-effort file, build/effort/VIEW/CORNER.json (build/anchor/effort/VIEW/CORNER.json for ``whet anchor``). A corner without the family gets none, an old file is removed, and the run says so. The effort runs are passes of each cell's own session, after its tables, so the models are loaded once per cell and spec for every analysis (tests/effort_accuracy.test effort-accuracy-one-load). They run only when the run holds the whole family, because no effort file is written otherwise.

The model is d_abs = tau (g h + p), where h is the load over the Liberty capacitance of the driving pin and d_abs is the delay between 50% crossings. Every run has its input ramp at the FO4 slew of inv_1 at that corner. Each session finds that slew itself with the FO4 inverter of its circuit, so no session waits for another cell's result. It sizes the inverter as the sizing pass sizes a cell, takes its input capacitance at the centre of its grid as inv_1's own Liberty capacitance is taken, and runs it at four times that capacitance, starting from the sizing line's output slew and feeding each run's output slew (the mean of rise and fall) back as the next input, until a run moves it by less than 1%. Five runs that do not settle fail the session's effort passes. At tt_025C_1v80 that is 12 transients: four for sizing, two at the centre and two for each of three runs. The circuit and the iteration are the same in every session, so the slews agree to the digits that ngspice prints (effort-accuracy-fo4-sessions); the effort file records how many sessions found the slew and their spread, and a spread past 0.1% fails the stage. The cell's own input capacitances for h come from its tables in the same session, as its Liberty file gives them.

Each arc with more than one side state runs every state at h = 4, and each output edge then takes its slowest state, the lowest index winning a tie. That state runs at h = 1, 2, 3, 4, 6 and 8 for the fit, at the unseen h = 2.5, 5 and 7, and, for the inverter family, at h = 16. A least-squares line through the six fit points gives the slope and intercept of each input and output edge, and each point's residual (measured less fitted) is kept in ps and %, with the largest. A fit of fewer than three points, or of points that are not positive finite delays, fails.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - source
   * - tau_rise, tau_fall
     - slope of one line through the 30 fit points of the inverter family for that output edge
   * - tau
     - mean of tau_rise and tau_fall
   * - p_inv_rise, p_inv_fall
     - intercept of the family's line over its slope
   * - p_inv
     - mean of the two intercepts over tau, so that tau (h + p_inv) is the mean of the two fitted delays
   * - g, p
     - slope and intercept of an input's line, each over tau of the same output edge
   * - C_par, gamma
     - the output's small-signal capacitance with the output forced by an ideal source swept over the supply, the input held at each rail in turn, integrated over the sweep and divided by the supply; gamma is the mean C_par over C_in, averaged over the family
   * - R_eff
     - t_p / (0.69 C_L) at h = 16, t_p being the mean of the rise and fall delays
   * - second pin capacitance
     - the input's small-signal capacitance integrated along its DC sweep with the output free and divided by the supply, the largest over the side states of its arcs

The small-signal pass runs in the session's circuit, with every input source's DC value and AC magnitude set by ``alter``, every output's load capacitor set to 0, and its forcing source joined through the resistor of 1 Tohm (output free) or 1 milliohm (output forced). Each sweep has 180 equal steps from 0 to the supply, with ``ac lin 1`` at 1 MHz at each step, and C is -Im(I) / (2 pi f) of the swept source. Integrated by the trapezoid rule, it is the charge over swing of a quasi-static edge, which is the quantity that the Liberty capacitance measures by charge over swing.

Four checks decide whether a cell stays in the effort file. Every input and output edge is predicted at the unseen h and run directly, and the two must agree within 5% of the direct delay or 2 ps, whichever is larger. Each inverter's R_eff must lie within 5% of tau (1 + p_inv / 16) / (0.69 C_in). Each input's second pin capacitance must lie within 10% of its Liberty capacitance. Each figure of the DC transfer must agree with ngspice's own measure within 10 mV (section DC transfer). A cell that misses any of them leaves the file, which keeps it under left_out with the reason, and ``whet characterise`` prints it on standard error with its row on signoff/pending, miss:cell:NAME, and exits 3. ``whet check CORNER`` reads the file again, recomputes every unseen prediction, R_eff, pin capacitance, noise margin comparison and ring prediction from the figures it holds and from the pin capacitances of the library as written (a file whose Liberty capacitance differs from the library's is stale and fails), prints each against its bound together with tau, p_inv, gamma, g and p, and names the worst unseen point. It fails when a figure of the file misses or a cell left out is not on signoff/pending by name. CI runs it at both corners.

The .ci/run of revision e811e7a, on a fresh clone with an empty HOME pinned to two cores, wrote these figures, and ``whet check`` passed every one of its 110 figures at each corner. The effort stage took 61.7 s at tt_025C_1v80 and 76.5 s at sf_025C_1v80, with 17 model loads at each corner. The run of revision 992191f, which adds the DC transfer and the ring, gave the same figures. The .ci/run of revision 8b6d774, with per-edge transients and every effort pass in the cell's own session, moved the FO4 slews, tau and p_inv below by at most 0.03 ps and 0.001, R_eff by at most 0.03 percentage point, and the worst unseen points not at all to the digits printed. The second pin capacitance came closer: a221oi_1's A1 now takes 2.026 fF by charge over swing at tt_025C_1v80 against 2.016 fF before, and its largest miss is +0.17% (a221oi_1 A1) at tt_025C_1v80 and +0.12% at sf_025C_1v80. That run's ``whet check`` output, 267 figures within their bounds at each corner, is committed as reports/check.tt_025C_1v80.txt and reports/check.sf_025C_1v80.txt.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - figure
     - tt_025C_1v80
     - sf_025C_1v80
   * - FO4 slew (runs)
     - 66.70 ps (3)
     - 74.94 ps (3)
   * - tau_rise, tau_fall, tau
     - 15.363, 7.332, 11.347 ps
     - 18.307, 7.182, 12.744 ps
   * - p_inv_rise, p_inv_fall, p_inv
     - 2.605, 3.618, 2.932
     - 2.584, 3.151, 2.744
   * - gamma
     - 0.309
     - 0.308
   * - R_eff against tau, the largest miss
     - -1.98% (inv_1)
     - -2.93% (inv_1)
   * - second pin capacitance, the largest miss
     - +0.66% (a221oi_1 A1)
     - +0.57% (a221oi_1 A1)
   * - worst unseen point
     - inv_8 A fall, h = 2.5, -1.42 ps against 2.31 ps
     - inv_4 A fall, h = 2.5, -1.57 ps against 2.11 ps

At each corner 60 of the 90 unseen points run slower than predicted, by up to 1.42 ps at tt_025C_1v80 and 1.73 ps at sf_025C_1v80, and the rest faster, by up to 0.59 and 0.77 ps. The inverters' falling output bends below the family's line at small h: at h = 1 inv_1 falls in 31.16 ps against 33.86 ps on the line at tt_025C_1v80 (-8.7%) and in 26.32 ps against 29.81 ps at sf_025C_1v80 (-13.3%), while the largest rise residual is 0.10%. The worst unseen points sit on that bend, and they pass through the 2 ps floor of the bound.

The file keys every record by input, output, side state and output edge, because one input can reach two outputs (fa_2's CIN drives COUT and SUM) or one output by two paths (mux2i_1's S, depending on A0 and A1). Its keys carry their units (tau_rise_ps, cin_ff, reff_kohm), and it names its corner, its bounds, the command, the revision and the ngspice version that made it. A chain stage will name its cell, input, output and side state, and the prediction and the transistor-level deck of a chain will both use that path.

tests/effort_accuracy.test runs the effort stage on the inverter family and nand3_1 at tt_025C_1v80 and compares its figures with batch decks of its own, whose ramps and measures share no code with Whet's. In a run of the file as committed at revision b266825, inv_1 at four times its input capacitance, driven at the file's FO4 slew of 66.70 ps, gave back 66.56 ps. inv_4 at 2 and 6 times its input capacitance gave tau_rise 15.390 ps and tau_fall 7.186 ps against 15.363 and 7.332 ps in the file, and p_inv_rise 2.598 and p_inv_fall 3.832 against 2.605 and 3.618. The fall figures differ more because the family's fall line bends at small h (inv_1's fall delay lies 8.7% under the line at h = 1), so two points do not give the six-point fit. A triangle drive of inv_1's output gave C_par 0.6618 fF (input low) and 0.6024 fF (input high) against 0.6679 and 0.6039 fF from the AC sweep, and gamma 0.3076 against 0.3094. nand3_1's pin A driving a real inv_4 (h = 4.02) rose in 102.2 ps against 106.4 ps predicted (3.9% fast), but fell in 86.9 ps against 99.8 ps (12.9% fast), while a capacitor equal to inv_4's Liberty capacitance gives 100.0 ps. The same 86.7 to 87.3 ps came with inv_4 unloaded, at 8 fF, at 1 pF and with four inv_1 in its place, and inv_1 driving a real inv_4 ran 10.2% fast on its fall and 4.4% on its rise against a capacitor. A likely cause, which no run has shown yet, is that a gate takes less charge up to the driver's 50% crossing than its full-swing average, so that a capacitor of the Liberty capacitance overstates the load of a falling edge. The case is kept and stands on signoff/pending as miss:case:effort-real-gate-fall.

DC transfer
-----------

The session of each cell takes two more passes after its small-signal pass. The first sweeps every input of every arc from 0 to the supply in 1 mV steps with ``dc``, in each sensitising side state, with the output free, and prints every point of the output. Whet's own code then takes the slope by central differences and finds where it crosses -1 (+1 on a positive-unate path) by linear interpolation between steps. V_IL is the lowest crossing and V_IH the highest, V_OH and V_OL are the output at the ends of the sweep, and V_M is the input at which the output equals the input (on a positive-unate path, where the output crosses half the supply). NM_L = V_IL - V_OL and NM_H = V_OH - V_IH. A curve with a missing or garbled point, with fewer than two crossings or with no V_M fails its cell rather than giving a margin. Each arc keeps every side state and names the worst, the one with the smallest of its two margins.

The second pass is the noise margin check's reference. It sweeps each input again at 0.1 mV steps in a window of 50 mV either side of each crossing that the first found, and ngspice's own ``meas dc ... when`` on ``deriv`` of the output finds the slope points, with V_M from ``meas dc ... when v(y)=v(a)``. It shares neither the step nor the slope code with the first. The window is wide enough to hold the true crossing when the first is 35 mV off (the largest shift that the unity_gain_half fault makes, on a221oi_1). Before each ``meas``, the block checks that the window holds a crossing, because a ``meas`` that finds none prints an ngspice ``Error:`` line, which fails the session. Every figure of the two passes must agree within 10 mV. A cell whose figures do not agree leaves the effort file, and ``whet check`` recomputes each comparison from the file.

tests/transfer.test compares V_M of inv_1 at tt_025C_1v80 with the alpha-power relation of "The CMOS Inverter", section Switching Threshold V_M and Sizing, V_M = (V_tn + r (V_DD - |V_tp|)) / (1 + r) with r = (beta_p / beta_n)^(1 / alpha), using V_t, alpha and k W of inv_1's own two devices fitted at gate levels of 0.9, 1.35 and 1.8 V. It gives 0.848 V against 0.797 V from the sweep. The NM_L and NM_H of the sweep (0.696 V and 0.924 V) lie under the bounds V_M - V_OL and V_OH - V_M that the hand V_M sets, and swapped they do not. The same fit at gate levels near the hvt pfet's threshold gives alpha_p = 5 and V_M = 0.929 V. That case is kept and runs only with ``-constraints listedMiss``.

In the .ci/run of revision 992191f the two measurements agreed within 1.13 mV at tt_025C_1v80 and 0.93 mV at sf_025C_1v80 over all 155 figures of each corner. The worst side state of each arc of three cells gave these figures (V_M, NM_L and NM_H in volts).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - arc (worst side state)
     - V_M tt
     - NM_L tt
     - NM_H tt
     - V_M sf
     - NM_L sf
     - NM_H sf
   * - inv_1 A (0)
     - 0.7972
     - 0.6959
     - 0.9242
     - 0.7150
     - 0.6115
     - 1.0117
   * - nand3_1 A (0)
     - 0.8092
     - 0.7075
     - 0.9113
     - 0.7255
     - 0.6216
     - 1.0005
   * - nand3_1 B (0)
     - 0.8049
     - 0.7238
     - 0.9153
     - 0.7212
     - 0.6358
     - 1.0040
   * - nand3_1 C (0)
     - 0.7998
     - 0.7214
     - 0.9196
     - 0.7164
     - 0.6338
     - 1.0078
   * - a221oi_1 A1 (1)
     - 0.7928
     - 0.6853
     - 0.9452
     - 0.7058
     - 0.5990
     - 1.0362
   * - a221oi_1 A2 (1)
     - 0.7882
     - 0.7043
     - 0.9489
     - 0.7015
     - 0.6159
     - 1.0392
   * - a221oi_1 B1 (2 at tt, 1 at sf)
     - 0.7841
     - 0.6823
     - 0.9527
     - 0.6971
     - 0.5960
     - 1.0437
   * - a221oi_1 B2 (2 at tt, 1 at sf)
     - 0.7796
     - 0.7014
     - 0.9564
     - 0.6930
     - 0.6128
     - 1.0468
   * - a221oi_1 C1 (4)
     - 0.7759
     - 0.6745
     - 0.9480
     - 0.6926
     - 0.5891
     - 1.0366

Ring oscillator
---------------

The ring prediction uses Whet's own inv_1 tables at the load of one inv_1 input, its Liberty capacitance. Starting from the smallest slew of the table, each step takes the mean of the rise and fall transitions at the current slew as the next one, until a step moves it by less than 0.5%, ten steps at most. t_p is the mean of cell_rise and cell_fall there, and the prediction is 1 / (2 N t_p). Odd rings of N = 11 and N = 31 inv_1 (decks/ring.sp), each stage driving the next input alone, run in one transient per supply. An ``.ic`` holds the first node low for the operating point. The period is the mean over periods 3 to 8 on that node, and a ring whose next node does not come within 10% of each rail within 20 stage delays fails. The prediction must lie within 5% of the direct run, and no pending row can excuse a miss. The FO4-slew effort model's figure, 1 / (2 N tau (1 + p_inv)), is printed beside it and not judged.

In the .ci/run of revision 992191f the fixed point settled in three steps at both corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 8 14 14 10 14

   * - corner
     - slew
     - t_p
     - N
     - predicted
     - simulated
     - error
     - effort model
   * - tt_025C_1v80
     - 19.85 ps
     - 26.66 ps
     - 11
     - 1.7049 GHz
     - 1.7155 GHz
     - -0.62%
     - 1.0187 GHz
   * - tt_025C_1v80
     - 19.85 ps
     - 26.66 ps
     - 31
     - 0.6050 GHz
     - 0.6087 GHz
     - -0.62%
     - 0.3615 GHz
   * - sf_025C_1v80
     - 22.03 ps
     - 28.83 ps
     - 11
     - 1.5765 GHz
     - 1.6335 GHz
     - -3.49%
     - 0.9526 GHz
   * - sf_025C_1v80
     - 22.03 ps
     - 28.83 ps
     - 31
     - 0.5594 GHz
     - 0.5796 GHz
     - -3.49%
     - 0.3380 GHz

The effort model's figure is 41% below the direct run at both corners, because a ring stage sees an FO1 edge rather than the FO4 slew.

Release
-------

There is no release target yet. A release must run ``whet check`` and ``signoff run`` with the locked limits on every cell, corner and view that it publishes, not only on the CI sample, and it may publish only on SIGNOFF PASS with an empty pending list.
