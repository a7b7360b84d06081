Method
======

Whet characterises one cell at one corner spec in one live ngspice session. The session loads libs.tech/combined/sky130.lib.spice once, at the spec's process section, and every pass of the cell, the first and each refinement, is typed into it as a block. A block loops over the spec's supplies, the cell's arcs and side states, the input slews and the loads with ``alterparam`` and ``reset``. Every number that reaches a Liberty file is printed by the session as ``NAME = VALUE``, read back by a strict parser and cached per pass.

Decks
-----

decks/arc.sp holds the cell, its supplies, one ramp source per input and an ideal capacitor per output, and nothing else. Each input source is a ramp pair between two levels, so the same source drives the switching input (0 to the supply and back) and holds a side input at its level. The blocks are written by lib/whet/control.tcl.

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
     - charge drawn from the input source over each full edge, divided by the supply, at the middle slew and middle load of the first grid; rise_capacitance for the rising input, fall_capacitance for the falling one, and capacitance their mean. The first edge's charge is integrated from t = 0 and the second's from the middle of the quiet time between the edges, because an integral that starts on the second edge's breakpoint came out up to 0.25% apart in a batch and a pipe run of the same block
   * - load
     - an ideal capacitor on the arc's output; other outputs carry none

One transient holds both edges. The first starts 50 ps after t = 0 and the second once the output has settled. The window for each edge is the ramp, four output slews estimated from the sizing line below, and 20 ps. A point whose output has not reached within 2% of its rail before the next edge and at the stop, or whose measure finds no crossing, is run again with the window doubled, three times at most, and then prints ``failed``. The time step is at most a twentieth of the shorter of the ramp and the estimated output slew. In a one-off trial on first-pass decks at tt_025C_1v80, outside the tests, halving it moved no value of inv_1 by more than 0.36% (1.7 ps), and doubling it moved values of inv_8 by up to 1.5% (3.5 ps), so a twentieth is kept. Each point saves only the input and output nodes and the input source's current, and ends with ``destroy all``.

Sessions
--------

Each session runs ``ngspice -p deck.sp`` in a folder of its own (build/runs/SPEC/VIEW/CELL) with the kit's libs.tech/combined/spinit copied beside the deck as .spiceinit. The spinit sets ``ngbehavior=hsa``, the BSIM compatibility of nf against W that signoff's own runs use, and a session whose output does not report a compatibility mode fails its cell with ngspice's line. Lines typed into ngspice are not lower-cased as deck lines are, so every parameter, vector and node name in a block is lower case.

A pass is written to the session's standard input in the background while its output is read, because ngspice echoes every line it reads and a large block fills both pipes. The block ends by echoing a marker, which is matched as a whole line. At the marker the worker is free, and the pass is parsed, cached and reviewed in the reader's callback. A cell's next pass goes to its own session ahead of any session that has not started yet, so no cell waits for another and the models are loaded once per cell, corner and view. The last pass is followed by ``quit``, and the output is read to its end before the channel is closed. A session that exits, prints an ngspice ``Error:`` line or a garbled measure line, or ends a block without its marker fails its cell with ngspice's last lines, and that pass leaves no cache entry. Every block sets up the vectors it uses, so it needs nothing from the passes before it.

Pass n is cached under the SHA-256 of the circuit, of blocks 1 to n, of every model file that the .lib section reads, of .spiceinit and of ngspice's version line. A run that was stopped resumes at the first pass without an entry, with one model load for the rest. A cell's folder keeps the deck, each pass's block (pass1.txt, ...) and the session's log.

Grid and sizing
---------------

index_1 is input_net_transition: seven slews from 5 ps to 1.5 ns, geometric. index_2 is total_output_net_capacitance: seven loads from 0.5 fF to the load at which the output slew reaches 1.5 ns, geometric. That largest load is found in the session itself before the grid. Two transients at the smallest slew give the output slew at 50 fF and at the load that this first slew points to, the line through them gives the largest load, and the same line sizes every later window. max_transition and max_capacitance are the largest slew and load of the final grid.

Centre checks and refinement
----------------------------

The first pass also runs the centre of every interval of the grid. Bilinear interpolation of the table at each centre is compared with the centre run. Where they differ by more than half of the arc bound (2.5% or 1 ps, whichever is larger), the interval is split on one axis: the axis whose second divided differences on the grid predict the larger interpolation error, or both where neither prediction reaches a quarter of the miss. A split adds a whole row or column to the table, so the next pass runs the new grid points and the centres of the new intervals. After three passes, an interval still past the full bound (5% or 2 ps) takes its cell out of the written library, and the cell is printed as a miss with the worst interval and its error.

Side states
-----------

cells/sky130_fd_sc_hd.cells gives each output's function in Liberty syntax. lib/whet/cell.tcl derives every arc, its timing_sense and its sensitising side states from the function. At present every side state of an arc runs the full grid, and each table entry is the slowest side state at that point. The spread between the fastest and slowest state is kept. Probing the side states at nine points first, and running the full grid only for the slowest ones, comes with the multi-input cells.

Cost
----

The first pass of an inverter runs 87 transients: two for sizing, 49 grid points and 36 centres. Each refinement pass is a session of its own, so it loads the models again (about 9 s). The table below is the sum over every session of each cell in the .ci/run of revision 886bc79, on a fresh clone pinned to two cores of this machine (``taskset -c 0,1``), with two sessions at a time. Seconds are each session's own wall time, so they add up to core seconds.

.. list-table::
   :header-rows: 1

   * - cell
     - transistors
     - tt_025C_1v80 seconds
     - transients
     - sessions
     - sf_025C_1v80 seconds
     - transients
     - sessions
   * - inv_1
     - 2
     - 58.1
     - 449
     - 3
     - 84.0
     - 669
     - 4
   * - inv_2
     - 4
     - 80.1
     - 515
     - 3
     - 96.7
     - 627
     - 4
   * - inv_4
     - 8
     - 119.2
     - 493
     - 4
     - 143.7
     - 670
     - 4
   * - inv_6
     - 12
     - 164.0
     - 528
     - 4
     - 185.9
     - 672
     - 4
   * - inv_8
     - 16
     - 193.5
     - 523
     - 4
     - 227.2
     - 654
     - 4

The cost of a transient grows with the cell's transistor count. In the same run the whole of .ci/run took 889 s: 39 s of unit tests, 377 s for the anchor, 461 s for sf_025C_1v80 and 12 s for both sign-off runs.

Logical effort
--------------

The effort stage is not built yet. Its records will be keyed by input, output, side state and output edge, because one input can reach two outputs (fa_2's CIN drives COUT and SUM) or one output by two paths (mux2i_1's S, depending on A0 and A1). The per-input worst is kept beside them as a summary. A chain stage will name its cell, input, output and side state, and the prediction and the transistor-level deck of a chain will both use that path.

Release
-------

There is no release target yet. A release must run ``whet check`` and ``signoff run`` with the locked limits on every cell, corner and view that it publishes, not only on the CI sample, and it may publish only on SIGNOFF PASS with an empty pending list.
