# Lowest switching supply of inv_1

A corner spec's supply is refused below the lowest supply at which any cell of the table can switch. inv_1, with one nfet_01v8 and one pfet_01v8_hvt, is the simplest cell, and a stack of two or more devices needs more supply, so inv_1 sets the bound. That a stacked cell needs more was reasoned and not simulated here.

inv_1 counts as switching at a supply when its DC transfer curve, swept from 0 to the supply in 1000 steps, has a gain magnitude above 1 somewhere and its output comes within 10% of each rail (at least 90% of the supply at one end and at most 10% at the other). Each run loads the kit's models (libs.tech/combined/sky130.lib.spice at the process section) and the kit's netlist of inv_1, with the kit's spinit as .spiceinit, and steps the supply down from 1.00 V to 0.05 V in 10 mV, stopping at the first supply that does not switch. No supply below that one switched again in any run.

The table is the output of `taskset -c 6 tclsh reports/lowest-supply.tcl` at revision 9003c0f (ngspice-45, 3 min 41 s on one core). The working tree then held uncommitted changes to lib/whet/corner.tcl, cache.tcl and run.tcl and to bin/whet, none of which the script calls. The same command at revision b12280a, on a clean tree, printed the same table. Gain and rails are those of the lowest switching supply, the rails as shares of the supply.

| process | temperature | lowest switching supply | its gain | its output high, low (share of supply) | next supply down |
|---|---|---|---|---|---|
| tt | -40 C | 0.45 V | 3.60 | 0.913, 0.000 | 0.44 V: gain 3.52, high 0.846, low 0.000 |
| tt | 25 C | 0.22 V | 1.66 | 0.904, 0.010 | 0.21 V: gain 1.49, high 0.871, low 0.013 |
| tt | 125 C | 0.11 V | 2.69 | 0.982, 0.076 | 0.10 V: gain 2.22, high 0.976, low 0.101 |
| ss | -40 C | 0.52 V | 4.56 | 0.941, 0.000 | 0.51 V: gain 4.48, high 0.885, low 0.000 |
| ss | 25 C | 0.29 V | 1.96 | 0.901, 0.004 | 0.28 V: gain 1.85, high 0.861, low 0.005 |
| ss | 125 C | 0.09 V | 1.83 | 0.913, 0.049 | 0.08 V: gain 1.47, high 0.883, low 0.066 |
| ff | -40 C | 0.38 V | 2.64 | 0.904, 0.001 | 0.37 V: gain 2.57, high 0.846, low 0.001 |
| ff | 25 C | 0.16 V | 2.23 | 0.922, 0.015 | 0.15 V: gain 1.96, high 0.895, low 0.019 |
| ff | 125 C | 0.15 V | 3.93 | 0.997, 0.085 | 0.14 V: gain 3.55, high 0.996, low 0.108 |
| sf | -40 C | 0.56 V | 4.40 | 0.939, 0.000 | 0.55 V: gain 4.33, high 0.883, low 0.000 |
| sf | 25 C | 0.34 V | 4.91 | 0.915, 0.000 | 0.33 V: gain 4.47, high 0.872, low 0.000 |
| sf | 125 C | 0.20 V | 7.32 | 0.916, 0.000 | 0.19 V: gain 6.90, high 0.888, low 0.000 |
| fs | -40 C | 0.38 V | 3.05 | 0.990, 0.083 | 0.37 V: gain 2.97, high 0.985, low 0.131 |
| fs | 25 C | 0.23 V | 2.47 | 0.998, 0.076 | 0.22 V: gain 2.19, high 0.997, low 0.101 |
| fs | 125 C | 0.28 V | 9.84 | 1.000, 0.093 | 0.27 V: gain 9.63, high 1.000, low 0.124 |

The lowest switching supply over every process and temperature is 0.09 V, at ss and 125 C. The rule is to refuse a supply below that smallest switching supply, rounded down to the 10 mV that a corner name carries. The supplies were stepped in 10 mV, so no rounding was needed. corner::read refuses a supply below 0.09 V (`corner::lowest_supply`). The bound is loose, since at -40 C no process switches below 0.38 V and at 25 C none below 0.16 V. A spec at a temperature outside the three measured here is held to the same bound.

tests/lowest_supply.test repeats the point that sets the bound in a second simulation, with a sweep ten times finer and the gain and rails taken by ngspice itself (`deriv`, `vecmax`, `vecmin`). At ss and 125 C it gave a gain of 1.833, a high rail of 0.9128 and a low rail of 0.0493 at 0.09 V (switching), and 1.472, 0.8825 and 0.0659 at 0.08 V (not switching), against 1.83, 0.913, 0.049 and 1.47, 0.883, 0.066 in the table.
