# Libraries and cache keys across the stage refactor

The stages were made to take and return dicts, the Liberty readers were made one, and the comments were reworked at revision 887f98b. Those changes were meant to leave every cache key and every written library as they were, and this run shows that they did.

The build folder of the .ci/run of revision 7810ee2 was kept. It was made on a fresh clone with an empty HOME pinned to two cores (`taskset -c 0,1`). Its cache was copied into a fresh clone of revision 887f98b, and CI's two corners were characterised again there (`whet anchor tt_025C_1v80` and `whet characterise sf_025C_1v80`, each with `-cells inv_1,inv_2,inv_4,inv_6,inv_8,nand3_1,nor2_4,a221oi_1`), pinned to four cores. The command was `reports/refactor-identity.sh EARLIER_BUILD SCRATCH`, which also prints the comparison below.

| figure | result |
|---|---|
| sessions, the ring sessions included | 18 |
| passes | 320, each taken from the cache |
| transients and model loads | none |
| cache entries of the 7810ee2 run | 320, so every key of 887f98b equals one of 7810ee2 |

The two Liberty files differ from those of revision 7810ee2 only in the line that gives the revision and the time of writing. The two effort files differ only in their `revision` and `written_utc` fields. Every table, capacitance, effort figure, noise margin and ring figure is the same byte for byte.
