# Whet

Whet re-characterises sky130_fd_sc_hd combinational cells at process, voltage and temperature corners that the kit does not ship. For each corner it writes a Liberty file that OpenSTA and Yosys read, with NLDM delay and transition tables, pin capacitances, functions and timing senses, a non-unate arc written as the kit writes it (one positive_unate and one negative_unate timing group for the pin pair, each with the slowest side state of its sense), and every number in it comes from Whet's own ngspice runs on the kit's netlists. Beside each library it writes a logical-effort file with tau, p_inv, gamma, and g and p of every input, output, sense, side state and output edge, fitted from its own runs and checked against direct runs at unseen loads, the noise margins of every input, and the inv_1 ring predicted from its own tables. Whet is a Tcl 8.6 package driven by the command `bin/whet`.

## Set-up

The machine needs Tcl 8.6 with tcllib and its compiled accelerators (Debian packages `tcl`, `tcllib` and `tcllib-critcl`), ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `.ci/run` installs the Debian packages when they are missing.

Characterise what CI characterises, the whole first list at the anchor and the sample at the default new corner, sf_025C_1v80, in one pool of workers (its time on two cores is in reports/ci-times.md):

    ./bin/whet batch "anchor tt_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8,nand3_1,nor2_4,a221oi_1,mux2i_1,xnor2_1,fa_2" \
        "characterise sf_025C_1v80 -cells inv_1,inv_2,inv_4,inv_6,inv_8,nand3_1,mux2i_1,xnor2_1"

Run the tests:

    tclsh tests/all.tcl

The runner runs as many test files at once as the machine has cores (`-jobs N` sets another count), the longest first. Each file runs in a tclsh of its own, with its own temporary folder under build/tests, which is also its HOME, and its output is printed whole when it ends. tcltest options such as `-constraints listedMiss`, `-file` and `-match` are passed on to every file. A file that exits with an error or without a totals line that parses counts as one failure, and the run fails when any case or file fails or nothing passes.

## Commands

| command | action |
|---|---|
| `whet corners` | lists the kit's shipped corners and the corner specs in corners/, marking duplicates and extrapolations; a spec that can't be read is listed with its error, and the command then exits 1 |
| `whet characterise CORNER [-cells LIST] [-jobs N]` | characterises a spec or one of its expanded corners and writes build/lib/VIEW/sky130_fd_sc_hd__CORNER.lib, VIEW being the spec's view key |
| `whet anchor CORNER [-cells LIST] [-view plain\|extracted] [-jobs N]` | the same at a corner the kit ships, written under build/anchor and never released |
| `whet batch COMMAND ... [-jobs N]` | runs several `anchor` and `characterise` commands, each given as one word, in one pool of workers, the costliest sessions first; each writes its own outputs as it would alone, and the batch exits with the worst status of its commands |
| `whet check CORNER [-view plain\|extracted]` | the project's own accuracy checks of the corner's effort file (unseen h inside each record's fit range, R_eff, second pin capacitance, noise margins against ngspice's own measures, the inv_1 rings), each figure printed against its bound in spec/whet.spec; fails on a miss or on a cell left out of the file that signoff/pending does not name |
| `whet report CORNER [-view plain\|extracted]` | prints signoff's errors for the corner as histograms per cell class and table kind, against the kit's tables at a shipped corner and against signoff's own ngspice runs at every corner, with the median and 90th percentile of each class and the furthest class (doc/method.rst, section Error histograms) |
| `whet pending` | prints signoff/pending and fails, naming the file and line, on a row of none of the project's key forms, a pattern row, a row that names an accuracy check, and a listed miss whose test case is missing, runs outside the listedMiss constraint or declares no figure or a gate's own (doc/method.rst, section Pending list) |

CORNER is a spec name from corners/ (every supply of the spec) or one expanded corner name, and `whet check` and `whet report` take one corner, shipped or expanded from a spec, refusing any other name as `whet characterise` does. Cells are given by short or full name, and leaving `-cells` out runs the whole table in cells/sky130_fd_sc_hd.cells. An empty list, a cell named twice, a cell of another library and a cell that the table lacks are refused, naming the word as it was typed. `-jobs` takes a count from 1 to 2147483647 in decimal digits only (0x1, +1, 1.0 and a count with spaces are refused), and leaving it out uses the core count. `whet` alone prints the usage on standard error and exits 2, and `whet corners` and `whet pending` take no further words. The view of a new corner is its spec's view key, so `whet characterise` takes no `-view`. A command of a batch takes no `-jobs` of its own, and a batch that names a corner spec twice, a command that is not `anchor` or `characterise`, or a command that is not a list of words is refused before any run. Sessions start in order of their estimated cost, side-state pairs times the devices of the cell's netlist (576 for fa_2, 210 for a221oi_1, 2 for inv_1), so that the longest session, which sets a run's length, starts first. Each cell and corner spec has one live ngspice session on one thread, which loads the models once and takes every pass of that cell: its tables and, when the run holds the inverter family, its effort passes, with an inv_1 of its own that finds the FO4 slew. Only the inv_1 ring runs in a session of its own. Every timing point runs one transient per input edge, each from the DC operating point. A run that was stopped resumes at the first pass that is not in build/cache. Each run appends every key it stores to a ledger of its own, build/cache/ledger.d/HOST.PID, so that runs on several machines can share the cache, and reads all the ledgers whole when it starts. A pass whose entry was stored and has since been removed gets a line of its own before it is simulated again, and a ledger line that is not a key stops the run before any session, naming the ledger and line. Run as `bin/whet`, a shell starts tclsh on the same file as a child and passes SIGINT, SIGTERM and SIGHUP on to it, and a run ended by a signal prints one line naming the signal, releases the locks it held and exits with the child's status (130 for SIGINT, 143 for SIGTERM, 129 for SIGHUP). `tclsh bin/whet` runs the same commands without that line, and a lock it leaves is cleared by the next run. A spec's file name must be the corner name that its contents give, PROCESS_TEMPC_SUPPLY (sf_025C_1v80), or PROCESS_TEMPC for a spec of several supplies (tt_025C), and temperatures are whole degrees, so that a name always gives back its values. A spec whose corner equals a shipped one in process, temperature and supply is refused with the name of the shipped file, and tt at 1.79 V or at 26 C is a new corner. A supply that a corner name can't carry exactly (not a whole number of 10 mV, or above 9.99 V) or that lies below 0.09 V, the lowest at which inv_1 switches at any process at -40, 25 or 125 C (reports/lowest-supply.md), is refused before any run with the spec's file and line. A temperature outside -40 to 125 C is announced as an extrapolation before the first run and noted in the library's comment. A spec in corners/ that can't be read, or that gives the same corner name as another, is skipped with a one-line notice, and asking for it fails with its error.

Once the libraries are written, a corner whose library holds the inverter family (inv_1, inv_2, inv_4, inv_6 and inv_8) gets its logical-effort file, build/effort/VIEW/CORNER.json (under build/anchor for `whet anchor`), with the run that made it. A session that fails in its effort passes keeps its cell in the library and leaves it out of the effort file. doc/method.rst describes the fits and checks.

`whet characterise` and `whet anchor` exit 0 when every cell is written. A cell that misses is left out of its library, or of its effort file, the rest is written, each miss is printed on standard error with its error, and the command exits 3. A corner that writes no cell removes its old library, so that no stale file is judged. Any other failure exits 1. A fault of Whet's own files (the cache, its ledgers, a run folder, a lock) and a library or effort file that can't be written are never a cell's miss, and they end the run with status 1. Every library and effort file of a run is written beside its place and renamed into place only once all of them are whole, so a run that ends with status 1 or by a signal leaves the libraries and effort files of the run before it as they were.

Before its first session a run makes every folder it writes (build/cache, build/runs/SPEC/VIEW, the library and effort folders, build/times and build/locks) and writes a file in each, and it stops with the name of the first that it can't write. Each run holds build/locks/SPEC.VIEW.lock, with its process id and host, for every corner spec it runs. A second run of the same spec and view is refused with the holder's process id while the holder is a live whet run on this host. A lock whose process has ended, or whose process runs no bin/whet by its command line, is cleared with a line that says so, and a lock of another host is refused naming that host, because this host's process table can't judge it. A times file that can't be written fails the run after the misses, which are printed in full, and no output is replaced.

## Sign-off

`signoff run signoff/hd_anchor.toml` and `signoff run signoff/hd_corners.toml` judge the written libraries against fresh ngspice runs and, at the anchor, against the kit's own tables. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every part of the specification not built yet and every miss with its measured error. The anchor's configuration also plants the faults in tests/faults in a copy of the project: effort_fit_swapped, unity_gain_half and mux2i_select_capacitance must fail `whet check`, and delay_from_10pct, rebuilt on inv_1 and nand3_1, must fail signoff's arcs check. `signoff` is a tool that the project needs and does not carry. `whet check` covers the effort figures, which signoff does not judge, and CI runs it at both corners. CI then prints `whet report` of both corners.

CI characterises the whole first list, fa_2 with its two outputs among it, at the anchor, and the architecture's sample at sf_025C_1v80: the inverter family, which the effort file needs, nand3_1, mux2i_1 and xnor2_1. signoff/hd_anchor.toml and signoff/hd_corners.toml judge those cells. nor2_4, a221oi_1 and fa_2 at sf_025C_1v80, and the whole list at every other corner, are characterised by `whet characterise` outside CI.

## Layout

| path | content |
|---|---|
| bin/whet | the command |
| lib/whet/ | the package, one file per stage |
| decks/ | the ngspice deck template |
| corners/, cells/ | corner specs and the cell table |
| spec/whet.spec | the specification's bounds (locked) |
| signoff/ | sign-off configurations, locked limits, the pending list |
| tests/ | tcltest files, with inputs written here in tests/cases, files taken from the kit in tests/fixtures and the planted faults in tests/faults |
| doc/ | the method and the design review table |
| reports/ | the figures of runs, small Liberty samples and the scripts that made them, each naming its run |
