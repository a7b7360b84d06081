# Side-state spread of a221oi_1

The side states of an arc can differ widely, and each table entry holds the slowest. This report gives the spread between the fastest and slowest side state of every arc and table of a221oi_1 at the nine probe points, in both CI corners.

## Run

`.ci/run` of revision 7810ee2 on a fresh clone with an empty HOME, pinned to two cores (`taskset -c 0,1`), exited 0 in 2263 s. Its build folder was kept, and the tables below were printed from it by

    tclsh reports/side-state-spread.tcl BUILD tt_025C_1v80 a221oi_1
    tclsh reports/side-state-spread.tcl BUILD sf_025C_1v80 a221oi_1

with BUILD that run's build folder. The script reads the probe pass of the cell's session (its block, pass3.txt, for the points, and the session's log for the measures). A spread in % is over the fastest state's value and is taken only where that value is positive. The largest spreads in ps agree with the `spread` rows that the run kept in build/times, 440.288 ps at tt_025C_1v80 and 460.451 ps at sf_025C_1v80 (both C1 cell_rise at 5 ps), which round to the largest spreads of the CI run of e4f65f3, 440.3 ps and 460.5 ps (reports/side-state-sessions.md).

## tt_025C_1v80

| arc | table | states | largest spread (ps) | at | largest spread (%) | at |
|---|---|---|---|---|---|---|
| A1.Y | cell_rise | 3 | 217.573 | 5 ps, 45.04 fF: 948.06 to 1165.63 ps | 38.5% | 5 ps, 0.5 fF: 94.42 to 130.78 ps |
| A1.Y | cell_fall | 3 | 22.358 | 1500 ps, 0.5 fF: 96.97 to 119.33 ps | 23.1% | 1500 ps, 0.5 fF: 96.97 to 119.33 ps |
| A1.Y | rise_transition | 3 | 268.120 | 86.6 ps, 45.04 fF: 1209.15 to 1477.27 ps | 54.3% | 5 ps, 0.5 fF: 55.27 to 85.27 ps |
| A1.Y | fall_transition | 3 | 38.116 | 1500 ps, 0.5 fF: 160.64 to 198.76 ps | 38.2% | 5 ps, 0.5 fF: 25.00 to 34.56 ps |
| A2.Y | cell_rise | 3 | 221.512 | 5 ps, 45.04 fF: 966.47 to 1187.98 ps | 34.1% | 5 ps, 0.5 fF: 115.80 to 155.24 ps |
| A2.Y | cell_fall | 3 | 19.552 | 1500 ps, 0.5 fF: 107.69 to 127.24 ps | 18.2% | 1500 ps, 0.5 fF: 107.69 to 127.24 ps |
| A2.Y | rise_transition | 3 | 272.150 | 86.6 ps, 45.04 fF: 1227.85 to 1500.00 ps | 47.5% | 5 ps, 0.5 fF: 71.86 to 106.00 ps |
| A2.Y | fall_transition | 3 | 27.958 | 1500 ps, 0.5 fF: 145.54 to 173.50 ps | 38.9% | 5 ps, 0.5 fF: 24.48 to 34.02 ps |
| B1.Y | cell_rise | 3 | 228.135 | 5 ps, 45.04 fF: 921.51 to 1149.65 ps | 64.9% | 5 ps, 0.5 fF: 69.62 to 114.79 ps |
| B1.Y | cell_fall | 3 | 4.818 | 1500 ps, 0.5 fF: 50.30 to 55.11 ps | 9.6% | 1500 ps, 0.5 fF: 50.30 to 55.11 ps |
| B1.Y | rise_transition | 3 | 273.690 | 5 ps, 45.04 fF: 1203.56 to 1477.25 ps | 68.2% | 5 ps, 0.5 fF: 50.69 to 85.26 ps |
| B1.Y | fall_transition | 3 | 42.260 | 1500 ps, 0.5 fF: 149.38 to 191.64 ps | 41.1% | 5 ps, 0.5 fF: 19.07 to 26.91 ps |
| B2.Y | cell_rise | 3 | 232.094 | 5 ps, 45.04 fF: 939.92 to 1172.01 ps | 54.0% | 5 ps, 0.5 fF: 90.41 to 139.27 ps |
| B2.Y | cell_fall | 3 | 3.565 | 1500 ps, 0.5 fF: 66.40 to 69.96 ps | 5.4% | 1500 ps, 0.5 fF: 66.40 to 69.96 ps |
| B2.Y | rise_transition | 3 | 277.720 | 86.6 ps, 45.04 fF: 1222.27 to 1499.99 ps | 56.6% | 5 ps, 0.5 fF: 67.67 to 106.00 ps |
| B2.Y | fall_transition | 3 | 30.444 | 1500 ps, 0.5 fF: 138.40 to 168.85 ps | 41.3% | 5 ps, 0.5 fF: 19.00 to 26.84 ps |
| C1.Y | cell_rise | 9 | 440.288 | 5 ps, 45.04 fF: 701.70 to 1141.99 ps | 221.8% | 5 ps, 0.5 fF: 33.17 to 106.75 ps |
| C1.Y | cell_fall | 9 | 13.652 | 1500 ps, 0.5 fF: -46.82 to -33.17 ps | 8.1% | 86.6 ps, 0.5 fF: 26.07 to 28.18 ps |
| C1.Y | rise_transition | 9 | 545.124 | 86.6 ps, 45.04 fF: 954.88 to 1500.00 ps | 183.0% | 5 ps, 0.5 fF: 37.35 to 105.69 ps |
| C1.Y | fall_transition | 9 | 82.941 | 1500 ps, 0.5 fF: 136.40 to 219.34 ps | 116.3% | 5 ps, 0.5 fF: 6.62 to 14.33 ps |

## sf_025C_1v80

| arc | table | states | largest spread (ps) | at | largest spread (%) | at |
|---|---|---|---|---|---|---|
| A1.Y | cell_rise | 3 | 228.266 | 5 ps, 36.62 fF: 966.22 to 1194.49 ps | 41.2% | 5 ps, 0.5 fF: 111.30 to 157.10 ps |
| A1.Y | cell_fall | 3 | 20.433 | 1500 ps, 0.5 fF: -33.05 to -12.62 ps | 22.5% | 1500 ps, 4.279 fF: 71.58 to 87.68 ps |
| A1.Y | rise_transition | 3 | 274.800 | 86.6 ps, 36.62 fF: 1195.50 to 1470.30 ps | 61.9% | 5 ps, 0.5 fF: 61.47 to 99.50 ps |
| A1.Y | fall_transition | 3 | 39.746 | 1500 ps, 0.5 fF: 150.03 to 189.78 ps | 43.7% | 5 ps, 0.5 fF: 19.92 to 28.64 ps |
| A2.Y | cell_rise | 3 | 232.779 | 5 ps, 36.62 fF: 987.18 to 1219.96 ps | 35.4% | 5 ps, 0.5 fF: 137.62 to 186.38 ps |
| A2.Y | cell_fall | 3 | 17.829 | 1500 ps, 0.5 fF: -22.52 to -4.69 ps | 19.4% | 1500 ps, 4.279 fF: 71.56 to 85.47 ps |
| A2.Y | rise_transition | 3 | 280.080 | 86.6 ps, 36.62 fF: 1219.89 to 1499.97 ps | 52.2% | 5 ps, 0.5 fF: 83.41 to 126.93 ps |
| A2.Y | fall_transition | 3 | 29.174 | 1500 ps, 0.5 fF: 140.64 to 169.82 ps | 44.5% | 5 ps, 0.5 fF: 19.52 to 28.20 ps |
| B1.Y | cell_rise | 3 | 239.951 | 5 ps, 36.62 fF: 935.49 to 1175.44 ps | 67.7% | 5 ps, 0.5 fF: 82.33 to 138.06 ps |
| B1.Y | cell_fall | 3 | 12.094 | 1500 ps, 0.5 fF: -76.32 to -64.23 ps | 20.3% | 1500 ps, 4.279 fF: 39.34 to 47.32 ps |
| B1.Y | rise_transition | 3 | 280.340 | 86.6 ps, 36.62 fF: 1189.96 to 1470.30 ps | 74.4% | 5 ps, 0.5 fF: 57.06 to 99.50 ps |
| B1.Y | fall_transition | 3 | 43.891 | 1500 ps, 0.5 fF: 140.95 to 184.84 ps | 44.2% | 5 ps, 0.5 fF: 16.35 to 23.58 ps |
| B2.Y | cell_rise | 3 | 244.485 | 5 ps, 36.62 fF: 956.43 to 1200.92 ps | 55.0% | 5 ps, 0.5 fF: 107.96 to 167.33 ps |
| B2.Y | cell_fall | 3 | 8.551 | 1500 ps, 0.5 fF: -60.66 to -52.11 ps | 13.8% | 1500 ps, 4.279 fF: 43.19 to 49.17 ps |
| B2.Y | rise_transition | 3 | 285.640 | 86.6 ps, 36.62 fF: 1214.33 to 1499.97 ps | 59.8% | 5 ps, 0.5 fF: 79.40 to 126.92 ps |
| B2.Y | fall_transition | 3 | 31.709 | 1500 ps, 0.5 fF: 135.34 to 167.05 ps | 44.6% | 5 ps, 0.5 fF: 16.21 to 23.43 ps |
| C1.Y | cell_rise | 9 | 460.451 | 5 ps, 36.62 fF: 705.33 to 1165.78 ps | 234.8% | 5 ps, 0.5 fF: 38.44 to 128.69 ps |
| C1.Y | cell_fall | 9 | 42.167 | 1500 ps, 0.5 fF: -166.23 to -124.06 ps | 16.3% | 86.6 ps, 0.5 fF: 18.86 to 21.93 ps |
| C1.Y | rise_transition | 9 | 558.380 | 86.6 ps, 36.62 fF: 941.59 to 1499.97 ps | 200.7% | 5 ps, 0.5 fF: 42.11 to 126.62 ps |
| C1.Y | fall_transition | 9 | 85.039 | 1500 ps, 0.5 fF: 134.55 to 219.59 ps | 123.9% | 5 ps, 0.5 fF: 5.83 to 13.05 ps |

## A1 rise

The delay from A1 to Y rising differs between its three side states by up to 38.5% of the fastest at tt_025C_1v80 (94.42 to 130.78 ps at 5 ps and 0.5 fF) and by up to 217.573 ps, 22.9%, at the largest load (948.06 to 1165.63 ps at 5 ps and 45.04 fF). The figure of "up to 25%" at tt_025C_1v80 that the issue on effort-balanced chains gives has no recorded run, and this run does not give it at any probe point. The nearest recorded figure is signoff's own run of revision db1fc8b at 86.6 ps and 1.06 fF, 136.63 to 172.17 ps over the side states, which is 26.0% above the fastest (reports/edges-and-sessions.md).
