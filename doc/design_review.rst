Design review
=============

The architecture was reviewed before any design work, and the first eight rows below are that review's findings. Rows R2-1 and R2-2 come from a second review of the plan, made by reading it, with nothing simulated. Rows 9 to 13 come from the review of the live-session change, whose reviewer ran small ngspice experiments on the code of revision f63191f. Rows 14 to 27 come from the first review of the Liberty writer, the command and the cache, which read the code of revision 52d04d9 line by line and ran it with bad inputs, and row 28 holds the further tests that review asked for. Row R3-1 comes from the review of the per-edge, per-sense and one-session change, made on the code of revision db1fc8b with small ngspice and signoff experiments, and row 29 is the history effect that the per-edge transients removed. Rows R3-2 and R3-3, CI's composition and fa_2's cost, come from the same review and were carried by the change that added fa_2. Rows 30 to 39 come from a review of revision db1fc8b that read its code in full as an engineer who will carry it on and ran it with 34 bad inputs. Rows 40 to 50 are eleven of the 65 bad inputs tried on revision e713144 with inv_1 alone that gave no clear error or lost a result (the twelfth, tt at 1.79 V, is row R4-4), row 51 is the survivor of that review's mutation score, and rows R4-1 to R4-7 and R4-10 to R4-13 are the third review's findings against the plan, clarified by a reading of the changed plan. Each row names the test or run that covers it, or the part that will carry it when that part is built. A part that is not built yet has a row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - The 11-stage inv_1 ring predicted from t_p at the FO4 slew ran 35 to 42% slow against a direct run.
     - high
     - t_p comes from Whet's own inv_1 tables at one inv_1 input load, at the slew where the transition tables reach their fixed point.
     - The ring check at N = 11 and N = 31 in ``whet check``, run by CI at the anchor and at sf_025C_1v80 (1.7049 GHz predicted against 1.7155 GHz at N = 11 and tt_025C_1v80, -0.62%), and tests/ring.test (the fixed point of a table worked by hand, steps just past and inside 0.5%, stand-in rings whose period is 2 N R C ln 2, and both rings of inv_1 at both corners).
   * - 2
     - Pin A of inv_1: charge over swing gives 2.06 fF, AC at one bias gives 1.59 to 3.02 fF, so a 10% comparison of the two fails on a clean build.
     - high
     - The second measurement is the AC input capacitance integrated along the DC transfer sweep and divided by the supply. AC at one bias is a diagnostic only.
     - Charge over swing: tests/accuracy.test (accuracy-capacitance) and signoff's capacitance item. The second measurement: tests/ac.test (ac-standin-capacitor and ac-standin-bridge by hand, ac-inv1-cin at 2.056 fF against 2.055 fF by charge over swing), the bound in tests/effort.test (effort-pin-bound, effort-pin-largest, effort-check-pin), and ``whet check`` on every input of the CI cells at both corners in CI. The mux2i_select_capacitance fault waits for mux2i_1. Pending: build:fault:mux2i_select_capacitance.
   * - 3
     - Four corner-views of the first list took an estimated 74 to 80 minutes on two cores against 60.
     - high
     - Probes of the side states, the full grid only for the slowest ones, and a CI sample of four cells at the new corner and at the extracted anchor.
     - Every stage of .ci/run and of ``whet characterise`` prints its time (``ci stage`` and ``stage`` lines). The cost per cell is in doc/method.rst with the run that measured it.
   * - 4
     - A session without cleanup grew about 2.6 MB a point, so 2,000 transients reached about 5 GB.
     - high
     - Each point saves only the input and output nodes and ends with ``destroy all``.
     - tests/accuracy.test (accuracy-memory) runs 85 points of inv_1 (170 transients, one per input edge), reads ngspice's own size after sizing and at the end, and bounds both the peak and the size carried to 2,000 points by 300 MB.
   * - 5
     - signoff's own extraction and Whet's Magic extraction differ, and drain and source geometry alone moves inv_1 by 8.5 to 10.9%.
     - medium
     - Whet extracts with its own Magic script and the extracted configuration names those netlists.
     - Not built yet. ``whet extract`` and signoff/hd_extracted.toml will carry it. Pending: build:corner:anchor-extracted.
   * - 6
     - A spec with supplies 1.60 and 1.80 wrote one library name for both, and the duplicate rule saw one supply.
     - medium
     - A spec expands into one corner per supply, named in the kit's style, and every file and check is keyed by the expanded name.
     - tests/corner.test: corner-expand-multi, corner-duplicate-among-new. tests/whet.test: a spec with 1.40 and 1.80 V at tt, 100 C runs both corners (whet-characterise-shipped-name), and whet-characterise-duplicate-rule refuses tt at 1.80 V and 25 C naming sky130_fd_sc_hd__tt_025C_1v80.lib.
   * - 7
     - The cache key left out the files that the selected .lib section includes, so a changed model file left a stale entry.
     - medium
     - The key covers every file of the selected section, following .lib and .include recursively.
     - tests/cache.test: cache-key-nested, cache-key-other-section, cache-truncated.
   * - 8
     - inv_1 cell_fall at 0.5 fF interpolated 1.8 ps away from its centre run in the last slew interval, and an interval past the bound kept its cell.
     - medium
     - Every interval's centre is run with the side states slowest at its four corners, all of them where those disagree, and up to three rounds of refinement follow. An arc still past 5% or 2 ps after them takes its cell out of the written library, and the command prints the cell's row for signoff/pending.
     - tests/table.test (table-2.2 to table-2.4 interpolation off the grid in both axes and in the last interval on a table whose corners all differ, table-6.1 to table-6.3 just past and just inside the half bound, table-11.8 and table-11.9 centre states where the corners agree and disagree, table-11.3 to table-11.5 the slowest probed state in both orders and a tie), tests/refine.test (refine-step: a cell still past the bound after three rounds is left out with its error; refine-third-pass), tests/flow.test (flow-characterise-step: such a cell leaves the library and its pending row is named), tests/whet.test (whet-characterise-miss-row), and CI's nand3_1, nor2_4 and a221oi_1, whose 21 arc and side-state pairs are probed at both corners.
   * - R2-1
     - ``make release`` builds the whole first list at every corner outside CI with no ``signoff run``, so a wrong arc at a corner that CI does not sample would ship.
     - high
     - The release runs ``whet check`` and ``signoff run`` with the locked limits on every released cell, corner and view, and publishes only on SIGNOFF PASS with an empty pending list. The rule is in doc/method.rst, section Release.
     - Not built yet (there is no release target). Pending: miss:case:review2-release-signoff.
   * - R2-2
     - Effort figures and chain stages name only a cell and input, while fa_2 CIN drives COUT and SUM and mux2i_1 S reaches Y by two paths, so the fit and a chain deck may describe different paths.
     - medium
     - Each effort record is keyed by input, output, side state and output edge, each chain stage names its output and side state, and the per-input worst is kept as a summary. The rule is in doc/method.rst, section Logical effort.
     - Not built yet (the effort stage and chains come later). Pending: miss:case:review2-effort-keys.
   * - 9
     - inv_1's first block typed into ``ngspice -p`` failed every ``alterparam lo_A`` and ``cload_Y``, because typed lines are not lower-cased as deck lines are, so the input never switched and the first transient ran to 2.8 GB.
     - high
     - Every parameter, vector and node name in a block is lower case, and a block whose output holds an ngspice ``Error:`` line fails its cell at once, with ngspice's last lines.
     - tests/accuracy.test (accuracy-live-batch: all 520 values of inv_1's first block run live equal the batch run of the same block), tests/deck.test (deck-block-parameters, deck-block-vectors on a221oi_1), tests/run.test (run-session-error-line). The 7 charge_fall values that the reviewer saw differ by up to 0.32% came from an integral that started on the second edge's breakpoint, where batch and pipe runs differ; the charges are now split in the quiet time between the edges, and no value differs.
   * - 10
     - ``ngspice -p deck.sp`` runs a deck's own control block as it loads, so a resumed session reran the first pass, and a key made of the blocks before a pass gave refinement pass 1 the first pass's key.
     - medium
     - The deck holds only the circuit, every pass is a block on standard input, and pass n is keyed by the circuit, blocks 1 to n, the model files, .spiceinit and ngspice's version line.
     - tests/run.test (run-session-resume: a stand-in for ngspice kills the real one in the middle of pass 2, only pass 1 is cached, and the rerun loads once and runs passes 2 and 3; run-session-spinit-key), tests/cache.test (cache-key-passes).
   * - 11
     - A pool that frees a worker at end of file, with refinement waiting for every cell, never gets a live session back, and with the worker kept, ``-jobs 2`` and five inverters wait on cells that cannot start.
     - medium
     - A worker is freed at each block's end marker, and each cell's review and next pass run in the reader's callback, with no barrier across cells.
     - tests/run.test (run-session-no-barrier: on two workers a fast session runs its three passes and a queued one starts and finishes while a slow one is still in its first pass), and CI's inverter family on two workers.
   * - 12
     - A 96 KB block written blocking before reading hangs, because ngspice echoes every input line, and a221oi_1's first block is 128.6 KB.
     - medium
     - Blocks go out on a non-blocking channel while the reader drains the output, and the end marker is matched as a whole line.
     - tests/run.test (run-session-large-block sends a block of more than 128 KB).
   * - 13
     - Closing the channel after ``quit`` without reading to end of file kills ngspice on a write, and the close error fails every cell.
     - low
     - ``quit`` is sent, the output is read to end of file, and only then is the channel closed.
     - tests/run.test (run-session-folder: the log ends with ngspice's own last line), and tests/accuracy.test (accuracy-live-batch ends its session this way).
   * - 14
     - Input pins carried no max_transition and the library no default_max_transition, so OpenSTA extrapolated an input slew past 1.5 ns without a word.
     - medium
     - Every pin carries max_transition, the largest slew that its tables were run at, and the header carries default_max_transition, the smallest of them.
     - tests/liberty.test (liberty-1.4: on a two-cell netlist OpenSTA reports an input slew of 0.81 ns at a pin limited to 0.8 ns as a violation, and 0.79 ns as none; liberty-3.18, liberty-3.19), tests/table.test (table-9.6).
   * - 15
     - Output transitions were written as the time between the slew thresholds while the input ramp was built with slew_derate_from_library, so a header with a derate other than 1 gave tables that disagree with their own index by that factor.
     - low
     - A transition is the time between the slew thresholds divided by the derate, and the sizing line aims at the largest table slew times the derate.
     - tests/table.test (table-8.5 on tests/cases/kit-header-derate.lib, derate 0.5: an output with the input ramp's own time between thresholds gets the input's slew as its transition), tests/deck.test (deck-block-sizing-target).
   * - 16
     - The load axis and max_capacitance were sized from the first side state of the first arc only, so a slower side state broke max_transition below max_capacitance.
     - medium
     - A sizing pass runs the sizing line for every arc and side state, and the one that reaches the largest slew at the smallest load sets the output's load axis and its window line.
     - tests/table.test (table-10.1 to table-10.6: the slower side state and the slower arc in both orders, a tie, the geometric axis, a missing line, a load at or below the smallest), tests/deck.test (deck-expected-sizing: 63 sizing names for a221oi_1's 21 arc and side-state pairs).
   * - 17
     - Pin capacitance was the absolute value of the charge, so a window that caught the other edge passed as a capacitance.
     - medium
     - The rising edge's charge must be drawn from the source and the falling edge's returned to it, otherwise the cell fails naming the point.
     - tests/table.test (table-9.7, table-9.8).
   * - 18
     - ``-cells ""`` ran the whole cell table, ``-cells inv_1,inv_1`` ran two sessions into one folder, ``-jobs 0`` meant every core, and a mistyped option printed the usage without naming it.
     - medium
     - An empty list, a repeated cell (in either spelling), a count below one, an option given twice or without its value, and an unknown option are refused by name before anything runs.
     - tests/whet.test (whet-characterise-cells-empty, -cells-repeated, -jobs-zero, -option-mistyped, -option-twice, -option-no-value, -option-value-dash).
   * - 19
     - One bad spec in corners/ stopped every command, ``whet corners`` too.
     - medium
     - A spec that can't be read, or that gives the same corner name as another (also where a spec is named as another spec's corner), is bad on every side. ``whet corners`` lists it with its error and exits 1, characterisation of a good spec goes on with a one-line notice, and asking for a bad spec fails with its error.
     - tests/corner.test (corner-specs-clash, -name-clash, -bad, corner-find-beside-bad, -bad, -unknown-bad, -all-bad, corner-listing-bad), tests/whet.test (whet-corners-bad, whet-characterise-beside-bad, whet-characterise-bad-itself).
   * - 20
     - An extrapolated temperature was announced only after the simulations.
     - low
     - It is announced before the first stage, as ``whet corners`` marks it.
     - tests/whet.test (whet-characterise-extrapolation: the line is the first of the output, ahead of every session line).
   * - 21
     - ``whet characterise`` exited 0 when a cell left the library, and a corner that wrote no cell kept its old library for sign-off to judge.
     - medium
     - Each miss is printed on standard error with its error, the rest is written and the command exits 3. A corner that writes no cell removes its old library and says so. .ci/run goes on to sign-off on status 3 and stops on any other failure.
     - tests/whet.test (whet-characterise-no-cell, whet-characterise-no-cell-fresh), tests/flow.test (flow-characterise-rest: inv_2's session fails and inv_1 is written, with the pool replaced by one that answers every measure with a constant, so no ngspice runs).
   * - 22
     - The spec's view key was read and then ignored in favour of the -view option.
     - low
     - The view of a new corner is its spec's view key, and ``whet characterise`` refuses -view. ``whet anchor``, which has no spec, keeps -view.
     - tests/whet.test (whet-characterise-view, whet-characterise-view-key, whet-anchor-view).
   * - 23
     - A missing stage file was skipped when the package loaded, and an error while opening the log or storing a cache entry ended in a pool that would wait forever.
     - medium
     - The package stops naming a missing stage file. A log that can't be opened, a key that can't be made and an entry that can't be stored fail their session with the cause.
     - tests/whet.test (whet-stage-missing), tests/run.test (run-session-no-log, run-session-no-cache, run-session-no-folder).
   * - 24
     - The revision stamp in a library header ignored untracked files, so a library built from an uncommitted corner spec looked committed.
     - low
     - The stamp counts untracked files under corners/ and cells/ beside any uncommitted change.
     - tests/flow.test (flow-revision-clean, -untracked, -untracked-both, -untracked-elsewhere, -changed-untracked, -changed).
   * - 25
     - A cache entry had no digest, so an entry cut inside its last number (``3.65199E-15`` read as ``3.65199E-1``) passed as a value, and a damaged entry was simulated again without notice.
     - high
     - Each entry begins with the SHA-256 of its text. An entry without it, with a digest that does not match or that can't be read is announced, deleted and simulated again.
     - tests/cache.test (cache-store-load, cache-store-folder, cache-load-cut, -no-digest, -garbled-digest, -folder, and in live sessions cache-session-good, -cut, -no-digest, -folder, cache-truncated).
   * - 26
     - signoff/pending carried pattern rows copied from the lock (miss:case:*, miss:cell:*, hd_extracted:liberty:*/present), which excuse every future miss in advance.
     - medium
     - The pattern rows are gone, and ``whet pending``, which CI runs, fails on a row whose key holds a pattern.
     - tests/pending.test (pending-pattern, pending-project, pending-command).
   * - 27
     - ngspice's warnings were not counted, so a corner whose models complain on every transient looked like any other.
     - low
     - Each session counts its warnings by kind and prints them with its cost, and the count is kept in build/times. With the kit's spinit the BSIM4 parameter check is off, and inv_1 at ff and -40 C prints none.
     - tests/run.test (run-warning-kind, run-session-warnings, run-session-warnings-cold with the check on), tests/refine.test (refine-warnings-line, -order, -times).
   * - 28
     - The review asked for three more tests: a table resolved exactly on the third refinement pass, the cap on listed missing measure names, and the area check just below zero.
     - low
     - The tests were added, and no fix was needed.
     - tests/refine.test (refine-third-pass: three passes keep the cell, and with two it leaves), tests/measure.test (measure-parse-missing-cap: five names listed, the sixth counted), tests/kit.test (kit-area-below-zero), tests/liberty.test (liberty-6.6 at -0.0001).
   * - R3-1
     - With every analysis in the cell's own session, nand3_1 at sf_025C_1v80 needs inv_1's FO4 slew for its effort loads while inv_1's session is still in its grid, and the pool has no waiting state, so sessions could no longer run apart.
     - high
     - Every session's circuit holds inv_1 as an FO4 inverter of its own, on renamed nodes, and the session sizes it, takes its input capacitance at the centre of its grid and iterates the FO4 slew itself in 12 transients at tt_025C_1v80. The effort file records how many sessions found the slew and their spread, and a spread past 0.1% fails the effort stage.
     - tests/effort_accuracy.test (effort-accuracy-fo4-sessions: the six sessions of the family and nand3_1 give the same slew, runs and capacitance; effort-accuracy-one-load: each session's log shows one model load and holds the FO4, small-signal and DC blocks), tests/effort.test (effort-fo4-agreed, -disagreed, -disagreed-order, -agreed-missing, -agreed-none), tests/run.test (run-session-log-loads, run-model-loads-two, run-model-loads-missing). In the .ci/run of revision 8b6d774 on two cores, each of the eight cells had one session with one model load at each corner, plus inv_1's ring session, and the effort summary of each corner found the FO4 slew in 8 sessions with a spread of 0% (66.68 ps at tt_025C_1v80, 74.97 ps at sf_025C_1v80).
   * - 29
     - One transient held both edges of a point, so a stack's internal nodes had not returned to their DC levels when the second edge came. a221oi_1's A1 to Y rise came out 160.2 ps against 172.3 ps from the operating point (7.0% fast), 1.39 times the arc bound below signoff's slowest side state at tt_025C_1v80, and nor2_4's rise was 3.4% fast between points.
     - high
     - Every point runs one transient per input edge, each from the DC operating point with the switching input at its start level and the side inputs at their state, and each edge's charge comes from its own transient.
     - tests/accuracy.test (accuracy-stack-history in the default suite; accuracy-history-node and accuracy-history-rise, where a transient holding both edges leaves nor2_4's stack node at 0.80 V against 0.48 V at DC and its rise 2.0% fast, while Whet's rise lies within 0.2% of the single edge; accuracy-charge-rise, -fall and -sign against the batch run of each edge). signoff's arcs items of the .ci/run of revision 8b6d774 put no table below signoff's slowest side state by more than the bound; reports/edges-and-sessions.md gives the largest share per cell before and after.
   * - R3-2
     - The sessions measured at e4f65f3 added up to 1297 core seconds at tt and 1504 at sf, and fa_2 with the two non-unate cells brought the whole list at two corners to about 6,500 core seconds, 54 minutes on two cores for timing alone. A sample at sf of inv_1, nand3_1, mux2i_1 and xnor2_1 would lack inv_2 to inv_8, so no effort file would be written there and ``whet check sf_025C_1v80`` could not run.
     - high
     - CI builds the whole first list at the anchor and, at sf_025C_1v80, the inverter family with nand3_1, mux2i_1 and xnor2_1, in one ``whet batch`` so that the two corners share one pool of workers. signoff/hd_corners.toml judges that sample, and ``whet check sf_025C_1v80`` runs on its effort file. The extracted anchor is not built yet and stands on signoff/pending (build:corner:anchor-extracted).
     - The .ci/run of revisions 27caf10 and 093c0cb on two cores, whose stage times are in reports/ci-times.md beside a run of revision ef3ccfe, the one before the change, on the same machine. tests/whet.test (whet-batch-two-corners: one pool, one miss per corner; whet-batch-refused, whet-batch-bad-command), tests/flow.test (flow-jobs-order, flow-ordered-ties, flow-ordered-weightless).
   * - R3-3
     - fa_2 has nine timing groups, and at the 392 to 539 points per group measured on nand3_1, nor2_4 and a221oi_1 its session was estimated at 3,528 points or more, 36 minutes or more of one serial session at 0.62 s a point, against the plan's 25.
     - medium
     - Sessions start by their estimated cost, side-state pairs times the devices of the netlist, so fa_2's starts first. A centre is simulated only where the grid's second differences put its error at half of the refine bound or more, and a split goes into the axes of the timing group that missed alone. No bound changed. reports/refinement-splits.md gives where the splits went before the change and the points after it.
     - fa_2 at tt_025C_1v80 took 2324 points and 6215 transients for its tables at ef3ccfe, and 1795 points and 5169 transients with its effort passes at 78f6469 (reports/refinement-splits.md). Its sessions in the .ci/run of revisions 27caf10 and 093c0cb are in reports/ci-times.md. tests/table.test (table-13.1 to table-13.7, table-6.5, table-6.6, table-7.4), tests/refine.test.
   * - 30
     - The effort stage shared writable state with flow and ring. effort::ask handed ``::effort::live`` to flow::ask, which wrote into it with ``upvar #0``, effort's ring run added its costs to flow's through flow::sessions, effort::stage read ``$ring::values`` that ring::next had filled, and flow read ``$table::passes``, ``$table::arc_bound`` and others. Job names such as CELL@SPEC/KIND were built in flow and effort and split apart again.
     - medium
     - Every stage (flow::setup, flow::jobs, flow::gather, flow::libraries, effort::stage) takes the run dict and returns its own part, which flow::characterise merges. A job is a dict with its cell, spec, folder and state, and the pool calls its callback with that state and keeps what it returns, so a session's tables, effort work and ring values come back in its result. Settings that a test replaces travel in the run, and another namespace's values are read through its procedures.
     - tests/flow.test (flow-no-shared-state: a run through every stage changes no variable of the package's namespaces but the pool's and the cache's; flow-no-shared-reads: no file of lib/whet names another namespace's variable or uses ``upvar #0``; flow-stages-take-a-run). reports/refactor-identity.md: CI's two corners at revision 887f98b, from the cache of the CI run of 7810ee2, took all 320 passes from the cache and wrote the same libraries and effort files but for the revision and the time of writing.
   * - 31
     - Two Liberty readers could disagree about the same syntax. The kit's header reader dropped continuations before counting lines, so a garbled attribute after the driver waveform's continued rows was reported 7 lines early (line 66 for 73 in the kit's header). The reader of the written library went line by line and took the first capacitive_load_unit in the text, even one inside a comment. A pin group on one line or a capacitance without its colon was passed over without a word, and ``whet check`` then reported the pin as missing from the library rather than naming the line it could not read.
     - medium
     - One reader of Liberty syntax (groups, simple and complex attributes, quoted strings, comments, continuations) builds a tree of statements with their lines, and both the kit's header and the check of the written library read through it. An open group, an unterminated string or comment, a stray brace and a statement it can't read each fail with the file and line. Run beside revision 7810ee2, kit::header returned the same dict for the kit's tt_025C_1v80, ss_n40C_1v60 and ff_100C_1v95 files and the header fixtures, and liberty::pin_capacitances the same for a library written from tests/cases/liberty-library.tcl, tests/cases/check-synthetic.lib and both ring fixtures. The writer is unchanged.
     - tests/liberty.test (liberty-read-kit-header, -written, -written-header, -synthetic, -compact, -open, -open-one, -string, -garbled, -comment, -brace, -continued, -unit, and the existing liberty-pin-capacitances tests), tests/kit.test (kit-header-one-reader, which finds no Liberty procedure in kit, kit-header-garbled-line, -string, -open, -open-before-cell, and the existing kit-header tests).
   * - 32
     - check::effort was 202 lines of six checks and effort::stage 143 lines of six steps, and spec/whet.spec was located in two places and loaded three times in one run.
     - low
     - check::effort calls one procedure per check (check::unseen, check::transfer, check::reff, check::pins, check::ring, check::left_out), each adding its lines, count and misses, and since the third review takes them from the list of accuracy checks in check.tcl. effort::stage calls effort::ready, ring::stage, effort::outcome and effort_file::text, and effort::corner is split into effort::works and effort::figure. The command loads the specification once and passes its bounds in the run.
     - tests/effort.test (effort-check-steps: the steps' counts add up to the whole check's; effort-check-judged; effort-ready), tests/flow.test (flow-spec-once: a run with spec::load replaced by an error writes its libraries and effort stage; flow-spec-one-place: whet.spec is named only in bin/whet).
   * - 33
     - Two comments retold algorithms. The one above flow::next gave the order of a session's passes, and measure.tcl's gave the grammar of measure names, while the method gave neither.
     - low
     - doc/method.rst gives both as tables in section Sessions, one row per pass with what it runs and what it decides, and one row per measure kind with its name's form, its value and the pass that prints it.
     - tests/doc.test (doc-grammar-kinds: every kind that measure::kinds returns is a row of the grammar table; doc-grammar-forms: each row's form, filled in, reads back through measure::fields as its own kind).
   * - 34
     - About 40% of doc/method.rst was run logs (CI times of nine revisions, session tables, effort, transfer and ring figures, kit medians), and three figures named no run: the time-step trial, the side-state spread of a221oi_1 and the ff_n40C_1v95 probe.
     - medium
     - The method states the design and points to reports/, where each log is a short report naming the revision, command and machine arrangement of every figure, or saying plainly where one was not recorded. The three figures were run again at revision 7810ee2, the probe also at f63191f and e1f2fa0, by scripts committed beside their reports.
     - tests/doc.test (doc-method-no-revision and doc-revisions-found: the method names no revision; doc-reports-runs: every report names a revision and a command or test; doc-method-reports-exist and doc-report-paths-missing: every report that the method names exists). The runs of reports/timestep-trial.tcl and reports/ff-probe.sh on cores 4 and 5, and of reports/side-state-spread.tcl on the kept build of the CI run of 7810ee2, whose figures are in reports/timestep-trial.md, reports/side-state-spread.md and reports/ff-probe.md.
   * - 35
     - A read-only build folder was found only at the library write, after the simulation, and with the whole tree read-only the only message was about build/times, so the misses and their cause were lost.
     - medium
     - Before the first session, the run makes every folder it writes (the cache, the run folders of each spec, the library and effort folders, build/times and build/locks) and writes a file in each, because root ignores permission bits. A library that can't be written is a miss of its corner, and a times file that can't be written is reported after the misses, which stay.
     - tests/flow.test (flow-unwritable-folder and flow-unwritable-cache: a file in place of the folder is named before any session; flow-record-keeps-misses: the times folder taken away during the runs leaves the misses and the written library, and the failure is reported).
   * - 36
     - Two runs of one corner started together both simulated every pass into one run folder and one log, and the last rename won.
     - medium
     - Each run takes build/locks/SPEC.VIEW.lock for every spec it runs, made by a hard link to a file that already holds its process id, so no other run reads it empty, and releases it when it ends, also on an error. A lock held by a live process refuses the second run with the holder's process id, a lock whose process has ended is cleared with a line naming it, and a lock that holds no process id is refused, naming the file.
     - tests/flow.test (flow-lock-held, flow-lock-stale, flow-lock-garbled, flow-lock-released, and since the third review flow-lock-not-whet, flow-lock-other-host and flow-lock-written).
   * - 37
     - ``supplies 0.001`` was taken as tt_025C_0v00 and simulated, and its failure was blamed on the cell's function with a pending row offered. A supply between two 10 mV steps (1.805) was rounded into its name.
     - medium
     - corner::read refuses, with the spec's file and line, a supply that is not a whole number of 10 mV, one above 9.99 V, which the name's single digit of volts can't carry, and one below 0.09 V. That bound is the lowest supply at which inv_1, the simplest cell, switches (a gain magnitude above 1 and the output within 10% of each rail) at any of the five processes at -40, 25 and 125 C. It comes from reports/lowest-supply.md, where ss at 125 C switches at 0.09 V and not at 0.08 V. A bad spec is listed by ``whet corners`` with that error and refused by ``whet characterise`` before any run.
     - tests/corner.test (corner-read-supply-tiny, -below, -bound, -between, -high, -exponent, corner-find-low-supply), tests/whet.test (whet-characterise-low-supply), tests/lowest_supply.test (the switching rule just inside and past each limit, a garbled or missing curve, and a second simulation of ss at 125 C at 0.09 and 0.08 V with ngspice's own measures).
   * - 38
     - ``-jobs 0x1`` and ``-jobs " 1"`` were taken as one job, since ``string is integer`` reads hexadecimal and allows spaces.
     - low
     - -jobs takes decimal digits only, read with ``scan`` so that 010 is ten and not octal, and a count below one is refused.
     - tests/whet.test (whet-characterise-jobs-digits: 0x1, " 1", "1 ", +1, 1.0 and 0 refused before any run; whet-characterise-jobs-two: 2 taken).
   * - 39
     - A cache entry that was removed was simulated again without a line of its own, and an interrupt ended the run with nothing printed.
     - low
     - The cache appends every key it stores to a ledger, and a pass whose entry is absent but listed there prints one line before it is simulated again. A ledger line that is not a key, or a last line without its line end, fails the session that looks it up, naming the ledger and line (since the third review, the ledgers are one per writer and a garbled line stops the run, rows R4-2 and R4-11). bin/whet begins with a shell header, so that run as bin/whet a shell starts tclsh on the same file as a child, passes SIGINT, SIGTERM and SIGHUP on to it, and prints one line and exits with the child's status when a signal ends it. ``tclsh bin/whet`` reads the header as a comment.
     - tests/run.test (run-session-gone: one line for pass 2 of three, run-session-gone-never, run-session-ledger-garbled), tests/cache.test (cache-store-not-digest, cache-ledger-stored, -none, -read-on, -begin, -seeded, -garbled, -garbled-every-look, -cut), tests/whet.test (whet-interrupt: SIGINT to the whet process, whet-interrupt-shell: SIGINT to the shell alone, each ending with the one line and status 130). A Ctrl-C typed at a terminal, through a pseudo-terminal made by ``script -qfec``, was tried once and gave the same line and status 130.

   * - 40
     - ``whet pending`` took any two words as a row, and took rows naming an accuracy check in the project's own keys (miss:case:kit-median, miss:case:unseen-points, miss:path:opensta, miss:effort:unseen) with exit 0.
     - high
     - Rows R4-1, R4-6 and R4-7.
     - tests/pending.test (pending-forms, pending-accuracy-spellings, pending-command-accuracy).
   * - 41
     - A garbled line in build/cache/ledger was silent while every entry was present. With one entry also gone, the cell failed as a model miss (exit 3, a hd_corners:liberty row offered), and the run then deleted the good library of an earlier run.
     - high
     - Rows R4-2 and R4-11.
     - tests/flow.test (flow-ledger-garbled: inv_1 run twice with every entry present, the second run refused with the ledger's line and the library's bytes unchanged), tests/whet.test (whet-ledger-garbled: status 1 before any session, the earlier library unchanged).
   * - 42
     - corners/tt_080C_1v80.corner holding ss, 100 C and 1.50 V ran without a word and wrote sky130_fd_sc_hd__ss_100C_1v50.lib.
     - medium
     - Row R4-3.
     - tests/corner.test (corner-read-name-mismatch), tests/whet.test (whet-characterise-misnamed).
   * - 43
     - ``-jobs 99999999999999999999`` passed the option check, because ``scan %lld`` took it.
     - low
     - -jobs takes at most 2147483647 workers, refused past it with a message of its own before the kit stage.
     - tests/whet.test (whet-characterise-jobs-huge, whet-characterise-jobs-limit: 2147483647 taken, 2147483648 refused).
   * - 44
     - ``whet`` with no arguments printed the usage and exited 0, and words after ``whet pending`` or ``whet corners`` were ignored.
     - low
     - ``whet`` alone prints the usage on standard error and exits 2, ``whet help`` prints it and exits 0, and a word after corners or pending is refused with the usage.
     - tests/whet.test (whet-bare, whet-help, whet-corners-extra, whet-pending-extra).
   * - 45
     - ``whet check NAME`` and ``whet report NAME`` for a name that is no corner failed later, with a missing-file message.
     - low
     - A name that the kit does not ship goes through the same lookup as ``whet characterise``, which names the specs and corners there are, and a spec name is refused naming its corners.
     - tests/whet.test (whet-check-unknown, whet-check-spec, whet-check-spec-corner), tests/report.test (report-command-unknown, report-command-spec).
   * - 46
     - ``-cells sky130_fd_sc_hdll__inv_1`` was named sky130_fd_sc_hd__sky130_fd_sc_hdll__inv_1 in its error.
     - low
     - Every word of -cells is checked against the cell table before any run, and a cell of another library or one the table lacks is refused naming the word as typed.
     - tests/whet.test (whet-characterise-cells-other-library, whet-characterise-cells-unknown).
   * - 47
     - ``whet report`` on a corner whose library held some classes failed with "class X has no entry".
     - low
     - The report gives the classes that a source holds and names the classes of the cell table that it lacks; a source with no class at all still fails.
     - tests/report.test (report-kit-partial, report-ngspice-partial, report-block-lacking, report-command-partial, report-kit-empty, report-command-empty).
   * - 48
     - A lock naming a live process that was no whet run refused every later run of its spec, and a run ended by a signal left its lock behind.
     - medium
     - A lock whose process is alive but runs no bin/whet by its /proc command line is cleared with a line, as an ended one is. bin/whet's shell removes the locks that name its child and this host when a signal ends the child.
     - tests/flow.test (flow-lock-not-whet, flow-lock-held with a stand-in whose command line runs bin/whet, flow-whet-run), tests/whet.test (whet-lock-not-whet, whet-lock-held with a live bin/whet run, and the lock gone after whet-interrupt, whet-interrupt-shell, whet-terminate, whet-terminate-whet and whet-hangup).
   * - 49
     - SIGTERM printed the shell's own "Terminated" before the one line that the README promises.
     - low
     - The shell waits for its child with its own messages sent to /dev/null.
     - tests/whet.test (whet-terminate, whet-terminate-whet: status 143 and the one line alone; whet-hangup: status 129).
   * - 50
     - A library that could not be written (a Liberty header unit that can't be read, a table check that fails) ended the run with status 3 and "0 cells missing", as if a cell had missed.
     - medium
     - A library or effort file that can't be written fails the run with status 1 and replaces no output, and the misses printed before it stay. A corner left without a library is counted as a corner, not as a cell.
     - tests/flow.test (flow-library-unwritable, flow-effort-unwritable, flow-record-keeps-misses), tests/whet.test (whet-characterise-no-cell).
   * - 51
     - A mutation score of the post-processing code (ten one-line mutants drawn at random, each rebuilt from the cache and judged by ``whet check``, signoff and the unit tests) caught eight of the nine that change an output. The survivor wrote the ring's swing_v a billion times too small, and nothing read it back.
     - medium
     - Every field of the effort file goes through the writer and the reader in a test, against a table of all its leaves in the file's units, each value with digits of its own so that a slip of a power of ten reads as another value, and a leaf that the table does not list fails as well.
     - tests/effort.test (effort-file-every-field and effort-file-leaves-named on tests/cases/effort-fields.tcl, 271 leaves; effort-json-leaves, effort-json-leaves-garbled). Mutants made in a scratch copy and not committed, swing_v scaled by 1e-9, the delays of the fit points written in seconds and h_max written from h_min, each failed effort-file-every-field.
   * - R4-1
     - ``whet pending`` took any two words as a row, and only CONFIG:arcs, CONFIG:reference and check: keys failed, so CI's promise that an accuracy check on the list fails the run held for those keys alone.
     - high
     - Four key forms, anything else refused with its file and line; the accuracy checks listed once in lib/whet/check.tcl beside whet check's own, each marked built or not with the words a row could name it by; a miss:case row names a test file and cases that exist and run only as listed misses.
     - tests/pending.test (pending-forms, pending-forms-message, pending-accuracy-spellings, pending-accuracy-every-word, pending-good, pending-cases, pending-cases-read, pending-project, pending-project-command).
   * - R4-2
     - A garbled ledger line with one entry gone failed the cell as a model miss, and the run then deleted the good library of an earlier run.
     - high
     - Every ledger is read whole when a pool of sessions starts, and a garbled line stops the run before any session. A fault of Whet's own files (ledger, cache entry that can't be written, run folder, ngspice that can't be started) stops every session, whose cached passes stay, and ends the run with status 1. The libraries and effort files are renamed into place only once every one is whole.
     - tests/cache.test (cache-ledger-begin, cache-ledger-garbled, cache-ledger-garbled-code, cache-ledger-garbled-every-look, cache-ledger-cut), tests/run.test (run-session-ledger-garbled, run-session-no-folder, run-session-no-log, run-session-no-cache, run-session-fault-stops), tests/flow.test (flow-ledger-garbled, flow-effort-fault), tests/whet.test (whet-ledger-garbled).
   * - R4-3
     - A spec's file name and its contents could give two corner names.
     - medium
     - A spec's file name must be the corner name from its contents, PROCESS_TEMPC_SUPPLY, or PROCESS_TEMPC for a spec of several supplies, and a mismatch is refused naming both, after every check of the contents.
     - tests/corner.test (corner-read-name-mismatch, corner-read-name-forms, corner-read-name-good, corner-read-name-after-content, corner-find-misnamed), tests/whet.test (whet-characterise-misnamed, whet-corners-bad).
   * - R4-4
     - tt at 1.79 V was refused as "shipped as ...tt_025C_1v80.lib", because the duplicate rule took 10 mV and 0.5 C as an inclusive tolerance.
     - low
     - A spec duplicates a shipped corner only when process, whole degrees and whole 10 mV are all equal.
     - tests/corner.test (corner-duplicate-rule: 1.80 V at 25 C a duplicate, 1.79 V at 25 C and 1.80 V at 26 C new, corner-duplicate-steps, corner-duplicate-float), tests/whet.test (whet-corners-duplicate-rule, whet-characterise-duplicate-rule).
   * - R4-5
     - A cell session's pass sequence lived in flow and effort, which called each other and read each other's dict keys; every block writer had a twin listing the names it prints; a key-file reader, number checks, header keys, the load unit reader and the whole-file write were each written three or more times; Whet's control, report and cache namespaces were also tcllib packages.
     - medium
     - passes owns the pass sequence as a table of steps and the session state, which flow and effort read through its procedures; each block writer returns its text and the names it prints together; one key-file reader and one whole-file write (files), one set of number checks (numbers), one list of header keys and one load unit reader (liberty); bin/whet declares each command once; every namespace sits under ::whet:: with namespace path ::whet, no two namespaces call each other and no procedure is over 60 lines (reports/structure-counts.md).
     - reports/refactor-identity.md: CI's two corners at revision 4daaf6c, from the cache of the CI run of 8fd9ac5, took all 368 passes from the cache and wrote the same libraries and effort files but for the revision and the time of writing, and printed the same lines as 8fd9ac5. tests/passes.test (passes-steps-procedures, passes-step-unknown, passes-next-unknown-step, passes-state-lacking), tests/deck.test (deck-block-printed), tests/transfer.test (transfer-block-printed), tests/files.test, tests/numbers.test, tests/whet.test (whet-usage-declared, whet-usage-readme and the refusals of the command table), tests/namespaces.test (namespaces-under-whet, namespaces-tcllib, namespaces-calls-inside), tests/structure.test.
   * - R4-6
     - A first wording failed CI on any row naming an accuracy check, which would have failed build:effort:chains and build:path:opensta, parts not built yet, and a rule reading a row's words passed miss:case:effort-real-gate-fall, which names no check.
     - high
     - A build: row may name a check only while it is not built; a miss row may never name a gate's figure; each listedMiss case declares the figure it measures as ``# figure: NAME`` on the line above it, and a case declaring a gate's own figure, none or an unknown one is refused.
     - tests/pending.test (pending-built: build:effort:unseen and the other built checks refused, build:effort:chains and build:path:opensta taken; pending-gate-figure, pending-undeclared, pending-unknown-figure, pending-checks).
   * - R4-7
     - The key of a cell left out of a library was written CONFIG:liberty:CELL/present, while signoff's item is NAME:liberty:CELL/CORNER/present, so the row that signoff matches would have been refused.
     - high
     - signoff's own forms NAME:liberty:CELL/CORNER/present and NAME:liberty:CORNER/present, NAME a configuration under signoff/; miss:cell:CELL/CORNER/VIEW for a cell left out of an effort file, also in ``whet check`` and in the row that the command offers.
     - tests/pending.test (pending-good, pending-configurations, pending-cell-key), tests/effort.test (effort-check-left-out, effort-check-no-view), tests/whet.test (whet-check-left-out, whet-check-left-out-listed). signoff matches the liberty forms in CI's hd_anchor and hd_corners runs.
   * - R4-10
     - The lock lets the project's list drop and narrow rows but add none, so turning the review2 rows into new build: rows would fail signoff's lock check.
     - medium
     - review2-effort-keys is folded into the reason of build:effort:chains and its row dropped; review2-release-signoff keeps its row, whose test is written now as a listed miss.
     - tests/release.test (release-pending-refused, figure release, run with -constraints listedMiss), and ``signoff lock`` in CI's signoff runs.
   * - R4-11
     - With build/cache on a file system that several machines share, appends to one ledger could interleave, and a lock's process id was judged against this host's process table.
     - medium
     - One ledger per writer, build/cache/ledger.d/HOST.PID, read as their union; every lock holds its process id and host, and a lock of another host is refused naming it and never cleared here.
     - tests/cache.test (cache-ledger-union, cache-ledger-own, cache-ledger-not-seeded, cache-ledger-garbled-one-of-two), tests/whet.test (whet-ledger-garbled-one-of-two), tests/flow.test (flow-lock-other-host, flow-lock-written), tests/whet.test (whet-lock-other-host).
   * - R4-12
     - A kit-style name cannot say 24.5 C, so tt at 24.5 C and 1.80 V would be named tt_025C_1v80, the shipped name.
     - low
     - Temperatures are whole degrees and supplies whole 10 mV, the resolution of the name, refused otherwise with the spec's file and line.
     - tests/corner.test (corner-read-temperature-fraction, corner-read-temperature-huge, corner-read-temperature-whole, corner-name-between), tests/whet.test (whet-characterise-temperature-fraction).
   * - R4-13
     - A signal after a corner's library was written and before its effort file left the two files from different runs.
     - low
     - Every output of a run is written beside its place first and renamed into place only once all are whole.
     - tests/flow.test (flow-publish-signal, which applies tests/faults/signal_between_outputs.patch to a copy of lib/ so that the writer sends itself SIGTERM between a corner's library and its effort file, and finds the earlier pair; flow-publish-pair, flow-publish-unwritable, flow-publish-folder), tests/faults.test (faults-test-patches).
   * - R4-14
     - Least-squares effort lines ran 3.5 ps above h = 1 (bound 2 ps).
     - high
     - Lines of least worst share; h = 2 to 8 where 1 to 8 strays past 0.9.
     - effort-fit-* cases; unseen h beside each end.
