Design review
=============

The architecture was reviewed before any design work, and the first eight rows below are that review's findings. Rows R2-1 and R2-2 come from a second review of the plan, made by reading it, with nothing simulated. Rows 9 to 13 come from the review of the live-session change, whose reviewer ran small ngspice experiments on the code of revision f63191f. Each row names the test or run that covers it, or the part that will carry it when that part is built. A part that is not built yet has a row on signoff/pending.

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
     - Not built yet. The ring check at N = 11 and N = 31 (ring.tcl) will carry it, at the anchor and at every new corner. Pending: build:effort:ring.
   * - 2
     - Pin A of inv_1: charge over swing gives 2.06 fF, AC at one bias gives 1.59 to 3.02 fF, so a 10% comparison of the two fails on a clean build.
     - high
     - The second measurement is the AC input capacitance integrated along the DC transfer sweep and divided by the supply. AC at one bias is a diagnostic only.
     - Charge over swing is built: tests/accuracy.test (accuracy-capacitance) and signoff's capacitance item (2.055 fF against 2.054 to 2.056 fF in signoff's own run). The second measurement comes with the effort stage. Pending: build:fault:mux2i_select_capacitance.
   * - 3
     - Four corner-views of the first list took an estimated 74 to 80 minutes on two cores against 60.
     - high
     - Probes of the side states, the full grid only for the slowest ones, and a CI sample of four cells at the new corner and at the extracted anchor.
     - Every stage of .ci/run and of ``whet characterise`` prints its time (``ci stage`` and ``stage`` lines). The cost per cell is in doc/method.rst with the run that measured it.
   * - 4
     - A session without cleanup grew about 2.6 MB a point, so 2,000 transients reached about 5 GB.
     - high
     - Each point saves only the input and output nodes and ends with ``destroy all``.
     - tests/accuracy.test (accuracy-memory) runs 85 points of inv_1, reads ngspice's own size after sizing and at the end, and bounds both the peak and the size carried to 2,000 points by 300 MB.
   * - 5
     - signoff's own extraction and Whet's Magic extraction differ, and drain and source geometry alone moves inv_1 by 8.5 to 10.9%.
     - medium
     - Whet extracts with its own Magic script and the extracted configuration names those netlists.
     - Not built yet. ``whet extract`` and signoff/hd_extracted.toml will carry it. Pending: build:corner:anchor-extracted.
   * - 6
     - A spec with supplies 1.60 and 1.80 wrote one library name for both, and the duplicate rule saw one supply.
     - medium
     - A spec expands into one corner per supply, named in the kit's style, and every file and check is keyed by the expanded name.
     - tests/corner.test: corner-expand-multi, corner-duplicate-among-new. tests/whet.test: a spec with 1.40 and 1.80 V at tt, 25 C is refused naming sky130_fd_sc_hd__tt_025C_1v80.lib.
   * - 7
     - The cache key left out the files that the selected .lib section includes, so a changed model file left a stale entry.
     - medium
     - The key covers every file of the selected section, following .lib and .include recursively.
     - tests/cache.test: cache-key-nested, cache-key-other-section, cache-truncated.
   * - 8
     - inv_1 cell_fall at 0.5 fF interpolated 1.8 ps away from its centre run in the last slew interval, and an interval past the bound kept its cell.
     - medium
     - Up to three refinement passes, and an arc still past 5% or 2 ps after them takes its cell out of the written library.
     - tests/table.test (table-6.1 to table-6.3 just past and just inside the half bound, interpolation off the grid and in the last interval), tests/refine.test (a cell still past the bound after three passes is left out with its error), and the runs recorded in doc/method.rst.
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
