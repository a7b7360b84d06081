# Figures of the accuracy tests

Several test files compare Whet with a second simulation of their own and print the figures that they compare. This report gives those figures from the runs that each section names.

## The unit tests of the CI run of 7810ee2

`.ci/run` of revision 7810ee2 on a fresh clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), ran `tclsh tests/all.tcl` in 275 s with 655 cases passed, none failed and 3 skipped under listedMiss. The files printed these figures.

| test file | figure | Whet | second simulation |
|---|---|---|---|
| ac.test | inv_1's C_par, input low and high, at tt_025C_1v80 | 0.6679 and 0.6039 fF by the AC sweep | 0.6618 and 0.6024 fF by a triangle drive |
| accuracy.test | nor2_4 A to Y rise at 86.6 ps and 5 fF | 89.197 ps | 89.136 ps from a single edge, 87.388 ps (2.0% fast) after a fall in one transient |
| accuracy.test | nor2_4's stack node at the second edge of one transient holding both | | 0.8044 V against 0.4786 V at DC |
| accuracy.test | inv_1 at 20 ps and 5 fF with a first window far too short, fall and rise | 29.223 and 56.700 ps, after 5 transients | 29.213 and 56.688 ps with the sizing line's window, in 2 transients |
| effort_accuracy.test | FO4 slew | 66.6817 ps | 66.5473 ps (-0.20%, bound 2%) |
| effort_accuracy.test | tau_rise and p_inv_rise of inv_4 from h = 2 and 6 | 15.3622 ps, 2.6047 | 15.3875 ps, 2.5979 |
| effort_accuracy.test | tau_fall and p_inv_fall of inv_4 from h = 2 and 6 | 7.3308 ps, 3.6181 | 7.1849 ps (-1.99%, bound 3%), 3.8324 (+5.92%, bound 8%) |
| effort_accuracy.test | gamma of inv_1, and of the family against inv_1's triangle | 0.3095, 0.3093 | 0.3076 |
| effort_accuracy.test | nand3_1 A rise into a real inv_4 at h = 4.0032 | 106.3838 ps predicted | 102.2151 ps (-3.92%, bound 10%) |
| effort_accuracy.test | nand3_1 A fall into a real inv_4 at h = 4.0032 | 99.7360 ps predicted | 86.9269 ps (-12.84%, bound 10%) |
| transfer.test | V_M of inv_1 at tt_025C_1v80 | 0.7972 V from the sweep | 0.8481 V by hand, devices fitted at V_GS 0.9, 1.35 and 1.8 V |
| transfer.test | V_M of inv_1, devices fitted near the hvt pfet's threshold (V_GS 0.7, 0.9 and 1.1 V) | 0.7972 V | 0.9287 V by hand, alpha_p 4.985 |

The sweep's NM_L and NM_H of inv_1 were 0.6959 V and 0.9242 V, under the bounds V_M - V_OL and V_OH - V_M that the hand V_M of 0.8481 V sets. The nand3_1 fall and the hand V_M near the threshold are listed misses, run with `-constraints listedMiss`, and stand on signoff/pending as miss:case:effort-real-gate-fall and miss:case:hand-vm-near-threshold.

## tests/effort_accuracy.test at revision b266825

In a run of tests/effort_accuracy.test as committed at revision b266825, whose machine arrangement was not recorded, inv_1 at four times its input capacitance, driven at the file's FO4 slew of 66.70 ps, gave back 66.56 ps. inv_4 at 2 and 6 times its input capacitance gave tau_rise 15.390 ps and tau_fall 7.186 ps against 15.363 and 7.332 ps in the file, and p_inv_rise 2.598 and p_inv_fall 3.832 against 2.605 and 3.618. The fall figures differ more because the family's fall line bends at small h (inv_1's fall delay lies 8.7% under the line at h = 1), so two points do not give the six-point fit. A triangle drive of inv_1's output gave C_par 0.6618 fF (input low) and 0.6024 fF (input high) against 0.6679 and 0.6039 fF from the AC sweep, and gamma 0.3076 against 0.3094. nand3_1's pin A driving a real inv_4 (h = 4.02) rose in 102.2 ps against 106.4 ps predicted (3.9% fast), but fell in 86.9 ps against 99.8 ps (12.9% fast), while a capacitor equal to inv_4's Liberty capacitance gives 100.0 ps.

The same 86.7 to 87.3 ps came with inv_4 unloaded, at 8 fF, at 1 pF and with four inv_1 in its place, and inv_1 driving a real inv_4 ran 10.2% fast on its fall and 4.4% on its rise against a capacitor. The runs that gave these last figures were not recorded. A likely cause, which no run has shown yet, is that a gate takes less charge up to the driver's 50% crossing than its full-swing average, so that a capacitor of the Liberty capacitance overstates the load of a falling edge.

## xnor2_1's positive_unate group against a batch deck

In the `.ci/run` of revision a1cf160, tests/accuracy.test ran xnor2_1's A to Y positive_unate group (B high) at slew 86.6 ps and 9.72 fF, the fourth slew of the first grid and the seventh load of xnor2_1's table in that run's anchor library, and printed: Whet rise 146.129 ps, fall 150.674 ps; batch deck rise 146.048 ps, fall 150.624 ps (0.06% and 0.03% apart). The two edges differ by 3.0%, and the test also requires the negative_unate group (B low) at the same point to lie more than 2% from the batch deck, so a swapped edge or sense fails the 1% comparison.

## The fit's range in the CI run of 315f781

`.ci/run` of revision 315f781 on a fresh clone with an empty HOME, pinned to two cores, ran tests/effort_accuracy.test with the other unit test files. Its effort stage of the inverter family at sf_025C_1v80 (a 3 x 3 grid without refinement, whose centre gives the same FO4 slew of 74.97 ps and the same C_in as the CI corner's) took 40.9 s, and a batch deck of its own drove inv_4 at the FO4 slew into h times the slowest_at_fo4 record's C_in of 8.1348 fF.

| output edge, h | predicted by tau (g h + p) | second simulation | shift | share of the unseen-stage bound |
|---|---|---|---|---|
| fall, 11 | 101.65 ps (extrapolation, fit h = 1 to 8) | 95.74 ps | +6.18% | 1.24 of 4.79 ps |
| fall, 1.5 | 33.41 ps | 32.41 ps | +3.09% | 0.50 of 2.00 ps |
| rise, 11 | 248.73 ps (extrapolation, fit h = 1 to 8) | 248.34 ps | +0.16% | 0.03 of 12.42 ps |
| rise, 1.5 | 74.79 ps | 74.74 ps | +0.08% | 0.02 of 3.74 ps |

The falling output at h = 11 is a listed miss (miss:case:effort-stage-extrapolated, tests/effort_accuracy.test effort-accuracy-extrapolated-fall). The other three cases pass, and in each of them the other edge's tau, g doubled and g halved give predictions outside the bound.

## tests/effort_accuracy.test in the CI run of dd9a38f

`.ci/run` of revision dd9a38f on a fresh clone with an empty HOME, pinned to two cores, ran tests/effort_accuracy.test with the other unit test files (1005 cases passed, none failed, 6 skipped under listedMiss) and printed these figures. inv_4 ran at tt_025C_1v80 at h = 1, 1.5, 2, 3, 4, 6 and 8 in a batch deck of its own (tests/cases/effort-fit-inv4.sp), and the test fitted its line of least worst share again by golden sections.

| figure | effort file | second simulation |
|---|---|---|
| tau_rise and p_inv_rise, inv_4's line over h = 1 to 8 (0.023 of the bound at its worst point) | 15.3786 ps, 2.5966 | 15.3934 ps (+0.10%, bound 3%), 2.5933 (-0.13%, bound 8%) |
| tau_fall and p_inv_fall, inv_4's line over h = 1 to 8 (0.783 of the bound at its worst point) | 7.7731 ps, 3.2099 | 7.7806 ps (+0.10%), 3.2075 (-0.08%) |
| the chord of inv_4 between h = 2 and 6, printed only | tau_rise 15.3786 ps, tau_fall 7.7731 ps | 15.3875 ps (+0.06%), 7.1849 ps (-7.57%) |
| nand3_1 A fall into a real inv_4 at h = 3.9986 | 99.7530 ps predicted | 86.9269 ps (-12.86%, bound 10%) |

The chord of the falling output lies 7.57% under tau_fall because that output's delay bends: a line over h = 1 to 8 is steeper than the chord between h = 2 and 6.

At sf_025C_1v80 inv_4 ran at h times the slowest_at_fo4 record's C_in of 8.1348 fF.

| output edge, h | predicted by tau (g h + p) | second simulation | shift | share of the unseen-stage bound |
|---|---|---|---|---|
| fall, 11 | 100.68 ps (extrapolation, fit h = 2 to 8) | 95.74 ps | +5.16% | 1.03 of 4.79 ps |
| fall, 1.5 | 35.12 ps (extrapolation, fit h = 2 to 8) | 32.41 ps | +8.36% | 1.35 of 2.00 ps |
| fall, 1.05 | 32.01 ps (extrapolation, fit h = 2 to 8) | 27.00 ps | +18.56% | 2.51 of 2.00 ps |
| rise, 11 | 248.84 ps (extrapolation, fit h = 1 to 8) | 248.34 ps | +0.20% | 0.04 of 12.42 ps |
| rise, 1.5 | 74.75 ps | 74.74 ps | +0.02% | 0.00 of 3.74 ps |
| rise, 1.05 | 66.51 ps | 66.46 ps | +0.08% | 0.02 of 3.32 ps |

The falling output at h = 11 is a listed miss (miss:case:effort-stage-extrapolated), and so are h = 1.5 and 1.05 below its range (miss:case:effort-stage-below-range). At h = 1.5 the falling output lay inside the least-squares fit's range and within the bound in the run of 315f781 above (+3.09%); its range now starts at h = 2.
