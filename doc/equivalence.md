# Equivalence of the multiplier rule

Every group of n identical parallel devices in circuits/ is one instance of the summed fins whose threshold offset has the sigma of their mean, sigvt/√n (architecture, Mismatch by the multiplier rule). The equivalence run holds the spread that this gives against the same circuit with every device of each group a separate instance. It is `make equivalence`, which runs scripts/equivalence.py outside signoff.

## Design of the run

For each seed the script draws every device's offset once, from numpy's default generator seeded with the seed, normal with sigma sigvt (12 mV), in the order of the sorted device paths. Every instance of a subcircuit is written as a copy of its own, so each of the six ring_stage and six band_bank instances takes offsets of its own, and a device that two decks share keeps its offsets in both. The expanded copy writes each group as its n devices with the per-unit fins and their own offsets. The lumped copy writes it as one device of the summed fins with the mean of the same offsets. Single devices carry their own offset in both. Both copies of a seed are written under build/equivalence/CORNER/seed_N/, with mismatch = 0 and every offset a number, and the script fails on any agauss left in a written deck or its corner header. The bias bench's two ring stand-ins carry no delvtrand and keep no offset in either copy. The nominal row runs both copies with every offset zero, which shows the difference that the expansion alone makes, and its tracking stands beside the band 15 rows of doc/rings.md, which the blocks bench ran at its own stop time and step. The ss corner, the divider benches' lock runs and the loop are not part of the run, and the pump has no groups yet, so its code currents differ between the copies only through the bias block's reference.

| Figure | Deck | Conditions |
|---|---|---|
| tracking_v30, tracking_v70 | benches/ilfd_tracking.sp | free-running 2·f_ILFD/f_osc − 1 in %, band 15, vctrl at 0.30 and 0.70 of vdd, stop 4.5ns, largest step 0.8ps |
| ring_n_current, ring_p_current, pump_reference, pump_up_C and pump_down_C at codes 0, 7 and 15 | benches/bias_mismatch.sp | DC currents in µA |

A figure passes at a corner when at every seed the lumped copy's value lies within a quarter of the expanded copy's sigma of the expanded copy's value, and the larger of the two copies' sigmas lies within 10% of the smaller. Sigmas are sample sigmas over the seeds. A failed run or a missing measure fails its figure, which is then compared over the seeds that both copies ran. The summary gives each difference as the lumped copy's value less the expanded copy's, in the expanded copy's sigma, as the mean over the seeds and as the largest magnitude. A mean near the largest marks a shift of the same sign at every seed.

## Results

Every figure below comes from ngspice on the schematic (hand-written netlists with {cwire} on every local net, no extracted layout) of the circuits and benches of commit 39abfa9, in the run of `make equivalence` at tt and ff with seeds 1 to 16. 6 of 22 figures fail.

| Corner | Figure | Unit | Sigma expanded | Sigma lumped | Sigmas apart (%) | Mean difference (sigma) | Largest difference (sigma) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | tracking_v30 | % | 0.6264 | 0.6373 | 1.7 | +0.015 | 0.098 | fail, seed 13 not run |
| tt | tracking_v70 | % | 0.663 | 0.6682 | 0.8 | -0.002 | 0.060 | fail, seed 13 not run |
| tt | ring_n_current | µA | 31.35 | 30.07 | 4.2 | +0.026 | 0.200 | pass |
| tt | ring_p_current | µA | 37.01 | 34.53 | 7.2 | +0.092 | 0.312 | fail, seeds 1 5 10 beyond a quarter sigma |
| tt | pump_reference | µA | 0.1277 | 0.1327 | 3.9 | +0.039 | 0.648 | fail, seeds 4 5 6 11 14 beyond a quarter sigma |
| tt | pump_up_0 | µA | 6.214 | 6.221 | 0.1 | +0.002 | 0.036 | pass |
| tt | pump_down_0 | µA | 20.47 | 20.45 | 0.1 | +0.000 | 0.015 | pass |
| tt | pump_up_7 | µA | 19.95 | 19.98 | 0.1 | +0.002 | 0.029 | pass |
| tt | pump_down_7 | µA | 41.47 | 41.43 | 0.1 | +0.000 | 0.017 | pass |
| tt | pump_up_15 | µA | 67.18 | 67.25 | 0.1 | +0.002 | 0.024 | pass |
| tt | pump_down_15 | µA | 95.77 | 95.72 | 0.0 | +0.001 | 0.020 | pass |
| ff | tracking_v30 | % | 0.7881 | 0.7977 | 1.2 | +0.015 | 0.086 | pass |
| ff | tracking_v70 | % | 0.7811 | 0.782 | 0.1 | -0.001 | 0.068 | pass |
| ff | ring_n_current | µA | 42.71 | 40.8 | 4.7 | +0.039 | 0.231 | pass |
| ff | ring_p_current | µA | 46.08 | 43.25 | 6.5 | +0.157 | 0.415 | fail, seeds 1 4 5 10 14 16 beyond a quarter sigma |
| ff | pump_reference | µA | 0.1371 | 0.1427 | 4.1 | +0.038 | 0.823 | fail, seeds 1 2 4 5 6 8 9 11 14 beyond a quarter sigma |
| ff | pump_up_0 | µA | 9.349 | 9.362 | 0.1 | +0.001 | 0.035 | pass |
| ff | pump_down_0 | µA | 32.29 | 32.25 | 0.1 | -0.000 | 0.014 | pass |
| ff | pump_up_7 | µA | 30.26 | 30.31 | 0.2 | +0.001 | 0.028 | pass |
| ff | pump_down_7 | µA | 62.85 | 62.8 | 0.1 | +0.000 | 0.017 | pass |
| ff | pump_up_15 | µA | 105.6 | 105.7 | 0.2 | +0.001 | 0.021 | pass |
| ff | pump_down_15 | µA | 147 | 146.9 | 0.0 | +0.001 | 0.020 | pass |

These runs failed, and their figures count as failed.

- tt seed 13 expanded tracking_v30: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xilfd.load_n0"
- tt seed 13 expanded tracking_v70: doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xcount.latch_top"

These tracking pairs stopped at their initial time point in the first run and were run again in both copies with noopiter. The table gives the first run's values beside the retry's, in %.

| Corner | Seed | Deck | First expanded | First lumped | Retry expanded | Retry lumped |
|---|---|---|---|---|---|---|
| ff | 4 | tracking_v30 | none | -0.6267 | -0.6667 | -0.6267 |
| tt | 5 | tracking_v30 | none | -0.4884 | -0.4887 | -0.4884 |
| tt | 5 | tracking_v70 | none | -0.3349 | -0.3373 | -0.3349 |
| tt | 13 | tracking_v30 | none | 1.007 | none | 1.007 |
| tt | 13 | tracking_v70 | none | 0.468 | none | 0.468 |

### CPU

The run took 179.3 CPU-minutes of ngspice in 61.9 minutes of wall time, 3 runs at a time beside other work on the machine. The table gives the runs of each deck and their mean user CPU in seconds, the nominal runs included and the retries left out.

| Corner | Deck | Expanded runs | Expanded CPU (s) | Lumped runs | Lumped CPU (s) |
|---|---|---|---|---|---|
| tt | tracking_v30 | 15 | 133.6 | 17 | 17.7 |
| tt | tracking_v70 | 15 | 135.3 | 17 | 17.9 |
| tt | bias_mismatch | 17 | 22.8 | 17 | 1.7 |
| ff | tracking_v30 | 16 | 125.8 | 17 | 17.8 |
| ff | tracking_v70 | 17 | 129.4 | 17 | 17.7 |
| ff | bias_mismatch | 17 | 27.0 | 17 | 2.0 |

### Seeds at tt

Each cell gives the expanded copy's value and then the lumped copy's, in the unit of the summary.

| Seed | tracking_v30 | tracking_v70 | ring_n_current | ring_p_current | pump_reference | pump_up_0 | pump_down_0 | pump_up_7 | pump_down_7 | pump_up_15 | pump_down_15 | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal | -0.322 / -0.3215 | -0.4913 / -0.4909 | 1174 / 1174 | 1270 / 1270 | 10.01 / 10.01 | 21.63 / 21.63 | 21.69 / 21.69 | 65.17 / 65.17 | 65.05 / 65.05 | 224.5 / 224.5 | 221.3 / 221.3 | not judged |
| 1 | -0.7365 / -0.7279 | -1.558 / -1.534 | 1201 / 1198 | 1239 / 1250 | 10.03 / 10.06 | 9.622 / 9.65 | 5.224 / 5.238 | 38.66 / 38.77 | 20.68 / 20.74 | 224.1 / 224.6 | 124.3 / 124.7 | fail, ring_p_current |
| 2 | -1.026 / -1.058 | -1.641 / -1.664 | 1199 / 1202 | 1258 / 1254 | 10.1 / 10.07 | 31.22 / 31.15 | 25.69 / 25.62 | 80.42 / 80.22 | 66.84 / 66.67 | 265.7 / 265.1 | 263.2 / 262.6 | pass |
| 3 | 0.777 / 0.8274 | 0.2214 / 0.2349 | 1146 / 1145 | 1252 / 1256 | 10.14 / 10.14 | 15.84 / 15.85 | 14.45 / 14.46 | 45.71 / 45.74 | 39.18 / 39.2 | 215.3 / 215.4 | 136.6 / 136.7 | pass |
| 4 | -0.9372 / -0.906 | -1.161 / -1.166 | 1139 / 1145 | 1304 / 1312 | 10.14 / 10.18 | 23.82 / 23.89 | 9.092 / 9.125 | 82.6 / 82.83 | 40.81 / 40.96 | 331.4 / 332.2 | 181 / 181.6 | fail, pump_reference |
| 5 | -0.4887 / -0.4884 | -0.3373 / -0.3349 | 1186 / 1191 | 1239 / 1251 | 9.86 / 9.893 | 11.05 / 11.09 | 30.96 / 31.04 | 32.51 / 32.64 | 69.88 / 70.08 | 172.8 / 173.4 | 226.5 / 227.2 | fail, ring_p_current, pump_reference |
| 6 | -0.3667 / -0.3261 | -0.6421 / -0.6394 | 1181 / 1181 | 1215 / 1220 | 9.903 / 9.986 | 30.29 / 30.51 | 45.03 / 45.34 | 79.64 / 80.22 | 108.8 / 109.5 | 200 / 201.6 | 312.7 / 314.7 | fail, pump_reference |
| 7 | -0.2683 / -0.2649 | -1.371 / -1.363 | 1166 / 1166 | 1232 / 1232 | 9.955 / 9.958 | 24.47 / 24.48 | 29.94 / 29.95 | 74.71 / 74.73 | 85.04 / 85.07 | 218.3 / 218.4 | 277.3 / 277.3 | pass |
| 8 | -0.01389 / -0.01632 | -0.863 / -0.8939 | 1133 / 1138 | 1351 / 1346 | 10.19 / 10.22 | 22.64 / 22.69 | 35.86 / 35.94 | 101 / 101.2 | 138.3 / 138.5 | 416.4 / 417 | 427.9 / 428.5 | pass |
| 9 | 0.2484 / 0.3097 | 0.07049 / 0.1105 | 1187 / 1188 | 1242 / 1247 | 9.885 / 9.863 | 26.78 / 26.72 | 76.69 / 76.57 | 72.81 / 72.67 | 160.6 / 160.4 | 260.9 / 260.5 | 450.9 / 450.3 | pass |
| 10 | -0.08797 / -0.1123 | -0.4644 / -0.4905 | 1228 / 1227 | 1270 / 1280 | 10.17 / 10.17 | 19.8 / 19.8 | 12.16 / 12.16 | 80.98 / 80.98 | 55.64 / 55.64 | 238.7 / 238.7 | 223.9 / 223.9 | fail, ring_p_current |
| 11 | -1.072 / -1.098 | -0.832 / -0.8405 | 1195 / 1194 | 1339 / 1332 | 9.806 / 9.773 | 26.48 / 26.4 | 40.74 / 40.63 | 86.25 / 86.02 | 117.5 / 117.3 | 311.4 / 310.6 | 312.5 / 311.8 | fail, pump_reference |
| 12 | 0.418 / 0.4417 | 0.271 / 0.2854 | 1127 / 1127 | 1268 / 1270 | 9.877 / 9.892 | 19.51 / 19.54 | 14.64 / 14.66 | 55.31 / 55.4 | 43.47 / 43.55 | 233.7 / 234.1 | 179 / 179.3 | pass |
| 13 | none / 1.007 | none / 0.468 | 1189 / 1188 | 1280 / 1280 | 10.15 / 10.16 | 20.74 / 20.76 | 17.51 / 17.53 | 67.31 / 67.35 | 60.9 / 60.94 | 221.5 / 221.7 | 209.5 / 209.6 | fail, tracking_v30, tracking_v70 |
| 14 | -0.5829 / -0.551 | -0.8838 / -0.891 | 1131 / 1136 | 1287 / 1295 | 10.04 / 9.994 | 14.44 / 14.36 | 39.88 / 39.69 | 40.04 / 39.81 | 95.99 / 95.55 | 151.3 / 150.5 | 234.7 / 233.7 | fail, pump_reference |
| 15 | 0.8502 / 0.8345 | 0.4311 / 0.419 | 1214 / 1215 | 1259 / 1256 | 9.909 / 9.904 | 20.14 / 20.13 | 10.85 / 10.85 | 60.13 / 60.1 | 36.3 / 36.28 | 233.4 / 233.3 | 138.7 / 138.7 | pass |
| 16 | -0.7888 / -0.7992 | -0.7495 / -0.7565 | 1172 / 1169 | 1263 / 1270 | 10 / 9.984 | 21.21 / 21.18 | 65.28 / 65.21 | 51.27 / 51.2 | 126.8 / 126.6 | 160.6 / 160.4 | 303.7 / 303.4 | pass |

### Seeds at ff

Each cell gives the expanded copy's value and then the lumped copy's, in the unit of the summary.

| Seed | tracking_v30 | tracking_v70 | ring_n_current | ring_p_current | pump_reference | pump_up_0 | pump_down_0 | pump_up_7 | pump_down_7 | pump_up_15 | pump_down_15 | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nominal | 0.08735 / 0.08794 | -0.01472 / -0.01421 | 1462 / 1462 | 1591 / 1591 | 12.36 / 12.36 | 26.68 / 26.68 | 26.75 / 26.75 | 80.91 / 80.91 | 80.77 / 80.77 | 279.9 / 279.9 | 276.5 / 276.5 | not judged |
| 1 | -0.2984 / -0.2923 | -1.24 / -1.213 | 1496 / 1491 | 1557 / 1576 | 12.39 / 12.43 | 9.142 / 9.172 | 4.286 / 4.299 | 40.47 / 40.59 | 18.89 / 18.95 | 274.4 / 274.9 | 137.1 / 137.6 | fail, ring_p_current, pump_reference |
| 2 | -0.4357 / -0.4734 | -1.095 / -1.123 | 1497 / 1502 | 1571 / 1567 | 12.46 / 12.41 | 41.08 / 40.95 | 32.6 / 32.5 | 103.6 / 103.3 | 84.29 / 84.09 | 341 / 339.9 | 349.7 / 348.6 | fail, pump_reference |
| 3 | 1.461 / 1.52 | 0.8421 / 0.8612 | 1417 / 1415 | 1586 / 1593 | 12.5 / 12.5 | 17.35 / 17.36 | 15.66 / 15.67 | 50.78 / 50.8 | 43.21 / 43.28 | 261.8 / 262 | 152.6 / 152.7 | pass |
| 4 | -0.6667 / -0.6267 | -0.8913 / -0.8938 | 1406 / 1416 | 1636 / 1649 | 12.49 / 12.54 | 29.63 / 29.73 | 8.821 / 8.859 | 107.7 / 108 | 45.49 / 45.68 | 451.4 / 452.7 | 218.9 / 219.7 | fail, ring_p_current, pump_reference |
| 5 | -0.1445 / -0.15 | 0.2229 / 0.2285 | 1479 / 1485 | 1558 / 1577 | 12.22 / 12.26 | 11.54 / 11.59 | 41.56 / 41.68 | 33.81 / 33.97 | 89.22 / 89.49 | 204.8 / 205.5 | 288.2 / 289.1 | fail, ring_p_current, pump_reference |
| 6 | 0.05775 / 0.1022 | -0.1507 / -0.1528 | 1471 / 1472 | 1533 / 1542 | 12.21 / 12.32 | 41 / 41.33 | 65.32 / 65.78 | 105.8 / 106.7 | 151.4 / 152.4 | 249.4 / 251.7 | 424.1 / 427 | fail, pump_reference |
| 7 | 0.2409 / 0.2485 | -1.058 / -1.042 | 1447 / 1448 | 1540 / 1542 | 12.31 / 12.31 | 31.52 / 31.52 | 40.16 / 40.16 | 97.19 / 97.21 | 113.8 / 113.8 | 274.8 / 274.8 | 371.1 / 371.1 | pass |
| 8 | 0.7059 / 0.7133 | -0.1995 / -0.2324 | 1409 / 1417 | 1704 / 1699 | 12.56 / 12.6 | 26.55 / 26.62 | 46.5 / 46.6 | 134.3 / 134.6 | 192.3 / 192.6 | 584.5 / 585.5 | 597.2 / 598.1 | fail, pump_reference |
| 9 | 0.6059 / 0.6736 | 0.4258 / 0.4786 | 1480 / 1482 | 1546 / 1556 | 12.22 / 12.19 | 34.77 / 34.68 | 117.8 / 117.6 | 93.25 / 93.02 | 232.1 / 231.7 | 339.3 / 338.5 | 640.7 / 639.7 | fail, pump_reference |
| 10 | 0.3947 / 0.3706 | 0.05612 / 0.02381 | 1530 / 1528 | 1582 / 1597 | 12.54 / 12.54 | 23.64 / 23.64 | 12.79 / 12.79 | 106.3 / 106.3 | 68.19 / 68.18 | 304.4 / 304.4 | 289.6 / 289.6 | fail, ring_p_current |
| 11 | -0.72 / -0.7568 | -0.3857 / -0.4021 | 1488 / 1486 | 1661 / 1654 | 12.16 / 12.12 | 33.74 / 33.64 | 56.53 / 56.39 | 114 / 113.7 | 163.5 / 163.2 | 419.4 / 418.4 | 419 / 418.1 | fail, pump_reference |
| 12 | 0.9082 / 0.931 | 0.7812 / 0.7984 | 1402 / 1403 | 1582 / 1587 | 12.2 / 12.22 | 24.1 / 24.14 | 16.91 / 16.94 | 67.91 / 68.03 | 50.73 / 50.83 | 302.4 / 302.9 | 220.5 / 220.9 | pass |
| 13 | 1.692 / 1.71 | 1.188 / 1.171 | 1485 / 1484 | 1616 / 1622 | 12.5 / 12.51 | 25.27 / 25.29 | 20.35 / 20.37 | 84.2 / 84.28 | 73.99 / 74.06 | 275.2 / 275.5 | 256.7 / 256.9 | pass |
| 14 | -0.1357 / -0.09472 | -0.4397 / -0.4453 | 1403 / 1409 | 1611 / 1624 | 12.4 / 12.33 | 16.26 / 16.16 | 55.72 / 55.41 | 44.24 / 43.94 | 125.3 / 124.6 | 171.7 / 170.6 | 286.3 / 284.8 | fail, ring_p_current, pump_reference |
| 15 | 1.368 / 1.347 | 0.9762 / 0.9549 | 1518 / 1520 | 1574 / 1572 | 12.25 / 12.25 | 24.06 / 24.05 | 11.06 / 11.05 | 72.21 / 72.18 | 38.72 / 38.7 | 289.9 / 289.8 | 153.3 / 153.2 | pass |
| 16 | -0.6699 / -0.6687 | -0.5713 / -0.5694 | 1463 / 1460 | 1589 / 1603 | 12.36 / 12.33 | 24.75 / 24.7 | 94.61 / 94.46 | 57.95 / 57.81 | 170.8 / 170.5 | 177 / 176.5 | 384.1 / 383.4 | fail, ring_p_current |
