# Libraries and cache keys across the structure repairs

Two repairs of structure were meant to leave every cache key and every written library and effort file as they were. Each was proved by characterising CI's corners again from the cache of the CI run before it. `sh reports/refactor-identity.sh EARLIER_BUILD EARLIER_REVISION SCRATCH` makes the run of the second repair and prints its comparison. It copies the earlier build's cache into two fresh clones, one at the earlier revision and one at the current one, runs CI's `whet batch` in each (the cell lists are read from .ci/run), and compares the current revision's libraries and effort files with the earlier CI run's and its printed lines with the earlier revision's, leaving out seconds and the name of the times file.

## The pass sequence, block writers, facts, commands, names and namespaces (issue 24)

The build folder of the `.ci/run` of revision 8fd9ac5 was kept. It was made on a fresh clone with an empty HOME pinned to two cores. The script was run with that folder and revision 8fd9ac5 against revision 4daaf6c, with other work on the machine's other cores, so the times it printed were not kept.

| figure | result |
|---|---|
| sessions of the current revision, the ring sessions included | 21 |
| passes | 368, each taken from the cache |
| transients and model loads | none |
| cache entries | 371 after the run, 371 in the 8fd9ac5 build, so no pass asked for a key that the earlier run had not stored |
| printed lines | the same 114 lines as revision 8fd9ac5 on the same cache, but for seconds |

The two Liberty files differ from those of the 8fd9ac5 CI run only in the line that gives the revision and the time of writing, and the two effort files only in their `revision` and `written_utc` fields. The same script was run after each branch of the change was merged (the block writers, the command table, the facts, the pass sequence, the names and namespaces, and the split of the long procedures) and gave the same result each time.

## The stages as dicts (revision 887f98b)

The stages were made to take and return dicts, the Liberty readers were made one, and the comments were reworked at revision 887f98b. Those changes were meant to leave every cache key and every written library as they were, and this run shows that they did.

The build folder of the .ci/run of revision 7810ee2 was kept. It was made on a fresh clone with an empty HOME pinned to two cores (`taskset -c 0,1`). Its cache was copied into a fresh clone of revision 887f98b, and CI's two corners were characterised again there (`whet anchor tt_025C_1v80` and `whet characterise sf_025C_1v80`, each with `-cells inv_1,inv_2,inv_4,inv_6,inv_8,nand3_1,nor2_4,a221oi_1`), pinned to four cores. The script of that time took the earlier build and a scratch folder and ran `whet anchor` and `whet characterise` one after the other.

| figure | result |
|---|---|
| sessions, the ring sessions included | 18 |
| passes | 320, each taken from the cache |
| transients and model loads | none |
| cache entries of the 7810ee2 run | 320, so every key of 887f98b equals one of 7810ee2 |

The two Liberty files differ from those of revision 7810ee2 only in the line that gives the revision and the time of writing. The two effort files differ only in their `revision` and `written_utc` fields. Every table, capacitance, effort figure, noise margin and ring figure is the same byte for byte.
