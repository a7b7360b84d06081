Method
======

Whet characterises one cell at one corner spec in one live ngspice session. The session loads libs.tech/combined/sky130.lib.spice once, at the spec's process section, and every pass of the cell is typed into it as a block: the truth table, the sizing pass, the probes of every side state, the grid and its centres, up to three rounds of refinement and, when the run holds the inverter family, the effort passes (the FO4 slew, the effort loads, the small-signal pass and both DC transfer measurements). A block loops over the spec's supplies, the cell's arcs and side states, the input slews and the loads with ``alterparam`` and ``reset``. Every number that reaches a Liberty or effort file is printed by the session as ``NAME = VALUE``, read back by a strict parser and cached per pass. Only the inv_1 ring, a circuit of its own, runs in a session of its own.

Stages
------

A run, one ``whet characterise``, one ``whet anchor`` or each run of a ``whet batch``, takes the stages below in order. Before the first, it checks its corners, makes every folder that it writes and takes the lock of each corner spec. Each timed stage prints ``stage NAME SECONDS s`` as it ends, and the times file keeps the same figures. Libraries and effort files are made in memory and reach build/ only in the last stage, so a run that fails before it leaves the outputs of the run before it as they were.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - stage
     - does
     - writes and prints
   * - kit
     - reads the kit's paths, the header of the kit's tt_025C_1v80 library and cells/sky130_fd_sc_hd.cells, checks each cell's pins against the kit's netlist and takes the git revision
     - nothing but its stage line
   * - decks
     - builds one session per cell and corner spec, with its circuit, the files that key its cache entries and its estimated cost, and marks the effort passes wanted when the run holds the inverter family
     - nothing but its stage line
   * - runs
     - runs every session of the pool, each taking its cell's passes from the cache or from ngspice (section Passes). A batch runs one pool for all of its runs.
     - the session folders under build/runs, one cache entry per pass simulated and the run's ledger. It prints a line for each refinement round and for each cache entry refused or gone, and after its stage line one ``session`` line per session with its passes, those from the cache, seconds, transients, model loads and warnings.
   * - liberty
     - builds each corner's library from the tables of its cells, leaving out the cells that missed
     - one ``spread`` line per cell and corner with its largest side-state spread
   * - ring
     - runs inside the effort stage, whose time it shares: the inv_1 ring of every spec whose corners get an effort file, in a session of its own (section Ring oscillator)
     - its session folder and cache entries, and one ``session`` line per ring session
   * - effort
     - builds the effort file of each corner whose library holds the inverter family from its cells' effort passes and the ring. It runs only when every library could be made.
     - a line for each corner without the family, and one ``effort`` line per corner with tau, p_inv, gamma, the FO4 slew, the ring and the worst unseen point
   * - outputs
     - writes the times file, then writes every library and effort file beside its place and renames all of them into place, and removes the old outputs of corners left without one
     - the times file, the libraries and the effort files, with ``stage total``, ``times in PATH``, ``wrote PATH`` and ``removed PATH``. The command then prints each miss on standard error with its row on signoff/pending, and exits 3 if there was one.

The times file, build/times/MODE-VIEW-SPECS.txt, is replaced by every run of the same mode (anchor or release), view and corner specs, and holds tab-separated rows of three kinds.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - row
     - fields
   * - stage
     - the stage's name (kit, decks, runs, liberty, effort or total) and its seconds
   * - session
     - the session's name (CELL@SPEC, or CELL@SPEC/ring), seconds, transients, model loads, ngspice warnings and grid points added by refinement, for every session that did not take all of its passes from the cache
   * - spread
     - cell, corner, timing group, the spread between the fastest and slowest side state in ps, the table kind, and the slew in ps and load in fF of the probe point where it lies

Build tree
~~~~~~~~~~

Every file that Whet writes lies under build/, which git ignores. SPEC is a corner spec, CORNER an expanded corner, VIEW plain or extracted, and CELL a cell's full name.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - path
     - content
   * - build/cache/KEY
     - the values of one pass, named by its cache key and beginning with the SHA-256 of its own text (section Sessions)
   * - build/cache/ledger.d/HOST.PID
     - the key of every entry that one run stored
   * - build/runs/SPEC/VIEW/CELL
     - a session's deck.sp, the kit's spinit as .spiceinit, the block of each pass (pass1.txt, ...) and ngspice.log
   * - build/runs/SPEC/VIEW/sky130_fd_sc_hd__inv_1-ring
     - the ring session of that spec, in the same form
   * - build/lib/VIEW/sky130_fd_sc_hd__CORNER.lib
     - the library of ``whet characterise``
   * - build/anchor/lib/VIEW/sky130_fd_sc_hd__CORNER.lib
     - the library of ``whet anchor``, never released
   * - build/effort/VIEW/CORNER.json
     - the effort file of ``whet characterise`` (section Effort file)
   * - build/anchor/effort/VIEW/CORNER.json
     - the effort file of ``whet anchor``
   * - build/times/MODE-VIEW-SPECS.txt
     - the stage, session and spread rows of the last run of those specs
   * - build/locks/SPEC.VIEW.lock
     - the process id and host of the run that holds that spec and view
   * - build/signoff/NAME
     - what ``signoff run signoff/NAME.toml`` writes, of which ``whet report`` reads report.json and models/reference.CORNER.csv
   * - build/signoff-NAME.txt
     - the output of ``signoff run`` in .ci/run, whose last line CI judges
   * - build/tests/FILE
     - the temporary folder and HOME of one unit test file in a run of tests/all.tcl

A library or effort file being written lies beside its place as a hidden .NAME.PID.part file until every output of the run is whole (section Sessions).

Decks
-----

decks/arc.sp holds the cell, its supplies, one source per input, an ideal capacitor per output, a forcing source per output behind a resistor, and inv_1 as the FO4 inverter with a source and capacitor of its own. Each input source holds its level parameter, which is also its DC value, and ``reset`` puts every source back to it. A block sets the side inputs at their state and the switching input at 0 through those parameters, with one ``reset`` per arc and side state, and each transient then sets the switching input's ramp from its start level to its end level with ``alter`` on the source's PWL, and the load with ``alter`` on the output's capacitor. A ``reset`` costs about as much as a whole transient of a221oi_1 (reports/edges-and-sessions.md), so the ramp and load are set by ``alter``, which gave the same delay and charge as ``reset`` to the digits printed. The same source is swept by ``dc`` and driven by ``ac`` once ``alter`` sets its DC value and AC magnitude, and ``reset`` undoes every ``alter``. The output's resistor is a parameter, 1 Tohm while the output is free and 1 milliohm while it is forced. The FO4 inverter's pins are renamed FO4_A and FO4_Y, so that its nodes, parameters and measures stand apart from the cell's. Every source that a block does not ramp is still, so the FO4 inverter and the cell do not disturb each other's time steps. The blocks are written by lib/whet/control.tcl.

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
     - an ideal capacitor on each output, all of a cell's outputs at the table's load, as in signoff's decks

A cell of two outputs (fa_2) is timed with the table's load on both outputs at every point, sizing and effort run alike, because signoff's decks load both of fa_2's outputs alike in every transient of its arcs check. reports/other-output.md gives how far each output's delay moves with the other's load.

Each point runs one transient per input edge, rising and then falling, and each starts from the DC operating point with the switching input at its start level and the side inputs at their state, as signoff's decks and the kit's tables start it. A transient that held both edges left the node between nor2_4's pull-up pfets well above its DC level when the second edge came, and its rise came out fast (tests/accuracy.test accuracy-history-node, whose figures are in reports/test-figures.md). The edge starts 50 ps after t = 0, and its window is the ramp, four output slews estimated from the sizing line below, and 20 ps. A transient whose output has not come within 2% of its rail at the stop is run again with its window doubled, three times at most, and the point then prints ``failed``. The crossings are measured only once the output has settled, because a ``meas`` that finds no crossing prints an ngspice ``Error:`` line, which ends the session (tests/accuracy.test accuracy-window-doubled and accuracy-window-spent run inv_1 with a first window far too short). After its two edges the input is left still at 0. The time step is at most a twentieth of the shorter of the ramp and the estimated output slew. A twentieth is kept after a trial that halved and doubled it on the inverters' first grids at tt_025C_1v80, whose figures are in reports/timestep-trial.md. Each transient saves only the input and output nodes and the input sources' currents, and ends with ``destroy all``.

Sessions
--------

Each session runs ``ngspice -p deck.sp`` in a folder of its own (build/runs/SPEC/VIEW/CELL) with the kit's libs.tech/combined/spinit copied beside the deck as .spiceinit. The spinit sets ``ngbehavior=hsa``, the BSIM compatibility of nf against W that signoff's own runs use, and a session whose output does not report a compatibility mode fails its cell with ngspice's line. Without it, inv_1's rise at a fast cold corner comes out slower than signoff's runs, by the figures of reports/ff-probe.md. Lines typed into ngspice are not lower-cased as deck lines are, so every parameter, vector and node name in a block is lower case.

A pass is written to the session's standard input in the background while its output is read, because ngspice echoes every line it reads and a large block fills both pipes. The block ends by echoing a marker, which is matched as a whole line. At the marker the worker is free, and the pass is parsed, cached and reviewed in the reader's callback. A cell's next pass goes to its own session ahead of any session that has not started yet, so no cell waits for another and the models are loaded once per cell, corner and view. Sessions start in order of their estimated cost, the cell's side-state pairs times the devices of its netlist (fa_2 18 times 32, a221oi_1 21 times 10, inv_1 1 times 2), because a transient costs more as the netlist grows (section Cost) and the longest session sets the length of a run. ``whet batch`` puts the sessions of several runs, an anchor and a new corner say, into one pool in that order, and each run then writes its own libraries, effort files and times file as it would alone. The last pass is followed by ``quit``, and the output is read to its end before the channel is closed. A session that exits, prints an ngspice ``Error:`` line or a garbled measure line, or ends a block without its marker fails its cell with ngspice's last lines, and that pass leaves no cache entry. Every block sets up the vectors it uses, so it needs nothing from the passes before it.

Pass n is cached under the SHA-256 of the circuit, of blocks 1 to n, of every model file that the .lib section reads, of .spiceinit and of ngspice's version line. A run that was stopped resumes at the first pass without an entry, with one model load for the rest. Each entry begins with the SHA-256 of its own text. An entry without that line, with a digest that does not match, or that can't be read is announced with its session and pass, deleted and simulated again. A cell's folder keeps the deck, each pass's block (pass1.txt, ...) and the session's log.

Each run appends the key of every entry it stores to a ledger of its own, build/cache/ledger.d/HOST.PID, because build/cache may be shared by runs on several machines, whose appends to one file could interleave. When a pool of sessions starts, every ledger is read whole, as their union, so that a pass whose entry is listed but absent is announced before it is simulated again, and a ledger line that is not a key, or a last line without its line end, stops the run before any session starts. A fault of Whet's own files or tools (a ledger, a cache entry that can't be written, a run folder, ngspice that can't be started) is no cell's miss: it stops every session of the pool, whose finished passes stay cached, and the run ends with status 1.

The libraries and effort files of a run are made in memory. Once every one of them is whole, each is written beside its place (a hidden .NAME.PID.part file, PID the process id) and then all are renamed into place, so a run that ends on the way by an error or a signal leaves the outputs of the run before it as they were, never a library of one run beside an effort file of another. tests/flow.test flow-publish-signal plants tests/faults/signal_between_outputs.patch, which sends the run SIGTERM between a corner's library and its effort file. The parts that such a run leaves are deleted by the next run that writes the same outputs, before it writes its own, because the lock of its spec shows that their writer has ended (tests/flow.test flow-publish-old-parts).

ngspice's warnings are counted by kind, the kind being the warning's text with numbers and instance or model names replaced, and the count is printed with the session's cost and kept in build/times. The kit's spinit sets ``ng_nomodcheck``, so the BSIM4 parameter check is off, and inv_1 at ff and -40 C prints no warning. With the check on (tests/cases/run-spinit-modcheck), the kit's models print ``Eta0 = ... is negative`` once per analysis.

Passes
~~~~~~

A cell's session takes its passes in the order below, each pass being one block. The sequence is one table of steps, each of which takes the session's state and the values of the pass before it and gives the next state and the next block. The tables come first. The effort passes follow only when the run holds the whole inverter family, and a pass that has nothing to run is left out.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - pass
     - runs
     - decides
   * - truth table
     - the operating point of every input vector at each supply
     - The cell is rejected where an output lies further than a tenth of the supply from its rail.
   * - sizing
     - two points at the smallest slew for every arc and side state
     - The load axis and slew line of each output, and the nine probe points.
   * - probes
     - every side state of every arc at the nine probe points
     - The chosen states, those slowest at any probe point in any table.
   * - grid
     - the chosen states at every grid point not yet run
     - Nothing. The centres follow.
   * - centres
     - the centre of each interval whose estimate from the grid's second differences reaches half the refine bound, with the states slowest at its corners
     - Each interval whose centre misses its interpolation by more than half the arc bound is split, and the new grid points and then the new centres run as the next two passes, for three rounds at most. An interval still past the full bound after them takes its cell out of the library at that supply.
   * - FO4 sizing
     - the sizing pass of the session's FO4 inverter
     - The FO4 inverter's axes.
   * - FO4 centre
     - the FO4 inverter at the centre of its grid
     - Its input capacitance.
   * - FO4 runs
     - the FO4 inverter at four times that capacitance, at each supply whose slew has not settled
     - The next run's input slew, the mean output slew of this one, until a run moves it by less than 1%. After five runs that do not settle the effort passes fail. Once every supply has settled, the fit loads are set from the cell's input capacitances, which the session takes once from its finished tables for its library as well.
   * - fit
     - every side state of every timing group at every h of the fit, the unseen h and, for the inverter family, h = 16
     - Nothing. The small-signal pass follows.
   * - small-signal
     - the input capacitance of every arc and side state and, for the inverter family, C_par
     - Nothing. The transfer pass follows.
   * - transfer
     - every input of every arc swept from 0 to the supply in 1 mV steps, in each side state
     - V_IL, V_IH and V_M of each sweep by Whet's own slope code, and the windows of the next pass.
   * - second DC measurement
     - the rails by a two-point sweep, and ngspice's own measures in a window of 50 mV either side of each figure of the transfer pass
     - Nothing. The session ends.

The inv_1 ring runs in a session of its own after the libraries are written (section Ring oscillator).

Measure names
~~~~~~~~~~~~~

Every value that a pass prints is a line ``NAME = VALUE`` whose name holds colons, and every other line is ngspice's own output. The parser takes exactly the names that the block's pass was written to print, so a name missing, printed twice or not asked for fails the pass, and so does a value that is ``failed`` or not a finite decimal number. A line that begins with a kind and a colon but does not parse is garbled and fails the pass too. The fields of a name are below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - field
     - content
   * - TAG
     - the supply, in volts with the point written as v (1v80)
   * - INPUT.OUTPUT.SENSE
     - the timing group: the arc by its pins, and the sense of the group, negative_unate or positive_unate. C_par's name takes the arc alone, INPUT.OUTPUT.
   * - STATE
     - the index of the side state among the sensitising states of the group's sense
   * - K
     - the index of a point in the list that its pass gives for that arc and side state, of a step in a sweep, or of an input vector in the truth table. In a block it may be the loop's variable (``$k``) or a vector (``$&k``), which ngspice replaces as it prints.
   * - LEVEL
     - the level, 0 or 1, at which the input is held
   * - N
     - the number of stages of a ring

Each kind has one form.

.. list-table::
   :header-rows: 1
   :widths: 16 32 32 20

   * - kind
     - name
     - value
     - pass
   * - cell_rise
     - cell_rise:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the delay to the output's rising edge, in s
     - every pass of points
   * - cell_fall
     - cell_fall:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the delay to the output's falling edge, in s
     - every pass of points
   * - rise_transition
     - rise_transition:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the rising output's time between the slew thresholds, in s
     - every pass of points
   * - fall_transition
     - fall_transition:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the falling output's time between the slew thresholds, in s
     - every pass of points
   * - charge_rise
     - charge_rise:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the input source's current integrated over the transient of the rising input, in C
     - every pass of points
   * - charge_fall
     - charge_fall:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the input source's current integrated over the transient of the falling input, in C
     - every pass of points
   * - cmax
     - cmax:TAG:INPUT.OUTPUT.SENSE:STATE
     - the load at which the sizing line reaches the largest table slew times the derate, in F
     - sizing, FO4 sizing
   * - slope
     - slope:TAG:INPUT.OUTPUT.SENSE:STATE
     - the slope of the sizing line, output slew over load, in s/F
     - sizing, FO4 sizing
   * - intercept
     - intercept:TAG:INPUT.OUTPUT.SENSE:STATE
     - the output slew of the sizing line at no load, in s
     - sizing, FO4 sizing
   * - cin
     - cin:TAG:INPUT.OUTPUT.SENSE:STATE
     - the input's small-signal capacitance integrated over its sweep and divided by the supply, with the output free, in F
     - small-signal
   * - cpar
     - cpar:TAG:INPUT.OUTPUT:LEVEL
     - the output's small-signal capacitance integrated over its sweep and divided by the supply, with the output forced and the input held at LEVEL, in F
     - small-signal
   * - level
     - level:TAG:OUTPUT:K
     - the output's voltage at the operating point of input vector K, in V
     - truth table
   * - vtc
     - vtc:TAG:INPUT.OUTPUT.SENSE:STATE:K
     - the output's voltage at step K of the input's sweep, in V
     - transfer
   * - voh2
     - voh2:TAG:INPUT.OUTPUT.SENSE:STATE
     - V_OH, the output at the end of the input's sweep where the output is high, in V
     - second DC measurement
   * - vol2
     - vol2:TAG:INPUT.OUTPUT.SENSE:STATE
     - V_OL, the output at the end of the input's sweep where the output is low, in V
     - second DC measurement
   * - vil2
     - vil2:TAG:INPUT.OUTPUT.SENSE:STATE
     - V_IL by ngspice's measure, in V
     - second DC measurement
   * - vih2
     - vih2:TAG:INPUT.OUTPUT.SENSE:STATE
     - V_IH by ngspice's measure, in V
     - second DC measurement
   * - vm2
     - vm2:TAG:INPUT.OUTPUT.SENSE:STATE
     - V_M by ngspice's measure, in V
     - second DC measurement
   * - period
     - period:TAG:N
     - the mean period of the ring of N stages, in s
     - ring
   * - swing
     - swing:TAG:N
     - the swing of the ring's second node, highest less lowest level, in V
     - ring

Truth table
-----------

Before any timing run, the session's first pass sets every input vector through the level parameters of the input sources and reads each output at its operating point. An output further than a tenth of the supply from the rail that its function gives rejects the cell, and the error names the vector, the level read and the supply. The truth table costs one operating point per vector and supply.

Grid and sizing
---------------

index_1 is input_net_transition: seven slews from 5 ps to 1.5 ns, geometric. index_2 is total_output_net_capacitance: seven loads from 0.5 fF to the largest load, geometric. The largest load of an output is the one at which its output slew reaches 1.5 ns in its slowest arc and side state.

The sizing pass finds that load for every arc and side state of the cell. Two points at the smallest slew, each run with both input edges, give the larger output slew at 50 fF and at the load that this first slew points to, and the line through them gives the load at which the slew reaches 1.5 ns. The arc and side state with the smallest such load set the output's load axis, so max_transition holds up to max_capacitance in every state. Every later window of a timing group comes from the line of the group's own state with the smallest such load (section Side states). The output slew is measured between the slew thresholds, so the target of the line is 1.5 ns times slew_derate_from_library.

Every pin carries max_transition, the largest slew that its tables were run at, and every output carries max_capacitance, the largest load of its final grid. The library's default_max_transition is the smallest max_transition of its pins.

Every pass after sizing lists its points for each supply, arc and side state, and its measures are named by their place in that list, so the same block serves probes, grid points, centres and refinement.

Side states
-----------

cells/sky130_fd_sc_hd.cells gives each output's function in Liberty syntax. lib/whet/cell.tcl derives every arc, its timing_sense and its sensitising side states from the function, each state with its own sense: with the state's side inputs held, the output follows the input (positive) or inverts it (negative). An arc whose states are all of one sense is one timing group. A non-unate arc, one whose states hold both senses (xnor2_1's A and B, mux2i_1's S, fa_2's SUM), is two: one negative_unate and one positive_unate group for the same pin pair, each holding only the states of its sense, which is how the kit writes them, so that STA knows which input edge makes which output edge. Everything below runs per group: the probes, the chosen states, the grid, the centre checks and refinement, the tables, the measure names, the cache, the effort records and the DC transfer. The load axis belongs to the output, and is set by its slowest group and state, since Liberty gives an output one max_capacitance. The window line of each group is the sizing line of its own slowest state, so a fast group is stepped finely and a slow one gets a long enough window. A refinement split of one group adds its row or column to that group's own axes only, since Liberty gives every timing group its own index_1 and index_2, so the other groups of the output run no point for it. Every group keeps the first grid's ends, so max_transition and max_capacitance stay the output's. After sizing, every side state of every group runs at nine probe points: the corners, the edge centres and the centre of the grid. A state that is slowest at any probe point in any of the four tables runs the whole grid, and so does every state of a tie. Each table entry is the slowest of those states at that point, and a state of the other sense never enters it. The spread between the fastest and slowest state at the probe points is printed for each cell, with the arc, table and point where it is largest, and kept in build/times. reports/side-state-spread.md gives a221oi_1's spread for every arc and table. Pin capacitance is taken at the centre of the grid, where every state ran.

Centre checks and refinement
----------------------------

Once the grid has run, the grid itself estimates the interpolation error at the centre of each interval: the bend along each axis, the second divided difference times the interval's width squared over 8, the larger of the two neighbouring triples of points and of the interval's two rows or columns, summed over the two axes, in each of the four tables. For a function that is quadratic along each axis this is exactly the bilinear error at the centre (tests/table.test table-13.1). A centre whose estimate reaches half of the refine bound below at its interpolated value in any table is simulated, and the others are left to the estimate, as is every centre of an axis of two points, which has no estimate. Once the centres that it asks for have run, each is simulated with the states that are slowest at its four corners in any table, which is every such state where the corners disagree. Bilinear interpolation of the table at each centre is compared with the slowest of those runs. Where they differ by more than half of the arc bound (2.5% or 1 ps, whichever is larger, the refine bound), the interval is split on one axis: the axis whose second divided differences on the grid predict the larger interpolation error, or both where neither prediction reaches a quarter of the miss. A split adds a whole row or column to the tables of the timing group that missed, and to no other group's (section Side states). The next pass runs the new grid points of the chosen states, and the one after it the centres of the new intervals. After three such rounds, an interval still past the full bound (5% or 2 ps) takes its cell out of the written library. The cell is printed on standard error as a miss with the worst interval and its error, together with the row that it takes on signoff/pending, and the command writes the rest and exits 3.

Cost
----

The sizing pass runs two points for each arc and side state, and the probes nine. Each chosen state then runs the other 40 grid points, and each centre that the grid's estimate asks for runs once for every state slowest at its corners, so an inverter runs 2, 9 and 40 points and at most 36 centres before refinement. Every point is two transients, one per input edge. Each later pass runs the points that its splits add. A transient costs more as the cell's transistor count grows (2 for inv_1, 16 for inv_8), and one session per cell loads the models once for all of its passes. reports/refinement-splits.md gives where the splits went and what the centres cost before the screen and the per-group splits, and the points and transients after them. The times of CI runs are in reports/ci-times.md, the cost of each cell's session in reports/live-sessions.md, reports/side-state-sessions.md and reports/edges-and-sessions.md.

Logical effort
--------------

Once the libraries of a run are written, every corner whose library holds the whole inverter family (inv_1, inv_2, inv_4, inv_6 and inv_8) gets a logical-effort file, build/effort/VIEW/CORNER.json (build/anchor/effort/VIEW/CORNER.json for ``whet anchor``). A corner without the family gets none, an old file is removed, and the run says so. The effort runs are passes of each cell's own session, after its tables, so the models are loaded once per cell and spec for every analysis (tests/effort_accuracy.test effort-accuracy-one-load). They run only when the run holds the whole family, because no effort file is written otherwise.

The model is d_abs = tau (g h + p), where h is the load over the Liberty capacitance of the driving pin and d_abs is the delay between 50% crossings. Every run has its input ramp at the FO4 slew of inv_1 at that corner. Each session finds that slew itself with the FO4 inverter of its circuit, so no session waits for another cell's result. It sizes the inverter as the sizing pass sizes a cell, takes its input capacitance at the centre of its grid as inv_1's own Liberty capacitance is taken, and runs it at four times that capacitance, starting from the sizing line's output slew and feeding each run's output slew (the mean of rise and fall) back as the next input, until a run moves it by less than 1%. Five runs that do not settle fail the session's effort passes. Four transients size it, two run at the centre of its grid and two more run for each iteration (reports/effort-figures.md gives the count of a CI run). The circuit and the iteration are the same in every session, so the slews agree to the digits that ngspice prints (effort-accuracy-fo4-sessions); the effort file records how many sessions found the slew and their spread, and a spread past 0.1% fails the stage. The cell's own input capacitances for h are taken once in the same session from its finished tables, and its Liberty file gives the same values.

Every side state of every timing group runs at h = 1, 1.5, 2, 3, 4, 6 and 8 for the fit, at the unseen h = 1.05, 1.1, 1.25, 1.75, 2.1, 2.25, 2.5, 2.75, 3.5, 5, 7, 7.5 and 7.9, and, for the inverter family, at h = 16, so g and p are given for every input, output, sense, side state and output edge. The unseen h lie beside each end of both fit ranges below, between the fit points, and closest where a line through a bending delay strays most (h = 2.5 to 3.5). The record of the state that is slowest in its group at the FO4 point (h = 4) for that output edge, the lowest index winning a tie, is marked slowest_at_fo4; it is the state that the table holds there.

The fit of each input and output edge is the line d = a h + b of least worst share of the unseen-stage bound: of all lines, the one whose largest residual over its point's bound (5% of the point's delay or 2 ps, whichever is larger) is least, a weighted Chebyshev line. On any three points of distinct h one line leaves residuals of equal share and alternating sign; the three whose levelled share is largest give the line of least worst share over all the points, and that line is checked against every point before it is kept, so that a fit it does not hold (two points at one h further apart than any three level) fails. The fit's range is h = 1 to 8 where that line stays within 0.9 of the bound at every fit point, so that a stage between two fit points keeps a margin. Where it strays further, the fit takes only the points from h = 2 up, states h_min 2, and keeps the points below with their residuals. Only the fit points decide the range; the unseen points then judge it. At the FO4 input slew a falling output at light load ends before its input ramp does, so its delay bends below a line up to about h = 5; where no line through h = 1 to 8 holds that bend (the inverters' falling output at sf_025C_1v80), the range starts at h = 2. Each point's residual (measured less fitted) is kept in ps, in % and as a share of its bound, with the largest. A fit of fewer than three points, of points at fewer than three distinct h, or of points that are not positive finite delays, fails.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - source
   * - tau_rise, tau_fall
     - slope of one line, fitted as each record's is, through the 35 fit points of the inverter family for that output edge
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

Four checks decide whether a cell stays in the effort file. Every input and output edge is predicted at each unseen h inside its fit's range and run directly, and the two must agree within 5% of the direct delay or 2 ps, whichever is larger; an unseen point outside the range is an extrapolation, printed with the range and not judged. Each inverter's R_eff must lie within 5% of tau (1 + p_inv / 16) / (0.69 C_in). Each input's second pin capacitance must lie within 10% of its Liberty capacitance. Each figure of the DC transfer must agree with ngspice's own measure within 10 mV (section DC transfer). A cell that misses any of them leaves the file, which keeps it under left_out with the reason, and ``whet characterise`` prints it on standard error with its row on signoff/pending, miss:cell:CELL/CORNER/VIEW, and exits 3. ``whet check CORNER`` reads the file again, recomputes every unseen prediction, R_eff, pin capacitance, noise margin comparison and ring prediction from the figures it holds and from the pin capacitances of the library as written (a file whose Liberty capacitance differs from the library's is stale and fails), prints each against its bound together with tau, p_inv, gamma, g and p, each record's range and, where the range starts at h = 2, the share that the line through every fit point strays, and names the worst unseen point inside its range. It fails when a figure of the file misses or a cell left out is not on signoff/pending by its row. CI runs it at both corners. The figures of CI runs, and their ``whet check`` reports, are in reports/effort-figures.md.

The file keys every record by input, output, timing_sense, side state and output edge, because one input can reach two outputs (fa_2's CIN drives COUT and SUM) or one output by two paths (mux2i_1's S, depending on A0 and A1). Its keys carry their units (tau_rise_ps, cin_ff, reff_kohm), and it names its corner, its bounds, the command, the revision and the ngspice version that made it. A chain stage will name its cell, input, output and side state, and the prediction and the transistor-level deck of a chain will both use that path.

Each fit in the effort file states its range as h_min and h_max, the least and greatest h of the points it took (h = 1 or 2, and 8), in every arc record's fit and in the inverter's fit_rise and fit_fall. Every prediction, tau of the record's output edge times (g h + p), is made by effort::predict, which also reports whether h lies outside the record's range, and a prediction outside it is printed with "(extrapolation, fit h = H_MIN to H_MAX)", the record's own range, after its figure, in ``whet check``'s unseen lines and in the reason of a cell left out. In the runs of the fit that reports/effort-figures.md describes (section The fit of least worst share), every record at tt_025C_1v80 took h = 1 to 8, and at sf_025C_1v80 the five inverters' falling output took h = 2 to 8, its line through every fit point straying 1.07 of the bound; their unseen points at h = 1.05, 1.1, 1.25 and 1.75 were printed as extrapolations. tests/effort_accuracy.test runs inv_4 at sf_025C_1v80 at h = 11, 1.5 and 1.05 against a batch deck of its own. The falling output misses the unseen-stage bound at h = 11, past its range (miss:case:effort-stage-extrapolated), and at h = 1.5 and 1.05, below it (miss:case:effort-stage-below-range), while the rising output lies within the bound at all three. reports/test-figures.md gives the figures.

tests/effort_accuracy.test runs the effort stage on the inverter family and nand3_1 at tt_025C_1v80 and compares its figures with batch decks of its own, whose ramps and measures share no code with Whet's: inv_1's FO4 slew, tau and p_inv of inv_4 run at the fit's own h and fitted again by a golden-section search of its own, C_par of inv_1 under a triangle drive, and nand3_1 driving a real inv_4. The last case is fast against the fit on the falling edge, and stands on signoff/pending as miss:case:effort-real-gate-fall. reports/test-figures.md gives the figures of these cases.

Effort file
~~~~~~~~~~~

An effort file is one JSON object, written by lib/whet/effort_file.tcl and read back by ``whet check``, which refuses a file of another format or one that lacks a part or a fit's range. Every figure carries its unit in its key and is printed to six significant digits. reports/effort.tt_025C_1v80.xnor2_1.json is a sample cut to one cell, in format 4, and reports/README.md names the run that wrote it. A fit and an R_eff record have the same fields wherever they stand, and are given once below, as fit and R_eff record.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - field
     - unit
     - meaning
   * - format
     -
     - "whet logical effort 3"
   * - corner, process, view
     -
     - the expanded corner, its process section and its view
   * - temperature_c, supply_v
     - C, V
     - the corner's temperature and supply
   * - extrapolation
     -
     - true when the temperature lies outside -40 to 125 C
   * - run.command, run.revision, run.ngspice, run.written_utc
     -
     - the command, the revision with any uncommitted change, ngspice's version line and the minute of writing in UTC
   * - bounds.unseen_stage_pct, bounds.unseen_stage_ps
     - %, ps
     - the unseen-point bound, the larger of the two
   * - bounds.reff_pct, bounds.pin_capacitance_pct, bounds.ring_pct
     - %
     - the bounds of R_eff, the second pin capacitance and the ring
   * - bounds.noise_margin_mv
     - mV
     - the bound between the two DC measurements
   * - h_fit, h_unseen, h_reff
     -
     - the h of the fit points, of the unseen points and of R_eff
   * - h_fit_low, fit_bound_share
     -
     - the h from which a fit takes its points where the line through all of them strays past fit_bound_share of the unseen-stage bound at one of them
   * - fo4.slew_ps, fo4.load_ff
     - ps, fF
     - the FO4 slew, the input ramp of every effort run, and the FO4 inverter's load, four times its input capacitance
   * - fo4.sessions, fo4.spread_pct
     - count, %
     - the sessions that found the FO4 slew, and their spread, greatest less least over least
   * - fo4.runs[].input_slew_ps, fo4.runs[].output_slew_ps
     - ps
     - each FO4 run's input slew and its mean output slew
   * - inverter.tau_rise_ps, inverter.tau_fall_ps, inverter.tau_ps
     - ps
     - tau of each output edge and their mean
   * - inverter.p_inv_rise, inverter.p_inv_fall, inverter.p_inv, inverter.gamma
     -
     - p_inv of each output edge, p_inv and gamma
   * - inverter.fit_rise, inverter.fit_fall
     -
     - the family's fit of each output edge, whose points name their cell
   * - inverter.members.CELL.cin_ff
     - fF
     - the member's input capacitance from its tables
   * - inverter.members.CELL.cpar_input_low_ff, .cpar_input_high_ff, .cpar_ff, .gamma
     - fF
     - C_par with the input held low and high, their mean, and that mean over cin_ff (no unit)
   * - inverter.members.CELL.reff, cells.CELL.reff
     -
     - the member's R_eff record
   * - fit: slope_ps, intercept_ps
     - ps
     - slope and intercept of the line of delay against h of least worst share of the unseen-stage bound
   * - fit: h_min, h_max
     -
     - the least and greatest h of the fit's own points, its range
   * - fit: bound_share, full_range_bound_share
     -
     - the largest share of the bound at the fit's own points, and that of the line through every fit point, which differs where the range starts at h_fit_low
   * - fit: points[], largest_residual, below_range[]
     - ps, %
     - each point's h, delay_ps, fitted_ps, residual_ps (delay less fitted), residual_pct (over the delay) and bound_share (over its bound), the point of largest residual, and the fit points below the range against the line
   * - R_eff record: h, load_ff
     - fF
     - the h of R_eff (no unit) and its load
   * - R_eff record: delay_rise_ps, delay_fall_ps, tp_ps
     - ps
     - the delays of both output edges at that load and their mean
   * - R_eff record: reff_kohm, predicted_kohm, error_pct
     - kohm, %
     - R_eff from t_p, R_eff from tau and p_inv, and the first's error over the second
   * - ring.slew_ps, ring.tp_ps, ring.load_ff
     - ps, fF
     - the transition's fixed point in inv_1's tables, t_p there and the load of one inv_1 input
   * - ring.runs[].input_slew_ps, ring.runs[].output_slew_ps
     - ps
     - each step of the fixed point
   * - ring.rings[].stages, .predicted_ghz, .simulated_ghz, .error_pct
     - count, GHz, %
     - for each ring, its stages, the predicted and simulated frequency, and the prediction's error over the simulation
   * - ring.rings[].swing_v, ring.rings[].effort_model_ghz
     - V, GHz
     - the swing of the ring's second node, and the FO4-slew effort model's figure, which is not judged
   * - ring.error
     -
     - why the ring has no figures, in place of the fields above
   * - cells.CELL.arcs[]: input, output, timing_sense, side_state_index, side_state, edge
     -
     - the record's timing group, its side state by index and by the level of each side pin, and its output edge
   * - cells.CELL.arcs[]: slowest_at_fo4
     -
     - true for the state slowest in its group at h = 4 for that edge
   * - cells.CELL.arcs[]: cin_ff, g, p, fit
     - fF
     - the input's capacitance from the tables, which h is taken over, g and p (no unit), and the fit
   * - cells.CELL.unseen[]: input, output, timing_sense, side_state_index, edge, h
     -
     - the unseen point
   * - cells.CELL.unseen[]: predicted_ps, simulated_ps, shift_ps, bound_ps, extrapolation
     - ps
     - the prediction, the direct run, predicted less simulated, the bound at that point, and whether h lies outside the record's range, where the point is not judged
   * - cells.CELL.pins.PIN: liberty_capacitance_ff, ac_capacitance_ff, ac_by_side_state_ff
     - fF
     - the Liberty capacitance, the second pin capacitance, and the small-signal capacitance in each side state of the pin's arcs, whose greatest is the second
   * - cells.CELL.pins.PIN: error_pct
     - %
     - the second pin capacitance's error over the Liberty one
   * - cells.CELL.transfer[]: input, output, timing_sense, worst_side_state_index
     -
     - the timing group and its state of least noise margin
   * - cells.CELL.transfer[].side_states[]: side_state_index, side_state, sense
     -
     - the side state and its own sense
   * - cells.CELL.transfer[].side_states[]: sweep, check
     - V
     - vil_v, vih_v, vm_v, vol_v, voh_v, nm_l_v and nm_h_v of the transfer pass and of the second DC measurement
   * - cells.CELL.transfer[].side_states[]: difference
     - mV
     - each of those figures, sweep less check, as NAME_mv
   * - left_out.CELL.reason
     -
     - why a cell left the file
   * - worst_unseen
     -
     - the unseen point inside its record's range, with its cell, whose shift is the largest share of its bound, or null

DC transfer
-----------

The session of each cell takes two more passes after its small-signal pass. The first sweeps every input of every arc from 0 to the supply in 1 mV steps with ``dc``, in each sensitising side state, with the output free, and prints every point of the output. Whet's own code then takes the slope by central differences and finds where it crosses -1 (+1 on a positive-unate path) by linear interpolation between steps. V_IL is the lowest crossing and V_IH the highest, V_OH and V_OL are the output at the ends of the sweep, and V_M is the input at which the output equals the input (on a positive-unate path, where the output crosses half the supply). NM_L = V_IL - V_OL and NM_H = V_OH - V_IH. A curve with a missing or garbled point, with fewer than two crossings or with no V_M fails its cell rather than giving a margin. Each arc keeps every side state and names the worst, the one with the smallest of its two margins.

The second pass is the noise margin check's reference. It sweeps each input again at 0.1 mV steps in a window of 50 mV either side of each crossing that the first found, and ngspice's own ``meas dc ... when`` on ``deriv`` of the output finds the slope points, with V_M from ``meas dc ... when v(y)=v(a)``. It shares neither the step nor the slope code with the first. The window holds the true crossing when the first is up to 50 mV off, wider than the shift that the unity_gain_half fault makes (reports/effort-figures.md). Before each ``meas``, the block checks that the window holds a crossing, because a ``meas`` that finds none prints an ngspice ``Error:`` line, which fails the session. Every figure of the two passes must agree within 10 mV. A cell whose figures do not agree leaves the effort file, and ``whet check`` recomputes each comparison from the file.

tests/transfer.test compares V_M of inv_1 at tt_025C_1v80 with the alpha-power relation of "The CMOS Inverter", section Switching Threshold V_M and Sizing, ``V_M = (V_tn + r (V_DD - |V_tp|)) / (1 + r)`` with r = (beta_p / beta_n)^(1 / alpha), using V_t, alpha and k W of inv_1's own two devices fitted at gate levels of 0.9, 1.35 and 1.8 V. The NM_L and NM_H of the sweep must lie under the bounds V_M - V_OL and V_OH - V_M that the hand V_M sets, and swapped they must not. The same fit at gate levels near the hvt pfet's threshold misses its bound, and that case is kept and runs only with ``-constraints listedMiss``. reports/test-figures.md gives the figures, and reports/effort-figures.md the noise margins of CI runs.

Ring oscillator
---------------

The ring prediction uses Whet's own inv_1 tables at the load of one inv_1 input, its Liberty capacitance. Starting from the smallest slew of the table, each step takes the mean of the rise and fall transitions at the current slew as the next one, until a step moves it by less than 0.5%, ten steps at most. t_p is the mean of cell_rise and cell_fall there, and the prediction is 1 / (2 N t_p). Odd rings of N = 11 and N = 31 inv_1 (decks/ring.sp), each stage driving the next input alone, run in one transient per supply. An ``.ic`` holds the first node low for the operating point. The period is the mean over periods 3 to 8 on that node, and a ring whose next node does not come within 10% of each rail within 20 stage delays fails. The prediction must lie within 5% of the direct run, and no pending row can excuse a miss. The FO4-slew effort model's figure, 1 / (2 N tau (1 + p_inv)), is printed beside it and not judged. It lies far below the direct run, because a ring stage sees an FO1 edge rather than the FO4 slew. The rings of CI runs are in reports/effort-figures.md.

Error histograms
----------------

``whet report CORNER [-view plain|extracted]`` reads what signoff wrote for the corner and prints, for each source of reference, a histogram of the signed error of every table kind (cell_rise, cell_fall, rise_transition, fall_transition) in each cell class of cells/sky130_fd_sc_hd.cells. A corner that the kit ships is an anchor corner, and its signoff configuration is the anchor's (hd_anchor for the plain view), otherwise the release one (hd_corners). The extracted view of either is hd_extracted. Nothing is printed until both sources have been read in full.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - source
     - file
     - error in %
   * - kit
     - build/signoff/NAME/models/reference.CORNER.csv, at an anchor corner only
     - 100 (own_ps - kit_ps) / abs(kit_ps)
   * - ngspice
     - build/signoff/NAME/report.json, the delay and slew items of checks.arcs of the corner
     - 100 (table_ps - greatest) / abs(greatest)

An item's ngspice_ps holds the least and the greatest delay or slew over the side states that signoff ran. The error is taken against the greatest, because a table entry must hold the slowest side state that its arc allows. The error is divided by the size of the reference, because the kit's tables and signoff's runs both hold negative delays at slow ramps and light loads (reports/histograms.md counts the kit's in a CI run), and a value above a negative reference is still a positive error. A delay item maps to cell_rise or cell_fall and a slew item to rise_transition or fall_transition by its output edge. An item's name is CELL/CORNER/KIND/INPUT-OUTPUT/EDGE, where signoff adds ``~neg`` or ``~pos`` to the arc of a pin pair that has one group of each sense, and the only field accepted after the edge is ``between``. Capacitance items carry no table value and are not counted.

Each histogram has 22 bins. Bin k, for k from 0 to 19, holds the errors e with -50 + 5k <= e < -45 + 5k, except that the last regular bin (45 to 50) also holds exactly 50. The low tail holds e < -50 and the high tail e > 50. So -50 falls in the first regular bin, 0 in the bin from 0 to 5, and 50.001 in the high tail. A column is headed by its lower edge, and the tails by <-50 and >50.

Over the four kinds of a class together, the report gives the count, the median and the 90th percentile of the absolute error, and the median of the signed error. A median of an even count is the mean of the two middle values. The 90th percentile is the nearest rank, the ceil(0.9 n)-th smallest of the n values. The furthest class of a source is the one with the largest median absolute error, and a tie goes to the class that comes first in the order inverter, nand_nor, aoi_mux, xor_adder.

The command fails, naming the file and line or the item, on a missing or unreadable file, a report.json without checks.arcs.items or without a delay or slew item of the corner, a CSV header other than cell,arc,timing_type,table,index,own_ps,kit_ps, a row of another column count, a number that does not read, an unknown table or item kind, a name that does not read as above, a cell that is not in the cell table, a reference value (kit_ps or the greatest ngspice value) of zero, and a source with no entry of any class. A source that holds some classes only, as a run of a few cells gives, is reported for the classes it holds, and one line names the classes of the cell table that it lacks.

Release
-------

There is no release target yet. A release must run ``whet check`` and ``signoff run`` with the locked limits on every cell, corner and view that it publishes, not only on the CI sample, and it may publish only on SIGNOFF PASS with an empty pending list. tests/release.test release-pending-refused asks a release of a project whose pending list holds a row to be refused, and it stands as a listed miss (miss:case:review2-release-signoff) until the release is built.

Pending list
------------

signoff/pending holds one row for every part of the specification that is not built yet and for every miss, each with its measured error. ``whet pending`` prints it and fails, naming the file and line, on any row whose key is not one of the forms below, on a pattern row, and on a row that names an accuracy check.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - key
     - row
   * - build:AREA:ITEM
     - a part not built yet, removed by the change that builds it
   * - miss:case:NAME
     - a listed miss; its reason names the test file under tests/ and every case, as (tests/FILE.test CASE and CASE), and each case must exist and run only under the listedMiss constraint
   * - miss:cell:CELL/CORNER/VIEW
     - a cell left out of an effort file, VIEW being plain or extracted
   * - NAME:liberty:CELL/CORNER/present, NAME:liberty:CORNER/present
     - signoff's own forms for a cell or corner left out of a library, NAME being a configuration signoff/NAME.toml

The accuracy checks are listed once, in lib/whet/check.tcl beside the checks that ``whet check`` runs, each with who runs it, the words a row could name it by and its build rows: the kit median and the arcs (signoff), unseen h, the noise margins, R_eff, pin capacitance and the ring (``whet check``), and the chains and timed paths, which are not built yet. A row names a check when one of its words stands in the key as a whole hyphenated word, in any case and with underscores or dots read as hyphens. A miss row that names one fails, and so does a build: row of a check that is built (build:effort:unseen), because its part exists and its figures must pass. build:effort:chains and build:path:opensta are taken while those checks are not built.

Every case that runs under listedMiss declares the figure it measures on the line above it, as ``# figure: NAME``, from the same list. The figures that are no gate's own are a stage into a real gate (real-gate-stage), a hand calculation from a reference document (hand-calculation), a stage outside the h range of its fit (extrapolated-stage) and a refused release (release). A listed miss that declares no figure, an unknown one or a gate's own (the kit median, an unseen point of an effort file, a committed chain or path) fails ``whet pending``, which CI runs last.
