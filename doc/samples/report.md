# oxbow-reduce run

Written by `oxbow-reduce run` on the case table, 2 cases, TICER threshold 4 ps, drivers sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__inv_2.

## Corner tt

Windowing study at ngspice(): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 1 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 15.1556 | 15.1556 | 15.1556 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 1 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 22.5642 | ok |
| 1 | 7.0400 | ok |
| 7 | 1.2138 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 28 | 5 | 65 | 9 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 64 | 4 | pass |

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 1.3e-12% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 1.3e-4% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 116.0705 | 115.9417 |  |
| ladder_m1_l2000 | 16 | 17 | 116.2063 | 115.9670 |  |
| ladder_m1_l2000 | 32 | 33 | 116.2403 | 115.9730 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 2.4243 | 2.4197 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 2.4262 | 2.4206 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 127.496 | 127.593 | 0.0151 | 61.711 | 61.650 | 0.0198 | 3.316 | 3.289 | 2.426 | 3.323 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 155.070 | 155.139 | 0.0090 | 41.781 | 41.766 | 0.0072 | 3.268 | 3.289 | 2.426 | 3.261 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 151.635 | 151.755 | 0.0159 | 153.000 | 152.913 | 0.0114 | 3.304 | 3.289 | 2.426 | 3.306 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 82.176 | 82.307 | 0.0318 | 64.292 | 64.249 | 0.0134 | 3.312 | 3.289 | 2.426 | 3.314 | 3.289 | 2.279 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 342.134 | 343.358 | 0.0716 | 381.332 | 381.323 | 0.0005 | 165.619 | 153.105 | 116.240 | 165.497 | 153.105 | 115.532 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 294.121 | 295.099 | 0.0665 | 250.967 | 252.145 | 0.0939 | 144.796 | 153.105 | 116.240 | 144.151 | 153.105 | 115.532 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 725.740 | 727.055 | 0.0362 | 976.058 | 975.252 | 0.0165 | 156.824 | 153.105 | 116.240 | 156.928 | 153.105 | 115.532 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 354.210 | 355.512 | 0.0735 | 428.610 | 428.454 | 0.0073 | 157.887 | 153.105 | 116.240 | 157.955 | 153.105 | 115.532 |

Drivers at tt: each extracted by Magic from the kit's layout with capacitance only and with resistance and capacitance, and checked alone against the kit's tables; the decks take the extraction whose median error is smaller, and a driver and edge more than 10% from its table is left out of the STA comparison (doc/drivers.rst).

```
check point: entry 3 of index_1 (input transition) and entry 4 of index_2 (load) of each table

corner cell    edge    input ps   load fF  quantity      table ps      plain ps (%)     C-only ps (%)         RC ps (%) plain, ngspice lib ps (%)
tt     buf_8   rise       79.37     50.00  delay           146.36    119.51 (-18.3)    131.77 (-10.0)     151.72 (+3.7)            110.83 (-24.3)
tt     buf_8   rise       79.37     50.00  transition       91.06     73.18 (-19.6)     78.24 (-14.1)      95.48 (+4.9)             64.33 (-29.4)
tt     buf_8   fall       79.37     50.00  delay           160.76    134.84 (-16.1)     151.82 (-5.6)     168.46 (+4.8)            128.11 (-20.3)
tt     buf_8   fall       79.37     50.00  transition       50.55     39.00 (-22.8)     44.17 (-12.6)      55.29 (+9.4)             34.59 (-31.6)
tt     inv_2   rise       53.13     12.87  delay            76.01      82.05 (+7.9)     85.78 (+12.8)     91.30 (+20.1)              76.79 (+1.0)
tt     inv_2   rise       53.13     12.87  transition       65.37     73.59 (+12.6)     78.14 (+19.5)     84.80 (+29.7)              64.94 (-0.7)
tt     inv_2   fall       53.13     12.87  delay            48.70      46.35 (-4.8)      48.02 (-1.4)      51.03 (+4.8)             43.00 (-11.7)
tt     inv_2   fall       53.13     12.87  transition       33.58      32.29 (-3.8)      33.78 (+0.6)      36.51 (+8.7)             29.32 (-12.7)

tt buf_8: C-only median 11.3%, largest 14.1%; RC median 4.8%, largest 9.4%; decks take RC
tt inv_2: C-only median 7.1%, largest 19.5%; RC median 14.4%, largest 29.7%; decks take C-only

misses of the chosen extractions in the format of signoff/pending; the STA comparison leaves out only the edges listed there:
scope:driver:miss:inv_2:tt:rise      C-only extraction of sky130_fd_sc_hd__inv_2 is more than 10% from the kit's tt table: delay +12.8%, transition +19.5%

cell                        style                .ext fF   C-only fF       RC fF  extresist fF   magic s
buf_8 X                     ngspice()             1.9078      1.9078      1.9078        3.1134    cached
inv_2 Y                     ngspice()             0.4926      0.4926      0.4926        0.9520    cached

ngspice tt plain: cached
ngspice tt C-only: cached
ngspice tt RC: cached
ngspice tt plain, ngspice lib: cached

driver grid: the chosen extraction at every point of each table, against the table value; over counts points more than 10% off
tt buf_8: 7 input transitions x 7 loads, RC
tt inv_2: 7 input transitions x 7 loads, C-only

corner cell    edge  form    quantity      points  median %   worst % at input ps  at load fF measured ps    table ps  over
tt     buf_8   rise  RC      delay             49       4.6     383.1     5000.00        0.50       78.10       16.17    10
tt     buf_8   rise  RC      transition        49       4.9      18.1       28.17        0.50       20.41       17.28    16
tt     buf_8   fall  RC      delay             49       3.4       7.4       10.00        0.50       96.51       89.88     0
tt     buf_8   fall  RC      transition        49       8.2      29.7       28.17        0.50       22.66       17.47    21
tt     inv_2   rise  C-only  delay             49      15.0      33.2     1500.00        0.50      256.99      192.87    42
tt     inv_2   rise  C-only  transition        49      17.0      29.6       10.00        0.50       13.22       10.20    29
tt     inv_2   fall  C-only  delay             49       2.0    -458.3     1500.00        1.48      -30.10       -5.39     7
tt     inv_2   fall  C-only  transition        49       1.1       7.5       23.05        0.50        7.48        6.96     0
ngspice grid decks: 0 run in -0.0 s of wall time summed, 98 cached
drivers in ngspice at tt: extracted from the kit's layouts, buf_8 RC (median error 4.8%); inv_2 C-only (median error 7.1%, misses its table on the rise edge)
```

OpenSTA against ngspice at tt with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 122.212 ps (cell 118.905 ps, wire 3.307 ps), ngspice grounded 127.496 ps (cell 124.181 ps, wire 3.316 ps), error -4.145% (cell -4.138%, wire -0.007%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 146.576 ps (cell 143.283 ps, wire 3.292 ps), ngspice grounded 155.070 ps (cell 151.801 ps, wire 3.268 ps), error -5.478% (cell -5.493%, wire +0.015%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 134.945 ps (cell 131.628 ps, wire 3.317 ps), ngspice grounded 151.635 ps (cell 148.331 ps, wire 3.304 ps), error -11.007% (cell -11.015%, wire +0.009%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 82.588 ps (cell 79.283 ps, wire 3.305 ps), ngspice grounded 82.176 ps (cell 78.864 ps, wire 3.312 ps), error +0.501% (cell +0.510%, wire -0.009%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 320.746 ps (cell 179.504 ps, wire 141.242 ps), ngspice grounded 342.134 ps (cell 176.514 ps, wire 165.619 ps), error -6.251% (cell +0.874%, wire -7.125%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 275.256 ps (cell 141.704 ps, wire 133.552 ps), ngspice grounded 294.121 ps (cell 149.325 ps, wire 144.796 ps), error -6.414% (cell -2.591%, wire -3.823%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 618.720 ps (cell 471.836 ps, wire 146.884 ps), ngspice grounded 725.740 ps (cell 568.917 ps, wire 156.824 ps), error -14.746% (cell -13.377%, wire -1.370%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 343.817 ps (cell 197.221 ps, wire 146.596 ps), ngspice grounded 354.210 ps (cell 196.323 ps, wire 157.887 ps), error -2.934% (cell +0.254%, wire -3.188%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 121.833 ps (cell 118.561 ps, wire 3.272 ps), ngspice grounded 127.593 ps (cell 124.270 ps, wire 3.323 ps), error -4.514% (cell -4.474%, wire -0.040%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 146.369 ps (cell 143.111 ps, wire 3.259 ps), ngspice grounded 155.139 ps (cell 151.879 ps, wire 3.261 ps), error -5.653% (cell -5.652%, wire -0.001%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 133.819 ps (cell 130.537 ps, wire 3.282 ps), ngspice grounded 151.755 ps (cell 148.449 ps, wire 3.306 ps), error -11.819% (cell -11.803%, wire -0.016%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 82.035 ps (cell 78.764 ps, wire 3.270 ps), ngspice grounded 82.307 ps (cell 78.993 ps, wire 3.314 ps), error -0.331% (cell -0.277%, wire -0.053%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 322.137 ps (cell 181.610 ps, wire 140.527 ps), ngspice grounded 343.358 ps (cell 177.861 ps, wire 165.497 ps), error -6.180% (cell +1.092%, wire -7.272%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 276.146 ps (cell 143.493 ps, wire 132.653 ps), ngspice grounded 295.099 ps (cell 150.948 ps, wire 144.151 ps), error -6.423% (cell -2.526%, wire -3.896%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 620.246 ps (cell 473.330 ps, wire 146.916 ps), ngspice grounded 727.055 ps (cell 570.127 ps, wire 156.928 ps), error -14.691% (cell -13.314%, wire -1.377%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 345.658 ps (cell 199.794 ps, wire 145.864 ps), ngspice grounded 355.512 ps (cell 197.557 ps, wire 157.955 ps), error -2.772% (cell +0.629%, wire -3.401%); no coupling to a neighbour
sta_delay_err_pct reference = 6.414243 (ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall, error -6.414% of which cell -2.591% and wire -3.823%)
sta_delay_err_pct reduced = 6.422730 (ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall, error -6.423% of which cell -2.526% and wire -3.896%)
listed scope:driver:miss:inv_2:tt:rise: C-only extraction delay +12.8%, transition +19.5%
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__tt_025C_1v80.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 2 | 129 | 8400 | 1.47e-5 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 2 | 13 | 1376 | 6.49e-7 | ladder_m1_l2000 |

## Corner ss

Windowing study at ngspice(hrhc): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 1 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 17.1412 | 17.1412 | 17.1412 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 1 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 26.8572 | ok |
| 1 | 6.5965 | ok |
| 7 | 1.0532 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 28 | 5 | 65 | 9 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 64 | 4 | pass |

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 6.1e-14% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 2.2e-4% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 165.1751 | 164.9919 |  |
| ladder_m1_l2000 | 16 | 17 | 165.3684 | 165.0279 |  |
| ladder_m1_l2000 | 32 | 33 | 165.4168 | 165.0364 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 3.1531 | 3.1480 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 3.1557 | 3.1491 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 194.649 | 194.811 | 0.0167 | 99.447 | 99.349 | 0.0197 | 4.272 | 4.255 | 3.156 | 4.280 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 229.002 | 229.126 | 0.0108 | 68.491 | 68.436 | 0.0160 | 4.243 | 4.255 | 3.156 | 4.237 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 222.415 | 222.616 | 0.0180 | 240.780 | 240.645 | 0.0112 | 4.261 | 4.255 | 3.156 | 4.266 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 123.838 | 124.043 | 0.0332 | 109.943 | 109.844 | 0.0181 | 4.251 | 4.255 | 3.156 | 4.254 | 4.255 | 2.948 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 552.276 | 554.131 | 0.0672 | 612.058 | 611.784 | 0.0090 | 233.165 | 217.876 | 165.417 | 233.234 | 217.876 | 164.409 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 466.134 | 467.678 | 0.0663 | 402.414 | 403.548 | 0.0563 | 215.967 | 217.876 | 165.417 | 215.123 | 217.876 | 164.409 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 1200.354 | 1202.267 | 0.0319 | 1612.030 | 1610.877 | 0.0143 | 221.916 | 217.876 | 165.417 | 222.029 | 217.876 | 164.409 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 624.883 | 626.764 | 0.0602 | 779.931 | 779.340 | 0.0152 | 223.661 | 217.876 | 165.417 | 223.803 | 217.876 | 164.409 |

Drivers at ss: each extracted by Magic from the kit's layout with capacitance only and with resistance and capacitance, and checked alone against the kit's tables; the decks take the extraction whose median error is smaller, and a driver and edge more than 10% from its table is left out of the STA comparison (doc/drivers.rst).

```
check point: entry 3 of index_1 (input transition) and entry 4 of index_2 (load) of each table

corner cell    edge    input ps   load fF  quantity      table ps      plain ps (%)     C-only ps (%)         RC ps (%) plain, ngspice lib ps (%)
ss     buf_8   rise       79.37     50.00  delay           238.28    166.02 (-30.3)    189.21 (-20.6)     222.68 (-6.5)            187.31 (-21.4)
ss     buf_8   rise       79.37     50.00  transition      143.58    101.25 (-29.5)    110.14 (-23.3)     137.66 (-4.1)            108.36 (-24.5)
ss     buf_8   fall       79.37     50.00  delay           262.76    182.99 (-30.4)    215.45 (-18.0)     245.28 (-6.7)            211.48 (-19.5)
ss     buf_8   fall       79.37     50.00  transition       86.28     57.80 (-33.0)     67.05 (-22.3)      85.75 (-0.6)             63.81 (-26.0)
ss     inv_2   rise       79.37     18.77  delay           152.15     150.13 (-1.3)     156.75 (+3.0)    168.16 (+10.5)             160.57 (+5.5)
ss     inv_2   rise       79.37     18.77  transition      144.93     143.14 (-1.2)     150.57 (+3.9)    165.10 (+13.9)             152.89 (+5.5)
ss     inv_2   fall       79.37     18.77  delay           109.05     88.28 (-19.0)     91.53 (-16.1)     97.57 (-10.5)             96.25 (-11.7)
ss     inv_2   fall       79.37     18.77  transition       84.50     65.77 (-22.2)     68.87 (-18.5)     75.74 (-10.4)             69.95 (-17.2)

ss buf_8: C-only median 21.4%, largest 23.3%; RC median 5.3%, largest 6.7%; decks take RC
ss inv_2: C-only median 10.0%, largest 18.5%; RC median 10.5%, largest 13.9%; decks take C-only

misses of the chosen extractions in the format of signoff/pending; the STA comparison leaves out only the edges listed there:
scope:driver:miss:inv_2:ss:fall      C-only extraction of sky130_fd_sc_hd__inv_2 is more than 10% from the kit's ss table: delay -16.1%, transition -18.5%

cell                        style                .ext fF   C-only fF       RC fF  extresist fF   magic s
buf_8 X                     ngspice(hrhc)         2.2816      2.2817      2.2816        3.6046    cached
inv_2 Y                     ngspice(hrhc)         0.6001      0.6001      0.6001        1.1636    cached

ngspice ss plain: cached
ngspice ss C-only: cached
ngspice ss RC: cached
ngspice ss plain, ngspice lib: cached

driver grid: the chosen extraction at every point of each table, against the table value; over counts points more than 10% off
ss buf_8: 7 input transitions x 7 loads, RC
ss inv_2: 7 input transitions x 7 loads, C-only

corner cell    edge  form    quantity      points  median %   worst % at input ps  at load fF measured ps    table ps  over
ss     buf_8   rise  RC      delay             49      10.8     -35.3     5000.00        0.50      549.72      849.89    29
ss     buf_8   rise  RC      transition        49       8.2      13.8      223.61        0.50       34.78       30.56     6
ss     buf_8   fall  RC      delay             49       6.1      -8.1       10.00     5000.00     3847.85     4186.44     0
ss     buf_8   fall  RC      transition        49       6.0      21.5      629.96        0.50       45.75       37.65    14
ss     inv_2   rise  C-only  delay             49       3.4     114.2     5000.00        0.50      669.06      312.32    14
ss     inv_2   rise  C-only  transition        49       2.5      15.5       28.17        0.50       19.65       17.01     4
ss     inv_2   fall  C-only  delay             49      18.7    -128.0     5000.00        0.50      -85.30      304.74    49
ss     inv_2   fall  C-only  transition        49       9.3     -21.2       10.00       62.87      211.85      268.80    23
ngspice grid decks: 0 run in -0.0 s of wall time summed, 98 cached
drivers in ngspice at ss: extracted from the kit's layouts, buf_8 RC (median error 5.3%); inv_2 C-only (median error 10.0%, misses its table on the fall edge)
```

OpenSTA against ngspice at ss with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 206.866 ps (cell 202.585 ps, wire 4.281 ps), ngspice grounded 194.649 ps (cell 190.376 ps, wire 4.272 ps), error +6.277% (cell +6.272%, wire +0.004%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 242.792 ps (cell 238.523 ps, wire 4.268 ps), ngspice grounded 229.002 ps (cell 224.759 ps, wire 4.243 ps), error +6.022% (cell +6.011%, wire +0.011%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 218.248 ps (cell 213.958 ps, wire 4.291 ps), ngspice grounded 222.415 ps (cell 218.154 ps, wire 4.261 ps), error -1.873% (cell -1.887%, wire +0.013%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 149.502 ps (cell 145.219 ps, wire 4.283 ps), ngspice grounded 123.838 ps (cell 119.586 ps, wire 4.251 ps), error +20.724% (cell +20.698%, wire +0.025%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 571.261 ps (cell 369.052 ps, wire 202.209 ps), ngspice grounded 552.276 ps (cell 319.111 ps, wire 233.165 ps), error +3.438% (cell +9.043%, wire -5.605%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 474.368 ps (cell 275.657 ps, wire 198.711 ps), ngspice grounded 466.134 ps (cell 250.167 ps, wire 215.967 ps), error +1.766% (cell +5.469%, wire -3.702%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1169.831 ps (cell 957.625 ps, wire 212.207 ps), ngspice grounded 1200.354 ps (cell 978.438 ps, wire 221.916 ps), error -2.543% (cell -1.734%, wire -0.809%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 735.158 ps (cell 528.837 ps, wire 206.321 ps), ngspice grounded 624.883 ps (cell 401.223 ps, wire 223.661 ps), error +17.647% (cell +20.422%, wire -2.775%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 206.249 ps (cell 202.010 ps, wire 4.240 ps), ngspice grounded 194.811 ps (cell 190.531 ps, wire 4.280 ps), error +5.871% (cell +5.892%, wire -0.021%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 242.435 ps (cell 238.207 ps, wire 4.228 ps), ngspice grounded 229.126 ps (cell 224.888 ps, wire 4.237 ps), error +5.809% (cell +5.813%, wire -0.004%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 216.396 ps (cell 212.147 ps, wire 4.249 ps), ngspice grounded 222.616 ps (cell 218.350 ps, wire 4.266 ps), error -2.794% (cell -2.786%, wire -0.008%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 148.396 ps (cell 144.154 ps, wire 4.242 ps), ngspice grounded 124.043 ps (cell 119.789 ps, wire 4.254 ps), error +19.632% (cell +19.643%, wire -0.010%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 572.125 ps (cell 370.211 ps, wire 201.914 ps), ngspice grounded 554.131 ps (cell 320.897 ps, wire 233.234 ps), error +3.247% (cell +8.899%, wire -5.652%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 476.210 ps (cell 278.895 ps, wire 197.314 ps), ngspice grounded 467.678 ps (cell 252.555 ps, wire 215.123 ps), error +1.824% (cell +5.632%, wire -3.808%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1171.761 ps (cell 959.532 ps, wire 212.229 ps), ngspice grounded 1202.267 ps (cell 980.238 ps, wire 222.029 ps), error -2.537% (cell -1.722%, wire -0.815%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 737.778 ps (cell 531.559 ps, wire 206.218 ps), ngspice grounded 626.764 ps (cell 402.961 ps, wire 223.803 ps), error +17.712% (cell +20.518%, wire -2.806%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
sta_delay_err_pct reference = 6.276604 (fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise, error +6.277% of which cell +6.272% and wire +0.004%)
sta_delay_err_pct reduced = 5.871399 (fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise, error +5.871% of which cell +5.892% and wire -0.021%)
listed scope:driver:miss:inv_2:ss:fall: C-only extraction delay -16.1%, transition -18.5%
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__ss_100C_1v60.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 2 | 129 | 8373 | 3.91e-6 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 2 | 13 | 1372 | 5.98e-6 | ladder_m1_l2000 |

## Corner ff

Windowing study at ngspice(lrlc): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 1 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 16.2294 | 16.2294 | 16.2294 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 1 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 25.4286 | ok |
| 1 | 6.2456 | ok |
| 7 | 0.9972 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 28 | 5 | 65 | 9 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 78 | 4 | pass |

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 9.9e-14% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 1.9e-14% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 82.6124 | 82.5209 |  |
| ladder_m1_l2000 | 16 | 17 | 82.7091 | 82.5389 |  |
| ladder_m1_l2000 | 32 | 33 | 82.7333 | 82.5432 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 1.9033 | 1.8994 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 1.9047 | 1.9001 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 83.848 | 83.911 | 0.0149 | 40.228 | 40.198 | 0.0148 | 2.618 | 2.592 | 1.905 | 2.624 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 113.180 | 113.221 | 0.0073 | 25.886 | 25.884 | 0.0013 | 2.562 | 2.592 | 1.905 | 2.552 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 126.380 | 126.458 | 0.0123 | 125.575 | 125.518 | 0.0091 | 2.600 | 2.592 | 1.905 | 2.603 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 59.900 | 59.983 | 0.0277 | 47.937 | 47.921 | 0.0066 | 2.566 | 2.592 | 1.905 | 2.557 | 2.592 | 1.796 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 222.787 | 223.620 | 0.0748 | 243.375 | 243.487 | 0.0092 | 116.368 | 108.972 | 82.733 | 116.206 | 108.972 | 82.229 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 190.919 | 191.578 | 0.0690 | 147.751 | 149.101 | 0.1828 | 93.259 | 108.972 | 82.733 | 92.850 | 108.972 | 82.229 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 551.524 | 552.446 | 0.0334 | 736.361 | 735.798 | 0.0153 | 111.437 | 108.972 | 82.733 | 111.510 | 108.972 | 82.229 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 223.167 | 224.056 | 0.0796 | 263.353 | 263.397 | 0.0033 | 112.724 | 108.972 | 82.733 | 112.712 | 108.972 | 82.229 |

Drivers at ff: each extracted by Magic from the kit's layout with capacitance only and with resistance and capacitance, and checked alone against the kit's tables; the decks take the extraction whose median error is smaller, and a driver and edge more than 10% from its table is left out of the STA comparison (doc/drivers.rst).

```
check point: entry 3 of index_1 (input transition) and entry 4 of index_2 (load) of each table

corner cell    edge    input ps   load fF  quantity      table ps      plain ps (%)     C-only ps (%)         RC ps (%) plain, ngspice lib ps (%)
ff     buf_8   rise       79.37     50.00  delay           103.23      95.45 (-7.5)     103.90 (+0.6)    114.67 (+11.1)             74.28 (-28.0)
ff     buf_8   rise       79.37     50.00  transition       68.91      64.80 (-6.0)      68.49 (-0.6)     77.62 (+12.6)             46.85 (-32.0)
ff     buf_8   fall       79.37     50.00  delay           118.17     111.33 (-5.8)     122.61 (+3.8)    130.74 (+10.6)             94.41 (-20.1)
ff     buf_8   fall       79.37     50.00  transition       37.64     30.31 (-19.5)      34.06 (-9.5)      39.95 (+6.2)             25.04 (-33.5)
ff     inv_2   rise       53.13     14.73  delay            65.16     78.73 (+20.8)     81.52 (+25.1)     84.75 (+30.1)              64.97 (-0.3)
ff     inv_2   rise       53.13     14.73  transition       55.70     74.51 (+33.8)     78.04 (+40.1)     81.98 (+47.2)              54.13 (-2.8)
ff     inv_2   fall       53.13     14.73  delay            36.42      37.62 (+3.3)      38.76 (+6.4)     40.73 (+11.8)             31.38 (-13.9)
ff     inv_2   fall       53.13     14.73  transition       30.44      29.10 (-4.4)      29.90 (-1.8)      31.36 (+3.0)              28.18 (-7.4)

ff buf_8: C-only median 2.2%, largest 9.5%; RC median 10.9%, largest 12.6%; decks take C-only
ff inv_2: C-only median 15.8%, largest 40.1%; RC median 20.9%, largest 47.2%; decks take C-only

misses of the chosen extractions in the format of signoff/pending; the STA comparison leaves out only the edges listed there:
scope:driver:miss:inv_2:ff:rise      C-only extraction of sky130_fd_sc_hd__inv_2 is more than 10% from the kit's ff table: delay +25.1%, transition +40.1%

cell                        style                .ext fF   C-only fF       RC fF  extresist fF   magic s
buf_8 X                     ngspice(lrlc)         1.7003      1.7003      1.7003        2.8151    cached
inv_2 Y                     ngspice(lrlc)         0.4359      0.4359      0.4359        0.8419    cached

ngspice ff plain: cached
ngspice ff C-only: cached
ngspice ff RC: cached
ngspice ff plain, ngspice lib: cached

driver grid: the chosen extraction at every point of each table, against the table value; over counts points more than 10% off
ff buf_8: 7 input transitions x 7 loads, C-only
ff inv_2: 7 input transitions x 7 loads, C-only

corner cell    edge  form    quantity      points  median %   worst % at input ps  at load fF measured ps    table ps  over
ff     buf_8   rise  C-only  delay             49       6.6   71311.6     1774.77       50.00       87.88       -0.12    20
ff     buf_8   rise  C-only  transition        49       0.8      10.8     1774.77        0.50       44.69       40.32     3
ff     buf_8   fall  C-only  delay             49       7.8      14.5       10.00        0.50       67.88       59.27    20
ff     buf_8   fall  C-only  transition        49      10.1     -20.3       79.37     5000.00     1872.47     2348.81    25
ff     inv_2   rise  C-only  delay             49      18.0      42.6       23.05      433.97     1456.19     1020.95    41
ff     inv_2   rise  C-only  transition        49      33.1      49.0       10.00        0.50       11.00        7.38    47
ff     inv_2   fall  C-only  delay             49       9.5     189.0      282.31        1.54        5.02       -5.64    24
ff     inv_2   fall  C-only  transition        49       1.3       4.7      122.47        0.50       18.75       17.91     0
ngspice grid decks: 0 run in -0.0 s of wall time summed, 98 cached
drivers in ngspice at ff: extracted from the kit's layouts, buf_8 C-only (median error 2.2%); inv_2 C-only (median error 15.8%, misses its table on the rise edge)
```

OpenSTA against ngspice at ff with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 83.512 ps (cell 80.896 ps, wire 2.616 ps), ngspice grounded 83.848 ps (cell 81.230 ps, wire 2.618 ps), error -0.400% (cell -0.398%, wire -0.002%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 106.742 ps (cell 104.138 ps, wire 2.604 ps), ngspice grounded 113.180 ps (cell 110.618 ps, wire 2.562 ps), error -5.688% (cell -5.726%, wire +0.037%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 102.169 ps (cell 99.544 ps, wire 2.625 ps), ngspice grounded 126.380 ps (cell 123.780 ps, wire 2.600 ps), error -19.157% (cell -19.177%, wire +0.020%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 54.272 ps (cell 51.656 ps, wire 2.616 ps), ngspice grounded 59.900 ps (cell 57.334 ps, wire 2.566 ps), error -9.394% (cell -9.478%, wire +0.084%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 214.240 ps (cell 114.353 ps, wire 99.887 ps), ngspice grounded 222.787 ps (cell 106.419 ps, wire 116.368 ps), error -3.837% (cell +3.561%, wire -7.398%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 186.960 ps (cell 94.028 ps, wire 92.932 ps), ngspice grounded 190.919 ps (cell 97.661 ps, wire 93.259 ps), error -2.074% (cell -1.903%, wire -0.171%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 399.075 ps (cell 295.228 ps, wire 103.846 ps), ngspice grounded 551.524 ps (cell 440.087 ps, wire 111.437 ps), error -27.642% (cell -26.265%, wire -1.376%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 212.897 ps (cell 107.402 ps, wire 105.495 ps), ngspice grounded 223.167 ps (cell 110.444 ps, wire 112.724 ps), error -4.602% (cell -1.363%, wire -3.239%); no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 83.115 ps (cell 80.536 ps, wire 2.578 ps), ngspice grounded 83.911 ps (cell 81.286 ps, wire 2.624 ps), error -0.948% (cell -0.894%, wire -0.055%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 106.513 ps (cell 103.945 ps, wire 2.567 ps), ngspice grounded 113.221 ps (cell 110.669 ps, wire 2.552 ps), error -5.925% (cell -5.939%, wire +0.013%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 101.034 ps (cell 98.447 ps, wire 2.587 ps), ngspice grounded 126.458 ps (cell 123.855 ps, wire 2.603 ps), error -20.105% (cell -20.092%, wire -0.013%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 53.683 ps (cell 51.105 ps, wire 2.578 ps), ngspice grounded 59.983 ps (cell 57.425 ps, wire 2.557 ps), error -10.502% (cell -10.537%, wire +0.035%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 215.399 ps (cell 116.146 ps, wire 99.253 ps), ngspice grounded 223.620 ps (cell 107.415 ps, wire 116.206 ps), error -3.676% (cell +3.905%, wire -7.581%); no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 187.491 ps (cell 95.120 ps, wire 92.371 ps), ngspice grounded 191.578 ps (cell 98.728 ps, wire 92.850 ps), error -2.133% (cell -1.883%, wire -0.250%); no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 400.138 ps (cell 296.263 ps, wire 103.875 ps), ngspice grounded 552.446 ps (cell 440.936 ps, wire 111.510 ps), error -27.570% (cell -26.188%, wire -1.382%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 214.236 ps (cell 109.486 ps, wire 104.750 ps), ngspice grounded 224.056 ps (cell 111.344 ps, wire 112.712 ps), error -4.383% (cell -0.829%, wire -3.554%); no coupling to a neighbour
sta_delay_err_pct reference = 9.394285 (fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall, error -9.394% of which cell -9.478% and wire +0.084%)
sta_delay_err_pct reduced = 4.382749 (ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall, error -4.383% of which cell -0.829% and wire -3.554%)
listed scope:driver:miss:inv_2:ff:rise: C-only extraction delay +25.1%, transition +40.1%
listed scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff: -10.50% on inv_2 fall (cell -10.54%, wire +0.04%)
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__ff_n40C_1v95.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 2 | 143 | 9569 | 6.56e-6 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 1 | 9 | 832 | 3.66e-6 | ladder_m1_l2000 |

Every net passed the reduction checks and its delay bound at every corner.

Left out because signoff/pending lists them: ff fill_m1_w014_t05_g02_d60_s1_l200 (left out of the routes).
