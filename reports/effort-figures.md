# Effort, DC transfer and ring figures of CI runs

Each run below is `.ci/run` on a fresh clone with an empty HOME, pinned to two cores (reports/ci-times.md). The effort files are those of `whet anchor tt_025C_1v80` and `whet characterise sf_025C_1v80` on the eight CI cells, and the checks are `whet check tt_025C_1v80` and `whet check sf_025C_1v80` on them.

## Effort figures

The run of revision e811e7a, which adds the effort stage, wrote these figures, and `whet check` passed every one of its 110 figures at each corner. Its effort stage took 61.7 s at tt_025C_1v80 and 76.5 s at sf_025C_1v80, with 17 model loads at each corner. The run of revision 992191f, which adds the DC transfer and the ring, gave the same figures.

| figure | tt_025C_1v80 | sf_025C_1v80 |
|---|---|---|
| FO4 slew (runs) | 66.70 ps (3) | 74.94 ps (3) |
| tau_rise, tau_fall, tau | 15.363, 7.332, 11.347 ps | 18.307, 7.182, 12.744 ps |
| p_inv_rise, p_inv_fall, p_inv | 2.605, 3.618, 2.932 | 2.584, 3.151, 2.744 |
| gamma | 0.309 | 0.308 |
| R_eff against tau, the largest miss | -1.98% (inv_1) | -2.93% (inv_1) |
| second pin capacitance, the largest miss | +0.66% (a221oi_1 A1) | +0.57% (a221oi_1 A1) |
| worst unseen point | inv_8 A fall, h = 2.5, -1.42 ps against 2.31 ps | inv_4 A fall, h = 2.5, -1.57 ps against 2.11 ps |

In that run, at each corner 60 of the 90 unseen points ran slower than predicted, by up to 1.42 ps at tt_025C_1v80 and 1.73 ps at sf_025C_1v80, and the rest faster, by up to 0.59 and 0.77 ps. The inverters' falling output bends below the family's line at small h. At h = 1 inv_1 fell in 31.16 ps against 33.86 ps on the line at tt_025C_1v80 (-8.7%) and in 26.32 ps against 29.81 ps at sf_025C_1v80 (-13.3%), while the largest rise residual was 0.10%. The worst unseen points sit on that bend, and they pass through the 2 ps floor of the bound.

The FO4 slew settled after three runs at both corners. With one transient per input edge, as every run since revision 8b6d774 has, that is 12 transients of the FO4 inverter in each session: four for sizing, two at the centre of its grid and two for each of the three runs.

The run of revision 8b6d774, with per-edge transients and every effort pass in the cell's own session, moved the FO4 slews, tau and p_inv above by at most 0.03 ps and 0.001, R_eff by at most 0.03 percentage point, and the worst unseen points not at all to the digits printed. Each corner's FO4 slew was found in 8 sessions with a spread of 0% (66.68 ps at tt_025C_1v80, 74.97 ps at sf_025C_1v80). The second pin capacitance came closer: a221oi_1's A1 took 2.026 fF by charge over swing at tt_025C_1v80 against 2.016 fF before, and the largest miss was +0.17% (a221oi_1 A1) at tt_025C_1v80 and +0.12% at sf_025C_1v80. That run's `whet check` output, 267 figures within their bounds at each corner, is committed as reports/check.tt_025C_1v80.txt and reports/check.sf_025C_1v80.txt.

The run of revision 7810ee2 printed these effort summaries in its log of `whet anchor` and `whet characterise`.

| figure | tt_025C_1v80 | sf_025C_1v80 |
|---|---|---|
| tau (rise, fall) | 11.347 ps (15.362, 7.331) | 12.746 ps (18.308, 7.183) |
| p_inv | 2.932 | 2.745 |
| gamma | 0.309 | 0.308 |
| FO4 slew | 66.68 ps in 8 sessions, spread 0% | 74.97 ps in 8 sessions, spread 0% |
| worst unseen point | inv_8 A fall, h = 2.5, -1.41 ps against 2.31 ps | inv_4 A fall, h = 2.5, -1.57 ps against 2.11 ps |

## The fit of least worst share (revisions 8cc4e85 and d52124a)

These runs were made on this machine with `./bin/whet batch` and `-jobs 6` on CI's cell lists (the anchor list at tt_025C_1v80 and CI's sample at sf_025C_1v80), each in a worktree of its revision whose build/cache held the table passes of earlier runs of the same decks, so only the effort passes that the change touches ran again. `whet check` then ran at both corners.

Revision 8cc4e85 added the unseen h = 1.05, 1.1, 1.25, 1.75, 2.1, 2.25, 2.75, 3.5, 7.5 and 7.9 to the least-squares fit of f28ec9a. Its effort stage left the five inverters and nor2_4 out of the file at tt_025C_1v80 and the five inverters at sf_025C_1v80, and `whet check` failed at both: 6 of 1630 figures at tt_025C_1v80 and 5 of 413 at sf_025C_1v80. The worst was the inverters' falling output at h = 1.05: inv_4 34.23 ps predicted against 31.80 ps simulated at tt_025C_1v80 (2.43 ps against 2 ps), and 30.18 ps against 26.99 ps at sf_025C_1v80 (3.18 ps). nor2_4's B fall at h = 1.05 gave 36.15 ps against 34.04 ps.

Revision d52124a fits the line of least worst share of the bound. `whet check` passed all 1859 figures at tt_025C_1v80 and all 558 at sf_025C_1v80. `.ci/run` of revision dd9a38f, on a fresh clone with an empty HOME pinned to two cores, characterised both corners from nothing and printed the same effort summaries and the same counts, and its effort file at tt_025C_1v80, cut to xnor2_1, is reports/effort.tt_025C_1v80.xnor2_1.json.

| figure | tt_025C_1v80 | sf_025C_1v80 |
|---|---|---|
| tau_rise, tau_fall, tau | 15.379, 7.773, 11.576 ps | 18.322, 6.902, 12.612 ps |
| p_inv | 2.803 | 2.856 |
| fit ranges | every record h = 1 to 8 | the five inverters' falling output h = 2 to 8 (its line through every fit point strays 1.07 of the bound), every other record h = 1 to 8 |
| unseen points printed as extrapolations, not judged | none | 20 (h = 1.05, 1.1, 1.25 and 1.75 of those five records) |
| worst unseen point inside its range | inv_8 A fall, h = 2.75, -1.97 ps against 2.42 ps (0.81 of the bound) | mux2i_1 A1 fall, side state 1, h = 2.25, -1.59 ps against 2.83 ps (0.56) |
| R_eff against tau, the largest miss | -3.27% (inv_1) | -2.44% (inv_1) |

The FO4 slew, gamma and the ring stayed as in the earlier runs above. The same revision at sf_025C_1v80 with nor2_4 and a221oi_1 added, and at ss_125C_1v62 and ff_n40C_1v98 on the inverter family, nand3_1, nor2_4 and a221oi_1 (`-jobs 2`, the table passes again from the cache), passed `whet check` at all three: 1274 figures at sf_025C_1v80 (worst a221oi_1 C1 fall at h = 2.75, 0.91 of the bound; nor2_4's B fall took h = 2 to 8, its full line at 0.96), 983 at ss_125C_1v62 (worst inv_6 A fall at h = 2.25, 0.64; no record narrowed) and 963 at ff_n40C_1v98 (worst nor2_4 B fall at h = 3.5, 0.86; the inverters' falling output took h = 2 to 8, its full line at 0.93).

## DC transfer

In the run of revision 992191f the two measurements agreed within 1.13 mV at tt_025C_1v80 and 0.93 mV at sf_025C_1v80 over all 155 figures of each corner. The worst side state of each arc of three cells gave these figures (V_M, NM_L and NM_H in volts).

| arc (worst side state) | V_M tt | NM_L tt | NM_H tt | V_M sf | NM_L sf | NM_H sf |
|---|---|---|---|---|---|---|
| inv_1 A (0) | 0.7972 | 0.6959 | 0.9242 | 0.7150 | 0.6115 | 1.0117 |
| nand3_1 A (0) | 0.8092 | 0.7075 | 0.9113 | 0.7255 | 0.6216 | 1.0005 |
| nand3_1 B (0) | 0.8049 | 0.7238 | 0.9153 | 0.7212 | 0.6358 | 1.0040 |
| nand3_1 C (0) | 0.7998 | 0.7214 | 0.9196 | 0.7164 | 0.6338 | 1.0078 |
| a221oi_1 A1 (1) | 0.7928 | 0.6853 | 0.9452 | 0.7058 | 0.5990 | 1.0362 |
| a221oi_1 A2 (1) | 0.7882 | 0.7043 | 0.9489 | 0.7015 | 0.6159 | 1.0392 |
| a221oi_1 B1 (2 at tt, 1 at sf) | 0.7841 | 0.6823 | 0.9527 | 0.6971 | 0.5960 | 1.0437 |
| a221oi_1 B2 (2 at tt, 1 at sf) | 0.7796 | 0.7014 | 0.9564 | 0.6930 | 0.6128 | 1.0468 |
| a221oi_1 C1 (4) | 0.7759 | 0.6745 | 0.9480 | 0.6926 | 0.5891 | 1.0366 |

The second measurement sweeps a window of 50 mV either side of each crossing of the first. In the faults check of signoff hd_anchor in the run of revision 7810ee2, the unity_gain_half fault moved Whet's V_IL by up to 36.76 mV (a221oi_1 A1 to Y in side state 1, 0.6485 V against 0.6853 V by ngspice's own measure), by 33.54 mV on nand3_1 and 30.25 mV on inv_1, and ngspice's measure found every one of those crossings inside its window. The method formerly gave 35 mV as the largest shift on a221oi_1, from a run that was not recorded.

## Ring oscillator

In the run of revision 992191f the fixed point settled in three steps at both corners.

| corner | slew | t_p | N | predicted | simulated | error | effort model |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 19.85 ps | 26.66 ps | 11 | 1.7049 GHz | 1.7155 GHz | -0.62% | 1.0187 GHz |
| tt_025C_1v80 | 19.85 ps | 26.66 ps | 31 | 0.6050 GHz | 0.6087 GHz | -0.62% | 0.3615 GHz |
| sf_025C_1v80 | 22.03 ps | 28.83 ps | 11 | 1.5765 GHz | 1.6335 GHz | -3.49% | 0.9526 GHz |
| sf_025C_1v80 | 22.03 ps | 28.83 ps | 31 | 0.5594 GHz | 0.5796 GHz | -3.49% | 0.3380 GHz |

The effort model's figure is 41% below the direct run at both corners, because a ring stage sees an FO1 edge rather than the FO4 slew. In the run of revision 7810ee2, tests/ring.test printed the same rings to the digits above during the unit tests, each fixed point after three runs. The effort summaries of its `whet anchor` and `whet characterise` printed 1.7052 GHz predicted against 1.7155 GHz simulated (-0.60%) for N = 11 and 0.6051 GHz against 0.6087 GHz (-0.60%) for N = 31 at tt_025C_1v80, and 1.5759 GHz against 1.6335 GHz (-3.52%) and 0.5592 GHz against 0.5796 GHz (-3.53%) at sf_025C_1v80.

## The mux2i_select_capacitance fault

In the faults check of signoff hd_anchor in the `.ci/run` of revision a1cf160, the fault's patch gave mux2i_1's A0 the capacitance that the run measured on S. The build left mux2i_1 out of the effort file and `whet check` printed: pin A0 capacitance along the DC sweep 2.056 fF against 4.032 fF in the Liberty file, -49.00% past the pin capacitance bound of 10%. Without the fault, the same run's `whet check` gave A0 2.056 fF along the sweep against 2.056 fF in the Liberty file (+0.03%) and S 4.037 fF against 4.032 fF (+0.13%) at tt_025C_1v80, so S takes 1.96 times A0's capacitance there. At sf_025C_1v80 A0 was 2.034 fF against 2.032 fF and S 3.995 fF against 4.001 fF.
