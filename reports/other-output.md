# The load on fa_2's other output

In fa_2, SUM is made from the carry node that also drives COUT. In build/signoff/hd_anchor/models/sky130_fd_sc_hd__fa_2/tt_025C_1v80 of the `.ci/run` of revision 27caf10, every transient of signoff's fa_2 decks (arcs1-0.sp and arcs1-1.sp, 78 transients) sets `cload` of both outputs to the same load. An earlier `signoff run --only arcs` on the kit's own fa_2 library, whose items failed, wrote further decks in which some transients put 0 or 0.5 fF on the other output. Revision 27caf10 loaded the arc's own output alone, and the revisions after it load both outputs at every point, as signoff's decks do.

The figures below are the output of reports/other-output.sp at tt_025C_1v80, run at revision 27caf10 with the kit's libs.tech/combined/spinit beside it as .spiceinit:

    sed "s#PDK_ROOT#$PDK_ROOT#" reports/other-output.sp > build/other-output.sp
    cp $PDK_ROOT/sky130A/libs.tech/combined/spinit build/.spiceinit
    cd build && ngspice -b other-output.sp

A rises in 100 ps with B = 0 and CIN = 1, so COUT rises and SUM falls.

| SUM load | COUT load | A to COUT rise (ps) | A to SUM fall (ps) |
|---|---|---|---|
| 0 | 4 fF | 140.912 | 280.691 |
| 0 | 100 fF | 507.633 | 273.870 |
| 1 fF | 4 fF | 140.911 | 290.152 |
| 1 fF | 100 fF | 507.630 | 283.334 |
| 10 fF | 4 fF | 140.909 | 331.301 |
| 10 fF | 100 fF | 507.585 | 324.526 |
| 100 fF | 4 fF | 140.906 | 509.212 |
| 100 fF | 100 fF | 507.660 | 502.481 |

COUT's delay moves by less than 0.01% with SUM's load. SUM's fall is 1.3 to 2.4% faster with 100 fF on COUT than with 4 fF in this state. With the arc's output loaded alone, signoff's arcs items of the run of 27caf10 put fa_2's tables at -0.549 to +0.774 of the arc bound against the slowest of signoff's runs. With both outputs loaded, those of the `.ci/run` of revision 093c0cb put them at -0.460 to +0.147.
