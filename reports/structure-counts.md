# Structure counts before and after issue 24

Issue 24 repairs the structure of lib/whet and bin/whet without moving a figure, and its closing note gives three counts before and after the change. They are made by `tclsh reports/structure-counts.tcl TREE`, which reads TREE/lib/whet/*.tcl and TREE/bin/whet and prints each count with the list behind it. The before column was made on a fresh clone checked out at revision 8fd9ac5 (`tclsh reports/structure-counts.tcl /tmp/before-tree`), and the after column on the working tree of the change that closes the issue, whose lib/whet and bin/whet are those of revision 4daaf6c. The script reads source text only, so the machine does not matter, and a run takes about half a second.

| count | before (8fd9ac5) | after |
|---|---|---|
| procedures over 60 lines | 20 | 0 |
| cross-namespace dict reads | 512 | 487 |
| bidirectional namespace pairs | 5 | 0 |
| files read | 22 | 25 |
| procedures | 398 | 488 |
| namespaces | 20 | 24 |

The pairs went because each call that went up a layer moved: the run's build paths to files, the slowest FO4 settling to ring, the effort file's fit range and worst unseen point to effort_file, the miss key of a cell left out of an effort file to check, the pass sequence to passes, and the library's part writing to files. The dict reads fell by less. The reads of the session state (store, probes, axes, effort) went into passes, which owns that state, but the records that one stage builds and the next reads (the deck session, the cell table, the library cell, the effort outcome and the parsed effort file) are still read by their keys, and most of the 487 are those.

## What is counted

A procedure's length is the count of lines from its `proc` line to the line that holds its closing brace, both included. The end of every command is found by `info complete`, so a procedure of exactly 60 lines is not counted and one of 61 is.

A cross-namespace dict read is a `dict get`, `dict exists` or `dict with` in a procedure whose first key is a plain word, one without `$`, brackets, braces, quotes or a backslash. `dict with` counts only when a key stands before its body. The read counts when no code of the reading procedure's own namespace writes that literal key and code of another namespace does. A key is written by `dict set`, `dict lappend`, `dict incr` or `dict append` (the first key after the variable), or by standing at a key place of `dict create` or `dict replace`, in a procedure or in the namespace's own script. `dict merge` counts through the `dict create` inside it. Only the first key of a path counts, on both sides.

This is a heuristic on literal keys, and it has these known blind spots:

- A key built from a variable (`dict get $entry $key`) is neither a read nor a write.
- A dict written as a list literal (`{a 1 b 2}`), or built by parsing, `list`, `lappend` or `dict update`, writes no key.
- `dict for`, `dict keys`, `dict values` and `dict update` read no key.
- A key that the reader's own namespace writes into another dict hides the read. `dict get $entry session` in effort is not counted, because effort also writes a key named session.
- Common words (pass, error, supplies) are written in many namespaces, and a read of one counts wherever its reader's own namespace does not write it.

A bidirectional namespace pair is two namespaces A and B where a procedure of A holds a word B::x and a procedure of B a word A::y. Every line of a procedure but its comment lines is read, so a callback in a string (`next flow::next`) counts as a call. The Whet namespaces are those that a `namespace eval` or a qualified `proc` name of the tree defines. Every name loses a leading `::`, and then a leading `whet::` where a namespace is left after it, so `::whet::table::key`, `whet::table::key`, `::table::key` and `table::key` are all table's, and a tree with its namespaces under ::whet:: counts as the one before. The global namespace, written `::`, holds the procedures of bin/whet. It takes part in the dict reads and not in the pairs.

tests/structure.test runs the script on a stand-in tree in tests/cases/structure-tree, whose three counts were worked out by hand, and on a missing tree, a file that can't be read and a command left open, each of which must fail.

## Procedures over 60 lines

| procedure | lines | first line |
|---|---|---|
| corner::read | 124 | lib/whet/corner.tcl:11 |
| liberty::check_cell | 98 | lib/whet/liberty.tcl:319 |
| liberty::parse | 95 | lib/whet/liberty.tcl:641 |
| ::main | 89 | bin/whet:325 |
| ::options | 88 | bin/whet:35 |
| effort::next | 87 | lib/whet/effort.tcl:340 |
| liberty::header_lines | 87 | lib/whet/liberty.tcl:54 |
| cell::load | 86 | lib/whet/cell.tcl:11 |
| liberty::check | 84 | lib/whet/liberty.tcl:234 |
| ring::block | 78 | lib/whet/ring.tcl:218 |
| transfer::analyse | 78 | lib/whet/transfer.tcl:31 |
| control::edge | 73 | lib/whet/control.tcl:96 |
| effort_file::text | 73 | lib/whet/effort_file.tcl:172 |
| measure::fields | 70 | lib/whet/measure.tcl:161 |
| control::block | 68 | lib/whet/control.tcl:295 |
| kit::model_walk | 68 | lib/whet/kit.tcl:328 |
| effort::fit | 65 | lib/whet/effort.tcl:15 |
| run::advance | 62 | lib/whet/run.tcl:89 |
| effort::fo4_next | 61 | lib/whet/effort.tcl:434 |
| report::ngspice | 61 | lib/whet/report.tcl:98 |

check::unseen has exactly 60 lines and is not counted.

## Cross-namespace dict reads by namespace

Each row gives a reading namespace, its reads, and the namespaces that write the keys it reads. A read of a key that several other namespaces write counts once in the reads column and once for each of those namespaces, so a row's writers add up to more than its reads. The script prints every read with its key, writers, file and line.

| reading namespace | reads | reads by writing namespace |
|---|---|---|
| :: | 12 | flow 8, check 5, effort 3, report 2, table 2, corner 1, kit 1, ring 1, run 1 |
| check | 49 | effort 47, ring 21, flow 15, transfer 12, run 11, table 7, :: 4, corner 3, deck 3 |
| control | 101 | effort 58, cell 56, deck 50, ring 31, table 25, check 23, flow 19, measure 18, run 12, corner 8, transfer 5, effort_file 3 |
| deck | 4 | kit 3, :: 1, corner 1, flow 1, ring 1 |
| effort | 34 | flow 19, corner 13, ring 13, :: 12, deck 5, table 3, liberty 2, transfer 2, cell 1 |
| effort_file | 117 | effort 111, ring 33, check 27, table 21, flow 16, cell 14, measure 13, :: 11, corner 8, deck 8, run 8, transfer 3 |
| flow | 51 | :: 23, effort 14, table 14, kit 12, ring 9, deck 5, corner 4, run 4, measure 2, cell 1 |
| liberty | 74 | table 43, kit 25, effort 18, :: 16, flow 16, ring 13, corner 11, deck 9, cell 3, check 3, measure 3, run 2 |
| pending | 2 | :: 1, kit 1 |
| report | 4 | :: 4, corner 1, flow 1 |
| ring | 14 | kit 6, table 6, :: 4, corner 3, flow 3, deck 1, effort 1, run 1 |
| run | 10 | flow 10, ring 10, :: 2, corner 2, effort 2 |
| table | 30 | effort 18, deck 17, cell 14, ring 13, flow 12, check 11, effort_file 7, measure 6, corner 2, run 1 |
| transfer | 10 | effort 9, cell 8, ring 8, check 7, measure 6, run 3, table 3, deck 2, flow 2, corner 1, effort_file 1 |

## Bidirectional namespace pairs

| pair | calls of the first into the second | calls of the second into the first |
|---|---|---|
| check, pending | 1 (check::left_out to pending::cell_key) | 4 (pending::row, pending::names and pending::declaration to check::figures) |
| effort, effort_file | 1 (effort::stage to effort_file::text) | 3 (effort_file::text to effort::worst, effort_file::read to effort::range) |
| effort, flow | 4 (effort::ask to flow::request, effort::stage to flow::relative, effort::folder to flow::path) | 6 (flow::effort to effort::stage and effort::path, flow::folders to effort::folder, flow::jobs to effort::wanted, flow::next and flow::refine to effort::next) |
| effort, ring | 4 (effort::stage to ring::stage, effort::ring to ring::compare, ring::predict and ring::effort_figure) | 1 (ring::step to effort::settle) |
| flow, liberty | 1 (flow::libraries to liberty::text) | 1 (liberty::write to flow::publish) |

## After the change

No procedure is over 60 lines. The sixteen that were still over 60 lines after the other repairs were split into procedures of one step each, with the same messages and outputs.

Cross-namespace dict reads by reading namespace: effort_file 121, control 77, liberty 74, check 49, passes 37, table 30, flow 24, effort 18, ring 13, command (bin/whet) 15, transfer 10, run 10, deck 4, files 3, report 1, pending 1.

No bidirectional namespace pair is left.
