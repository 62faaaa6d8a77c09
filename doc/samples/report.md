# oxbow-reduce run

Written by `oxbow-reduce run` on the case table, 10 cases, TICER class thresholds from the coupling_weighted fit of doc/samples/calibration.toml: fill 3.1623 ps, ladder 1.0000 ps, drivers sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__inv_2.

## Corner tt

Windowing study at ngspice(): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 3 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 15.1556 | 15.1556 | 15.1556 | 100.000 | 1 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fill | 58.6665 | 58.6665 | 58.6665 | 100.000 | 1 |
| fill_m1_w014_t1_g1_d40_s1_l500 | fill | 0.0000 | 11.1232 | 11.1232 | 100.000 | 2 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fill | 0.0000 | 24.4835 | 24.4835 | 100.000 | 3 |
| fill_m1_w014_t05_g03_d30_s2_l300 | fill | 26.2400 | 26.2400 | 26.2400 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 3 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 22.5642 | ok |
| 1 | 7.0400 | ok |
| 7 | 1.2138 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 24 | 9 | 65 | 17 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 64 | 4 | pass |
| ladder_m1_l200 | fit | 17 | 12.50 | 15 | 2 | 33 | 3 | pass |
| ladder_m1_l1000 | fit | 33 | 31.25 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_w028_l1500 | fit | 33 | 46.88 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_strap_l1000 | fit | 64 | 31.25 | 59 | 5 | 139 | 15 | pass |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fit | 33 | 31.25 | 29 | 4 | 128 | 12 | pass |
| fill_m1_w014_t1_g1_d40_s1_l500 | fit | 33 | 15.62 | 31 | 2 | 158 | 4 | pass |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fit | 33 | 46.88 | 28 | 5 | 128 | 16 | pass |
| fill_m1_w014_t05_g03_d30_s2_l300 | fit | 33 | 9.38 | 31 | 2 | 158 | 4 | pass |

Calibration at tt. Each class takes the least of its three committed corner values for each objective. The objective is evaluated here over the class's fit cases at this corner; nodes, elements and the ngspice ratios are those of its held-out cases reduced at that threshold. The written routes use the coupling-weighted threshold (Calibrating Reduced Order Parasitic Models, section Quantifying Fringing Field and Coupling Error Profiles).

| Class | Objective | Threshold (ps) | Objective (% RMS) | Coupling-weighted (% RMS) | Worst coupling moment error (%) | Held-out nodes | Reduced nodes | Held-out elements | Reduced elements | Elements kept (%) | Worst delay ratio | Worst slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill | unweighted | 3.1623 | 0.5702 | 0.5702 | 0.0000 | 17 | 2 | 64 | 4 | 6.2 | 0.0322 | 0.0198 |
| fill | coupling_weighted | 3.1623 | 0.5702 | 0.5702 | 0.0000 | 17 | 2 | 64 | 4 | 6.2 | 0.0322 | 0.0198 |
| ladder | unweighted | 1.0000 | 0.7622 | 0.7622 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0176 | 0.0220 |
| ladder | coupling_weighted | 1.0000 | 0.7622 | 0.7622 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0176 | 0.0220 |

The unweighted fit of class fill hides no coupling error beyond the band.
The unweighted fit of class ladder hides no coupling error beyond the band.

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 1.3e-12% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 1.3e-4% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |
| fill_m1_w014_t2_g05_d25_s2_l1000 | total capacitance within 5.4e-13% (fill_m1_w014_t2_g05_d25_s2_l1000), coupling within 0.0e0% (fill_m1_w014_t2_g05_d25_s2_l1000 to fill_m1_w014_t2_g05_d25_s2_l1000_fill_501), DC resistance within 5.1e-5% of the hand calculation (fill_m1_w014_t2_g05_d25_s2_l1000), every port and far end connected |
| fill_m1_w014_t1_g1_d40_s1_l500 | total capacitance within 1.0e-12% (fill_m1_w014_t1_g1_d40_s1_l500), coupling within 0.0e0% (fill_m1_w014_t1_g1_d40_s1_l500 to fill_m1_w014_t1_g1_d40_s1_l500_fill_1), DC resistance within 5.1e-5% of the hand calculation (fill_m1_w014_t1_g1_d40_s1_l500), every port and far end connected |
| fill_m1_w014_t4_g2_d70_s1_l1500 | total capacitance within 8.8e-13% (fill_m1_w014_t4_g2_d70_s1_l1500), coupling within 0.0e0% (fill_m1_w014_t4_g2_d70_s1_l1500 to fill_m1_w014_t4_g2_d70_s1_l1500_fill_1), DC resistance within 5.1e-5% of the hand calculation (fill_m1_w014_t4_g2_d70_s1_l1500), every port and far end connected |
| fill_m1_w014_t05_g03_d30_s2_l300 | total capacitance within 1.0e-12% (fill_m1_w014_t05_g03_d30_s2_l300), coupling within 0.0e0% (fill_m1_w014_t05_g03_d30_s2_l300 to fill_m1_w014_t05_g03_d30_s2_l300_fill_657), DC resistance within 5.1e-5% of the hand calculation (fill_m1_w014_t05_g03_d30_s2_l300), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 116.0705 | 115.9417 |  |
| ladder_m1_l2000 | 16 | 17 | 116.2063 | 115.9670 |  |
| ladder_m1_l2000 | 32 | 33 | 116.2403 | 115.9730 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 2.4243 | 2.4197 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 2.4262 | 2.4206 | yes |
| ladder_m1_l200 | 8 | 9 | 1.7998 | 1.7977 |  |
| ladder_m1_l200 | 16 | 17 | 1.8016 | 1.7984 | yes |
| ladder_m1_l1000 | 8 | 9 | 35.3216 | 35.2893 |  |
| ladder_m1_l1000 | 16 | 17 | 35.3611 | 35.2991 |  |
| ladder_m1_l1000 | 32 | 33 | 35.3710 | 35.3015 | yes |
| ladder_m1_w028_l1500 | 8 | 9 | 34.6605 | 34.6224 |  |
| ladder_m1_w028_l1500 | 16 | 17 | 34.7010 | 34.6300 |  |
| ladder_m1_w028_l1500 | 32 | 33 | 34.7112 | 34.6318 | yes |
| ladder_m1_strap_l1000 | 8 | 16 | 20.6717 | 20.6569 |  |
| ladder_m1_strap_l1000 | 16 | 32 | 20.6934 | 20.6613 |  |
| ladder_m1_strap_l1000 | 32 | 64 | 20.6988 | 20.6623 | yes |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 8 | 9 | 34.4027 | 34.3683 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 16 | 17 | 34.4440 | 34.3773 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 32 | 33 | 34.4537 | 34.3791 | yes |
| fill_m1_w014_t1_g1_d40_s1_l500 | 8 | 9 | 8.6839 | 8.6760 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 16 | 17 | 8.6943 | 8.6791 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 32 | 33 | 8.6970 | 8.6799 | yes |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 8 | 9 | 73.1342 | 73.0641 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 16 | 17 | 73.2178 | 73.0823 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 32 | 33 | 73.2392 | 73.0871 | yes |
| fill_m1_w014_t05_g03_d30_s2_l300 | 8 | 9 | 2.9774 | 2.9747 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 16 | 17 | 2.9846 | 2.9791 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 32 | 33 | 2.9841 | 2.9780 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 127.499 | 127.595 | 0.0151 | 61.711 | 61.650 | 0.0198 | 3.316 | 3.289 | 2.426 | 3.323 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 155.071 | 155.140 | 0.0090 | 41.781 | 41.766 | 0.0072 | 3.268 | 3.289 | 2.426 | 3.261 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 151.632 | 151.754 | 0.0160 | 153.020 | 152.932 | 0.0114 | 3.294 | 3.289 | 2.426 | 3.298 | 3.289 | 2.279 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 82.168 | 82.300 | 0.0322 | 64.358 | 64.322 | 0.0111 | 3.292 | 3.289 | 2.426 | 3.297 | 3.289 | 2.279 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | rise | 110.438 | 110.771 | 0.0605 | 62.684 | 62.448 | 0.0753 | 3.969 | 3.938 | 2.984 | 3.981 | 3.938 | 2.728 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | fall | 134.035 | 134.285 | 0.0374 | 42.245 | 42.133 | 0.0528 | 3.913 | 3.938 | 2.984 | 3.899 | 3.938 | 2.728 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | rise | 131.751 | 132.180 | 0.0652 | 156.086 | 155.788 | 0.0382 | 3.955 | 3.938 | 2.984 | 3.963 | 3.938 | 2.728 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | fall | 64.597 | 65.041 | 0.1373 | 63.178 | 63.007 | 0.0541 | 3.955 | 3.938 | 2.984 | 3.964 | 3.938 | 2.728 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | rise | 143.381 | 144.386 | 0.1403 | 95.572 | 95.066 | 0.1058 | 11.706 | 11.498 | 8.697 | 11.786 | 11.498 | 7.969 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | fall | 159.847 | 160.574 | 0.0910 | 57.828 | 57.819 | 0.0030 | 11.350 | 11.498 | 8.697 | 11.232 | 11.498 | 7.969 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | rise | 214.959 | 216.084 | 0.1047 | 259.581 | 258.806 | 0.0597 | 11.575 | 11.498 | 8.697 | 11.607 | 11.498 | 7.969 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | fall | 106.090 | 107.272 | 0.2229 | 105.932 | 105.527 | 0.0764 | 11.594 | 11.498 | 8.697 | 11.628 | 11.498 | 7.969 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | rise | 215.576 | 216.172 | 0.0553 | 192.353 | 192.196 | 0.0163 | 47.448 | 45.423 | 34.454 | 47.560 | 45.423 | 33.963 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | fall | 206.172 | 206.608 | 0.0423 | 110.957 | 111.319 | 0.0653 | 44.525 | 45.423 | 34.454 | 44.330 | 45.423 | 33.963 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | rise | 416.502 | 417.117 | 0.0295 | 538.334 | 537.934 | 0.0149 | 45.986 | 45.423 | 34.454 | 46.026 | 45.423 | 33.963 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | fall | 201.237 | 201.870 | 0.0629 | 223.970 | 223.800 | 0.0152 | 46.131 | 45.423 | 34.454 | 46.175 | 45.423 | 33.963 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | rise | 294.219 | 294.952 | 0.0498 | 284.785 | 284.647 | 0.0096 | 103.520 | 96.648 | 73.239 | 103.537 | 96.648 | 72.837 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | fall | 267.861 | 268.468 | 0.0453 | 176.960 | 177.504 | 0.0614 | 93.028 | 96.648 | 73.239 | 92.721 | 96.648 | 72.837 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | rise | 592.887 | 593.646 | 0.0256 | 759.561 | 759.048 | 0.0135 | 98.523 | 96.648 | 73.239 | 98.572 | 96.648 | 72.837 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | fall | 294.441 | 295.251 | 0.0550 | 325.479 | 325.305 | 0.0107 | 99.049 | 96.648 | 73.239 | 99.098 | 96.648 | 72.837 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | rise | 224.971 | 225.242 | 0.0241 | 190.272 | 190.196 | 0.0080 | 48.965 | 46.757 | 35.371 | 49.012 | 46.757 | 35.165 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | fall | 219.084 | 219.295 | 0.0193 | 111.024 | 111.184 | 0.0289 | 45.670 | 46.757 | 35.371 | 45.592 | 46.757 | 35.165 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | rise | 422.992 | 423.272 | 0.0133 | 528.195 | 528.006 | 0.0071 | 47.376 | 46.757 | 35.371 | 47.393 | 46.757 | 35.165 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | fall | 209.593 | 209.891 | 0.0284 | 220.379 | 220.304 | 0.0069 | 47.533 | 46.757 | 35.371 | 47.554 | 46.757 | 35.165 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | rise | 110.340 | 110.454 | 0.0207 | 53.760 | 53.676 | 0.0312 | 2.419 | 2.406 | 1.802 | 2.423 | 2.406 | 1.668 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | fall | 137.451 | 137.535 | 0.0121 | 38.202 | 38.170 | 0.0160 | 2.394 | 2.406 | 1.802 | 2.389 | 2.406 | 1.668 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | rise | 119.492 | 119.644 | 0.0254 | 126.776 | 126.664 | 0.0176 | 2.418 | 2.406 | 1.802 | 2.422 | 2.406 | 1.668 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | fall | 62.586 | 62.747 | 0.0516 | 51.535 | 51.482 | 0.0206 | 2.415 | 2.406 | 1.802 | 2.418 | 2.406 | 1.668 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 342.136 | 342.428 | 0.0171 | 381.332 | 381.325 | 0.0003 | 165.620 | 153.105 | 116.240 | 165.597 | 153.105 | 116.070 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 294.121 | 294.358 | 0.0161 | 250.967 | 251.243 | 0.0220 | 144.796 | 153.105 | 116.240 | 144.649 | 153.105 | 116.070 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 725.741 | 726.059 | 0.0088 | 976.062 | 975.869 | 0.0039 | 156.822 | 153.105 | 116.240 | 156.847 | 153.105 | 116.070 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 354.210 | 354.521 | 0.0176 | 428.609 | 428.567 | 0.0019 | 157.887 | 153.105 | 116.240 | 157.904 | 153.105 | 116.070 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | rise | 292.642 | 292.978 | 0.0230 | 307.831 | 307.567 | 0.0172 | 27.704 | 27.288 | 20.699 | 27.717 | 27.288 | 20.556 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | fall | 236.846 | 237.160 | 0.0266 | 149.298 | 149.136 | 0.0217 | 27.588 | 27.288 | 20.699 | 27.591 | 27.288 | 20.556 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | rise | 708.140 | 708.481 | 0.0096 | 957.426 | 957.174 | 0.0053 | 27.399 | 27.288 | 20.699 | 27.402 | 27.288 | 20.556 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | fall | 324.346 | 324.710 | 0.0225 | 388.546 | 388.389 | 0.0081 | 27.421 | 27.288 | 20.699 | 27.425 | 27.288 | 20.556 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | rise | 248.202 | 248.567 | 0.0294 | 250.196 | 249.981 | 0.0172 | 47.269 | 45.723 | 34.711 | 47.310 | 45.723 | 34.500 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | fall | 216.384 | 216.691 | 0.0284 | 133.688 | 133.692 | 0.0007 | 45.818 | 45.723 | 34.711 | 45.777 | 45.723 | 34.500 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | rise | 546.346 | 546.725 | 0.0139 | 735.798 | 735.536 | 0.0071 | 46.133 | 45.723 | 34.711 | 46.146 | 45.723 | 34.500 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | fall | 254.252 | 254.641 | 0.0306 | 302.622 | 302.466 | 0.0103 | 46.230 | 45.723 | 34.711 | 46.245 | 45.723 | 34.500 |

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
ngspice grid decks: 89 run in 872.8 s of wall time summed, 9 cached
drivers in ngspice at tt: extracted from the kit's layouts, buf_8 RC (median error 4.8%); inv_2 C-only (median error 7.1%, misses its table on the rise edge)
```

OpenSTA against ngspice at tt with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 122.212 ps (cell 118.905 ps, wire 3.307 ps), ngspice grounded 127.499 ps (cell 124.183 ps, wire 3.316 ps), error -4.147% (cell -4.139%, wire -0.007%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 146.576 ps (cell 143.283 ps, wire 3.292 ps), ngspice grounded 155.071 ps (cell 151.802 ps, wire 3.268 ps), error -5.478% (cell -5.494%, wire +0.015%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 134.945 ps (cell 131.628 ps, wire 3.317 ps), ngspice grounded 151.632 ps (cell 148.338 ps, wire 3.294 ps), error -11.005% (cell -11.020%, wire +0.015%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 82.588 ps (cell 79.283 ps, wire 3.305 ps), ngspice grounded 82.168 ps (cell 78.876 ps, wire 3.292 ps), error +0.511% (cell +0.495%, wire +0.016%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 106.326 ps (cell 102.306 ps, wire 4.020 ps), ngspice grounded 110.438 ps (cell 106.468 ps, wire 3.969 ps), error -3.723% (cell -3.769%, wire +0.046%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 125.710 ps (cell 121.713 ps, wire 3.996 ps), ngspice grounded 134.035 ps (cell 130.122 ps, wire 3.913 ps), error -6.211% (cell -6.274%, wire +0.062%); no coupling to a neighbour
tt reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 116.787 ps (cell 112.752 ps, wire 4.036 ps), ngspice grounded 131.751 ps (cell 127.796 ps, wire 3.955 ps), error -11.358% (cell -11.419%, wire +0.061%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 66.797 ps (cell 62.782 ps, wire 4.014 ps), ngspice grounded 64.597 ps (cell 60.642 ps, wire 3.955 ps), error +3.405% (cell +3.314%, wire +0.091%); no coupling to a neighbour
tt reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 138.311 ps (cell 127.011 ps, wire 11.300 ps), ngspice grounded 143.381 ps (cell 131.675 ps, wire 11.706 ps), error -3.536% (cell -3.253%, wire -0.283%); no coupling to a neighbour
tt reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 150.729 ps (cell 139.726 ps, wire 11.002 ps), ngspice grounded 159.847 ps (cell 148.497 ps, wire 11.350 ps), error -5.704% (cell -5.487%, wire -0.217%); no coupling to a neighbour
tt reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 186.149 ps (cell 174.693 ps, wire 11.457 ps), ngspice grounded 214.959 ps (cell 203.384 ps, wire 11.575 ps), error -13.402% (cell -13.347%, wire -0.055%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 106.899 ps (cell 95.575 ps, wire 11.324 ps), ngspice grounded 106.090 ps (cell 94.496 ps, wire 11.594 ps), error +0.763% (cell +1.017%, wire -0.254%); no coupling to a neighbour
tt reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 207.567 ps (cell 164.876 ps, wire 42.691 ps), ngspice grounded 215.576 ps (cell 168.128 ps, wire 47.448 ps), error -3.715% (cell -1.509%, wire -2.206%); no coupling to a neighbour
tt reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 193.626 ps (cell 153.170 ps, wire 40.457 ps), ngspice grounded 206.172 ps (cell 161.648 ps, wire 44.525 ps), error -6.085% (cell -4.112%, wire -1.973%); no coupling to a neighbour
tt reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 359.459 ps (cell 314.591 ps, wire 44.868 ps), ngspice grounded 416.502 ps (cell 370.516 ps, wire 45.986 ps), error -13.696% (cell -13.427%, wire -0.269%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 199.512 ps (cell 156.049 ps, wire 43.463 ps), ngspice grounded 201.237 ps (cell 155.106 ps, wire 46.131 ps), error -0.857% (cell +0.469%, wire -1.326%); no coupling to a neighbour
tt reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 277.694 ps (cell 188.772 ps, wire 88.921 ps), ngspice grounded 294.219 ps (cell 190.700 ps, wire 103.520 ps), error -5.617% (cell -0.655%, wire -4.962%); no coupling to a neighbour
tt reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 251.911 ps (cell 166.706 ps, wire 85.205 ps), ngspice grounded 267.861 ps (cell 174.833 ps, wire 93.028 ps), error -5.954% (cell -3.034%, wire -2.920%); no coupling to a neighbour
tt reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 509.359 ps (cell 415.464 ps, wire 93.895 ps), ngspice grounded 592.887 ps (cell 494.364 ps, wire 98.523 ps), error -14.088% (cell -13.308%, wire -0.781%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 288.055 ps (cell 196.352 ps, wire 91.703 ps), ngspice grounded 294.441 ps (cell 195.391 ps, wire 99.049 ps), error -2.169% (cell +0.326%, wire -2.495%); no coupling to a neighbour
tt reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 215.568 ps (cell 171.980 ps, wire 43.588 ps), ngspice grounded 224.971 ps (cell 176.006 ps, wire 48.965 ps), error -4.180% (cell -1.790%, wire -2.390%); no coupling to a neighbour
tt reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 206.266 ps (cell 164.927 ps, wire 41.339 ps), ngspice grounded 219.084 ps (cell 173.414 ps, wire 45.670 ps), error -5.851% (cell -3.874%, wire -1.977%); no coupling to a neighbour
tt reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 364.967 ps (cell 319.001 ps, wire 45.965 ps), ngspice grounded 422.992 ps (cell 375.616 ps, wire 47.376 ps), error -13.718% (cell -13.384%, wire -0.333%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 207.507 ps (cell 163.034 ps, wire 44.472 ps), ngspice grounded 209.593 ps (cell 162.060 ps, wire 47.533 ps), error -0.996% (cell +0.465%, wire -1.460%); no coupling to a neighbour
tt reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 105.121 ps (cell 102.726 ps, wire 2.396 ps), ngspice grounded 110.340 ps (cell 107.921 ps, wire 2.419 ps), error -4.730% (cell -4.709%, wire -0.021%); no coupling to a neighbour
tt reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 129.072 ps (cell 126.682 ps, wire 2.390 ps), ngspice grounded 137.451 ps (cell 135.057 ps, wire 2.394 ps), error -6.096% (cell -6.093%, wire -0.003%); no coupling to a neighbour
tt reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 104.357 ps (cell 101.957 ps, wire 2.400 ps), ngspice grounded 119.492 ps (cell 117.074 ps, wire 2.418 ps), error -12.666% (cell -12.651%, wire -0.015%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 63.325 ps (cell 60.933 ps, wire 2.392 ps), ngspice grounded 62.586 ps (cell 60.171 ps, wire 2.415 ps), error +1.182% (cell +1.218%, wire -0.036%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 320.746 ps (cell 179.504 ps, wire 141.242 ps), ngspice grounded 342.136 ps (cell 176.516 ps, wire 165.620 ps), error -6.252% (cell +0.873%, wire -7.125%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 275.256 ps (cell 141.704 ps, wire 133.552 ps), ngspice grounded 294.121 ps (cell 149.325 ps, wire 144.796 ps), error -6.414% (cell -2.591%, wire -3.823%); no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 618.720 ps (cell 471.836 ps, wire 146.884 ps), ngspice grounded 725.741 ps (cell 568.919 ps, wire 156.822 ps), error -14.746% (cell -13.377%, wire -1.369%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 343.817 ps (cell 197.221 ps, wire 146.596 ps), ngspice grounded 354.210 ps (cell 196.323 ps, wire 157.887 ps), error -2.934% (cell +0.254%, wire -3.188%); no coupling to a neighbour
tt reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 301.855 ps (cell 241.535 ps, wire 60.319 ps), ngspice grounded 292.642 ps (cell 264.938 ps, wire 27.704 ps), error +3.148% (cell -7.997%, wire +11.145%); no coupling to a neighbour
tt reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 238.264 ps (cell 179.969 ps, wire 58.295 ps), ngspice grounded 236.846 ps (cell 209.258 ps, wire 27.588 ps), error +0.599% (cell -12.366%, wire +12.965%); no coupling to a neighbour
tt reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 619.039 ps (cell 556.515 ps, wire 62.524 ps), ngspice grounded 708.140 ps (cell 680.741 ps, wire 27.399 ps), error -12.582% (cell -17.543%, wire +4.960%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 335.769 ps (cell 274.566 ps, wire 61.203 ps), ngspice grounded 324.346 ps (cell 296.925 ps, wire 27.421 ps), error +3.522% (cell -6.893%, wire +10.415%); no coupling to a neighbour
tt reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 241.165 ps (cell 197.337 ps, wire 43.828 ps), ngspice grounded 248.202 ps (cell 200.932 ps, wire 47.269 ps), error -2.835% (cell -1.449%, wire -1.386%); no coupling to a neighbour
tt reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 201.443 ps (cell 159.783 ps, wire 41.660 ps), ngspice grounded 216.384 ps (cell 170.566 ps, wire 45.818 ps), error -6.905% (cell -4.983%, wire -1.922%); no coupling to a neighbour
tt reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 468.042 ps (cell 422.806 ps, wire 45.236 ps), ngspice grounded 546.346 ps (cell 500.213 ps, wire 46.133 ps), error -14.332% (cell -14.168%, wire -0.164%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 252.198 ps (cell 207.847 ps, wire 44.350 ps), ngspice grounded 254.252 ps (cell 208.022 ps, wire 46.230 ps), error -0.808% (cell -0.069%, wire -0.739%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 121.833 ps (cell 118.561 ps, wire 3.272 ps), ngspice grounded 127.595 ps (cell 124.272 ps, wire 3.323 ps), error -4.516% (cell -4.476%, wire -0.040%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 146.369 ps (cell 143.111 ps, wire 3.259 ps), ngspice grounded 155.140 ps (cell 151.880 ps, wire 3.261 ps), error -5.654% (cell -5.652%, wire -0.001%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 133.819 ps (cell 130.537 ps, wire 3.282 ps), ngspice grounded 151.754 ps (cell 148.456 ps, wire 3.298 ps), error -11.818% (cell -11.808%, wire -0.011%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 82.035 ps (cell 78.764 ps, wire 3.270 ps), ngspice grounded 82.300 ps (cell 79.003 ps, wire 3.297 ps), error -0.323% (cell -0.291%, wire -0.032%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 105.637 ps (cell 101.723 ps, wire 3.913 ps), ngspice grounded 110.771 ps (cell 106.790 ps, wire 3.981 ps), error -4.635% (cell -4.574%, wire -0.061%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 125.375 ps (cell 121.483 ps, wire 3.893 ps), ngspice grounded 134.285 ps (cell 130.386 ps, wire 3.899 ps), error -6.635% (cell -6.631%, wire -0.004%); no coupling to a neighbour
tt reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 114.589 ps (cell 110.662 ps, wire 3.928 ps), ngspice grounded 132.180 ps (cell 128.217 ps, wire 3.963 ps), error -13.308% (cell -13.282%, wire -0.027%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 65.874 ps (cell 61.967 ps, wire 3.908 ps), ngspice grounded 65.041 ps (cell 61.077 ps, wire 3.964 ps), error +1.282% (cell +1.368%, wire -0.086%); no coupling to a neighbour
tt reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 139.181 ps (cell 127.912 ps, wire 11.270 ps), ngspice grounded 144.386 ps (cell 132.601 ps, wire 11.786 ps), error -3.605% (cell -3.248%, wire -0.357%); no coupling to a neighbour
tt reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 151.768 ps (cell 140.773 ps, wire 10.995 ps), ngspice grounded 160.574 ps (cell 149.342 ps, wire 11.232 ps), error -5.484% (cell -5.336%, wire -0.148%); no coupling to a neighbour
tt reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 186.758 ps (cell 175.336 ps, wire 11.422 ps), ngspice grounded 216.084 ps (cell 204.477 ps, wire 11.607 ps), error -13.572% (cell -13.486%, wire -0.085%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 107.871 ps (cell 96.575 ps, wire 11.296 ps), ngspice grounded 107.272 ps (cell 95.644 ps, wire 11.628 ps), error +0.558% (cell +0.867%, wire -0.309%); no coupling to a neighbour
tt reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 207.940 ps (cell 165.359 ps, wire 42.582 ps), ngspice grounded 216.172 ps (cell 168.612 ps, wire 47.560 ps), error -3.808% (cell -1.505%, wire -2.303%); no coupling to a neighbour
tt reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 194.043 ps (cell 153.879 ps, wire 40.164 ps), ngspice grounded 206.608 ps (cell 162.278 ps, wire 44.330 ps), error -6.082% (cell -4.065%, wire -2.016%); no coupling to a neighbour
tt reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 358.942 ps (cell 314.221 ps, wire 44.721 ps), ngspice grounded 417.117 ps (cell 371.091 ps, wire 46.026 ps), error -13.947% (cell -13.634%, wire -0.313%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 199.773 ps (cell 156.430 ps, wire 43.344 ps), ngspice grounded 201.870 ps (cell 155.695 ps, wire 46.175 ps), error -1.039% (cell +0.364%, wire -1.402%); no coupling to a neighbour
tt reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 278.578 ps (cell 189.923 ps, wire 88.655 ps), ngspice grounded 294.952 ps (cell 191.415 ps, wire 103.537 ps), error -5.551% (cell -0.506%, wire -5.046%); no coupling to a neighbour
tt reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 252.227 ps (cell 167.463 ps, wire 84.764 ps), ngspice grounded 268.468 ps (cell 175.747 ps, wire 92.721 ps), error -6.049% (cell -3.086%, wire -2.964%); no coupling to a neighbour
tt reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 510.005 ps (cell 416.141 ps, wire 93.864 ps), ngspice grounded 593.646 ps (cell 495.074 ps, wire 98.572 ps), error -14.089% (cell -13.296%, wire -0.793%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 289.039 ps (cell 197.588 ps, wire 91.451 ps), ngspice grounded 295.251 ps (cell 196.153 ps, wire 99.098 ps), error -2.104% (cell +0.486%, wire -2.590%); no coupling to a neighbour
tt reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 216.319 ps (cell 172.680 ps, wire 43.639 ps), ngspice grounded 225.242 ps (cell 176.230 ps, wire 49.012 ps), error -3.961% (cell -1.576%, wire -2.385%); no coupling to a neighbour
tt reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 206.561 ps (cell 165.283 ps, wire 41.279 ps), ngspice grounded 219.295 ps (cell 173.703 ps, wire 45.592 ps), error -5.807% (cell -3.840%, wire -1.967%); no coupling to a neighbour
tt reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 365.261 ps (cell 319.293 ps, wire 45.968 ps), ngspice grounded 423.272 ps (cell 375.879 ps, wire 47.393 ps), error -13.705% (cell -13.369%, wire -0.337%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 207.921 ps (cell 163.451 ps, wire 44.470 ps), ngspice grounded 209.891 ps (cell 162.338 ps, wire 47.554 ps), error -0.939% (cell +0.530%, wire -1.469%); no coupling to a neighbour
tt reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 105.221 ps (cell 102.825 ps, wire 2.396 ps), ngspice grounded 110.454 ps (cell 108.031 ps, wire 2.423 ps), error -4.738% (cell -4.713%, wire -0.025%); no coupling to a neighbour
tt reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 129.163 ps (cell 126.772 ps, wire 2.391 ps), ngspice grounded 137.535 ps (cell 135.146 ps, wire 2.389 ps), error -6.087% (cell -6.088%, wire +0.001%); no coupling to a neighbour
tt reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 104.496 ps (cell 102.096 ps, wire 2.400 ps), ngspice grounded 119.644 ps (cell 117.222 ps, wire 2.422 ps), error -12.660% (cell -12.642%, wire -0.019%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 63.476 ps (cell 61.084 ps, wire 2.392 ps), ngspice grounded 62.747 ps (cell 60.329 ps, wire 2.418 ps), error +1.161% (cell +1.202%, wire -0.041%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 321.064 ps (cell 180.012 ps, wire 141.052 ps), ngspice grounded 342.428 ps (cell 176.830 ps, wire 165.597 ps), error -6.239% (cell +0.929%, wire -7.168%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 275.475 ps (cell 142.139 ps, wire 133.336 ps), ngspice grounded 294.358 ps (cell 149.708 ps, wire 144.649 ps), error -6.415% (cell -2.571%, wire -3.843%); no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 619.084 ps (cell 472.192 ps, wire 146.892 ps), ngspice grounded 726.059 ps (cell 569.212 ps, wire 156.847 ps), error -14.734% (cell -13.362%, wire -1.371%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 344.261 ps (cell 197.846 ps, wire 146.415 ps), ngspice grounded 354.521 ps (cell 196.617 ps, wire 157.904 ps), error -2.894% (cell +0.347%, wire -3.241%); no coupling to a neighbour
tt reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 289.253 ps (cell 259.952 ps, wire 29.301 ps), ngspice grounded 292.978 ps (cell 265.261 ps, wire 27.717 ps), error -1.271% (cell -1.812%, wire +0.541%); no coupling to a neighbour
tt reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 225.492 ps (cell 197.171 ps, wire 28.321 ps), ngspice grounded 237.160 ps (cell 209.569 ps, wire 27.591 ps), error -4.920% (cell -5.228%, wire +0.308%); no coupling to a neighbour
tt reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 604.375 ps (cell 574.755 ps, wire 29.620 ps), ngspice grounded 708.481 ps (cell 681.078 ps, wire 27.402 ps), error -14.694% (cell -15.007%, wire +0.313%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 325.377 ps (cell 295.967 ps, wire 29.409 ps), ngspice grounded 324.710 ps (cell 297.285 ps, wire 27.425 ps), error +0.205% (cell -0.406%, wire +0.611%); no coupling to a neighbour
tt reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 241.588 ps (cell 197.749 ps, wire 43.839 ps), ngspice grounded 248.567 ps (cell 201.257 ps, wire 47.310 ps), error -2.807% (cell -1.411%, wire -1.396%); no coupling to a neighbour
tt reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 201.857 ps (cell 160.270 ps, wire 41.586 ps), ngspice grounded 216.691 ps (cell 170.914 ps, wire 45.777 ps), error -6.846% (cell -4.912%, wire -1.934%); no coupling to a neighbour
tt reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 468.398 ps (cell 423.161 ps, wire 45.237 ps), ngspice grounded 546.725 ps (cell 500.579 ps, wire 46.146 ps), error -14.327% (cell -14.160%, wire -0.166%), left out by scope:driver:miss:inv_2:tt:rise; no coupling to a neighbour
tt reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 253.191 ps (cell 208.824 ps, wire 44.367 ps), ngspice grounded 254.641 ps (cell 208.396 ps, wire 46.245 ps), error -0.569% (cell +0.168%, wire -0.738%); no coupling to a neighbour
sta_delay_err_pct reference = 6.904735 (ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall, error -6.905% of which cell -4.983% and wire -1.922%)
sta_delay_err_pct reduced = 6.845785 (ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall, error -6.846% of which cell -4.912% and wire -1.934%)
listed scope:driver:miss:inv_2:tt:rise: C-only extraction delay +12.8%, transition +19.5%
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__tt_025C_1v80.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 10 | 1003 | 69960 | 1.47e-5 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 10 | 93 | 7836 | 6.02e-6 | ladder_m1_strap_l1000 |

## Corner ss

Windowing study at ngspice(hrhc): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 3 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 17.1412 | 17.1412 | 17.1412 | 100.000 | 1 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fill | 58.7500 | 58.7500 | 58.7500 | 100.000 | 1 |
| fill_m1_w014_t1_g1_d40_s1_l500 | fill | 0.0000 | 10.4225 | 10.4225 | 100.000 | 2 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fill | 0.0000 | 21.9978 | 21.9978 | 100.000 | 3 |
| fill_m1_w014_t05_g03_d30_s2_l300 | fill | 28.0291 | 28.0291 | 28.0291 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 3 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 26.8572 | ok |
| 1 | 6.5965 | ok |
| 7 | 1.0532 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 24 | 9 | 65 | 17 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 64 | 4 | pass |
| ladder_m1_l200 | fit | 33 | 6.25 | 31 | 2 | 65 | 3 | pass |
| ladder_m1_l1000 | fit | 33 | 31.25 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_w028_l1500 | fit | 33 | 46.88 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_strap_l1000 | fit | 64 | 31.25 | 57 | 7 | 139 | 22 | pass |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fit | 33 | 31.25 | 29 | 4 | 128 | 12 | pass |
| fill_m1_w014_t1_g1_d40_s1_l500 | fit | 33 | 15.62 | 31 | 2 | 158 | 4 | pass |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fit | 33 | 46.88 | 28 | 5 | 128 | 16 | pass |
| fill_m1_w014_t05_g03_d30_s2_l300 | fit | 33 | 9.38 | 31 | 2 | 158 | 4 | pass |

Calibration at ss. Each class takes the least of its three committed corner values for each objective. The objective is evaluated here over the class's fit cases at this corner; nodes, elements and the ngspice ratios are those of its held-out cases reduced at that threshold. The written routes use the coupling-weighted threshold (Calibrating Reduced Order Parasitic Models, section Quantifying Fringing Field and Coupling Error Profiles).

| Class | Objective | Threshold (ps) | Objective (% RMS) | Coupling-weighted (% RMS) | Worst coupling moment error (%) | Held-out nodes | Reduced nodes | Held-out elements | Reduced elements | Elements kept (%) | Worst delay ratio | Worst slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill | unweighted | 3.1623 | 0.5831 | 0.5831 | 0.0000 | 17 | 2 | 64 | 4 | 6.2 | 0.0335 | 0.0203 |
| fill | coupling_weighted | 3.1623 | 0.5831 | 0.5831 | 0.0000 | 17 | 2 | 64 | 4 | 6.2 | 0.0335 | 0.0203 |
| ladder | unweighted | 1.0000 | 0.6864 | 0.6864 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0161 | 0.0131 |
| ladder | coupling_weighted | 1.0000 | 0.6864 | 0.6864 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0161 | 0.0131 |

The unweighted fit of class fill hides no coupling error beyond the band.
The unweighted fit of class ladder hides no coupling error beyond the band.

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 6.1e-14% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 2.2e-4% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |
| fill_m1_w014_t2_g05_d25_s2_l1000 | total capacitance within 6.1e-14% (fill_m1_w014_t2_g05_d25_s2_l1000), coupling within 0.0e0% (fill_m1_w014_t2_g05_d25_s2_l1000 to fill_m1_w014_t2_g05_d25_s2_l1000_fill_501), DC resistance within 8.8e-5% of the hand calculation (fill_m1_w014_t2_g05_d25_s2_l1000), every port and far end connected |
| fill_m1_w014_t1_g1_d40_s1_l500 | total capacitance within 1.8e-12% (fill_m1_w014_t1_g1_d40_s1_l500), coupling within 0.0e0% (fill_m1_w014_t1_g1_d40_s1_l500 to fill_m1_w014_t1_g1_d40_s1_l500_fill_1), DC resistance within 2.2e-4% of the hand calculation (fill_m1_w014_t1_g1_d40_s1_l500), every port and far end connected |
| fill_m1_w014_t4_g2_d70_s1_l1500 | total capacitance within 1.4e-12% (fill_m1_w014_t4_g2_d70_s1_l1500), coupling within 0.0e0% (fill_m1_w014_t4_g2_d70_s1_l1500 to fill_m1_w014_t4_g2_d70_s1_l1500_fill_1), DC resistance within 1.5e-5% of the hand calculation (fill_m1_w014_t4_g2_d70_s1_l1500), every port and far end connected |
| fill_m1_w014_t05_g03_d30_s2_l300 | total capacitance within 2.7e-12% (fill_m1_w014_t05_g03_d30_s2_l300), coupling within 0.0e0% (fill_m1_w014_t05_g03_d30_s2_l300 to fill_m1_w014_t05_g03_d30_s2_l300_fill_657), DC resistance within 1.5e-5% of the hand calculation (fill_m1_w014_t05_g03_d30_s2_l300), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 165.1751 | 164.9919 |  |
| ladder_m1_l2000 | 16 | 17 | 165.3684 | 165.0279 |  |
| ladder_m1_l2000 | 32 | 33 | 165.4168 | 165.0364 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 3.1531 | 3.1480 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 3.1557 | 3.1491 | yes |
| ladder_m1_l200 | 8 | 9 | 2.3967 | 2.3942 |  |
| ladder_m1_l200 | 16 | 17 | 2.3991 | 2.3950 |  |
| ladder_m1_l200 | 32 | 33 | 2.3998 | 2.3952 | yes |
| ladder_m1_l1000 | 8 | 9 | 48.6301 | 48.5846 |  |
| ladder_m1_l1000 | 16 | 17 | 48.6853 | 48.5973 |  |
| ladder_m1_l1000 | 32 | 33 | 48.6991 | 48.6004 | yes |
| ladder_m1_w028_l1500 | 8 | 9 | 49.3849 | 49.3305 |  |
| ladder_m1_w028_l1500 | 16 | 17 | 49.4427 | 49.3413 |  |
| ladder_m1_w028_l1500 | 32 | 33 | 49.4572 | 49.3438 | yes |
| ladder_m1_strap_l1000 | 8 | 16 | 29.2472 | 29.2260 |  |
| ladder_m1_strap_l1000 | 16 | 32 | 29.2779 | 29.2321 |  |
| ladder_m1_strap_l1000 | 32 | 64 | 29.2856 | 29.2336 | yes |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 8 | 9 | 47.1464 | 47.0981 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 16 | 17 | 47.2030 | 47.1101 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 32 | 33 | 47.2164 | 47.1125 | yes |
| fill_m1_w014_t1_g1_d40_s1_l500 | 8 | 9 | 11.9194 | 11.9083 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 16 | 17 | 11.9337 | 11.9122 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 32 | 33 | 11.9373 | 11.9132 | yes |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 8 | 9 | 101.5344 | 101.4338 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 16 | 17 | 101.6516 | 101.4585 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 32 | 33 | 101.6813 | 101.4647 | yes |
| fill_m1_w014_t05_g03_d30_s2_l300 | 8 | 9 | 4.1908 | 4.1868 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 16 | 17 | 4.2009 | 4.1930 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 32 | 33 | 4.2003 | 4.1914 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 194.657 | 194.818 | 0.0166 | 99.462 | 99.361 | 0.0203 | 4.277 | 4.255 | 3.156 | 4.282 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 229.001 | 229.125 | 0.0108 | 68.519 | 68.466 | 0.0156 | 4.241 | 4.255 | 3.156 | 4.235 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 222.423 | 222.623 | 0.0179 | 240.734 | 240.598 | 0.0113 | 4.278 | 4.255 | 3.156 | 4.280 | 4.255 | 2.948 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 123.857 | 124.065 | 0.0335 | 109.915 | 109.828 | 0.0159 | 4.279 | 4.255 | 3.156 | 4.286 | 4.255 | 2.948 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | rise | 179.402 | 179.927 | 0.0586 | 105.262 | 104.918 | 0.0654 | 5.566 | 5.539 | 4.200 | 5.581 | 5.539 | 3.838 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | fall | 209.673 | 210.086 | 0.0394 | 71.436 | 71.227 | 0.0584 | 5.520 | 5.539 | 4.200 | 5.508 | 5.539 | 3.838 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | rise | 212.176 | 212.828 | 0.0615 | 259.566 | 259.143 | 0.0326 | 5.568 | 5.539 | 4.200 | 5.570 | 5.539 | 3.838 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | fall | 109.622 | 110.276 | 0.1194 | 118.635 | 118.335 | 0.0505 | 5.560 | 5.539 | 4.200 | 5.569 | 5.539 | 3.838 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | rise | 228.144 | 229.678 | 0.1345 | 157.151 | 156.360 | 0.1006 | 15.964 | 15.765 | 11.937 | 16.044 | 15.765 | 10.927 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | fall | 246.046 | 247.242 | 0.0972 | 98.049 | 97.770 | 0.0570 | 15.683 | 15.765 | 11.937 | 15.594 | 15.765 | 10.927 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | rise | 340.048 | 341.745 | 0.0998 | 423.010 | 421.915 | 0.0518 | 15.837 | 15.765 | 11.937 | 15.875 | 15.765 | 10.927 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | fall | 176.828 | 178.554 | 0.1952 | 194.408 | 193.630 | 0.0800 | 15.871 | 15.765 | 11.937 | 15.919 | 15.765 | 10.927 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | rise | 342.039 | 342.923 | 0.0516 | 308.975 | 308.670 | 0.0198 | 64.258 | 62.232 | 47.216 | 64.374 | 62.232 | 46.538 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | fall | 319.764 | 320.462 | 0.0436 | 183.954 | 184.183 | 0.0249 | 62.359 | 62.232 | 47.216 | 62.220 | 62.232 | 46.538 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | rise | 663.885 | 664.783 | 0.0271 | 867.682 | 867.123 | 0.0129 | 62.817 | 62.232 | 47.216 | 62.857 | 62.232 | 46.538 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | fall | 341.468 | 342.371 | 0.0528 | 404.643 | 404.278 | 0.0180 | 63.034 | 62.232 | 47.216 | 63.085 | 62.232 | 46.538 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | rise | 462.546 | 463.666 | 0.0484 | 455.458 | 455.098 | 0.0158 | 141.488 | 134.104 | 101.681 | 141.578 | 134.104 | 101.127 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | fall | 409.581 | 410.544 | 0.0470 | 285.279 | 285.671 | 0.0275 | 134.333 | 134.104 | 101.681 | 133.990 | 134.104 | 101.127 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | rise | 953.345 | 954.480 | 0.0238 | 1239.609 | 1238.875 | 0.0118 | 136.066 | 134.104 | 101.681 | 136.115 | 134.104 | 101.127 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | fall | 500.471 | 501.647 | 0.0470 | 589.605 | 589.154 | 0.0153 | 136.843 | 134.104 | 101.681 | 136.910 | 134.104 | 101.127 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | rise | 353.656 | 354.077 | 0.0238 | 308.081 | 307.924 | 0.0102 | 66.514 | 64.309 | 48.699 | 66.566 | 64.309 | 48.411 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | fall | 333.873 | 334.216 | 0.0205 | 184.617 | 184.709 | 0.0100 | 64.364 | 64.309 | 48.699 | 64.307 | 64.309 | 48.411 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | rise | 673.889 | 674.314 | 0.0126 | 860.933 | 860.661 | 0.0063 | 64.944 | 64.309 | 48.699 | 64.962 | 64.309 | 48.411 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | fall | 352.284 | 352.721 | 0.0248 | 402.144 | 401.962 | 0.0091 | 65.182 | 64.309 | 48.699 | 65.207 | 64.309 | 48.411 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | rise | 173.079 | 173.260 | 0.0210 | 87.792 | 87.667 | 0.0283 | 3.204 | 3.194 | 2.400 | 3.208 | 3.194 | 2.214 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | fall | 208.613 | 208.752 | 0.0134 | 62.715 | 62.642 | 0.0231 | 3.186 | 3.194 | 2.400 | 3.182 | 3.194 | 2.214 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | rise | 180.449 | 180.685 | 0.0262 | 202.462 | 202.300 | 0.0160 | 3.188 | 3.194 | 2.400 | 3.189 | 3.194 | 2.214 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | fall | 97.818 | 98.061 | 0.0497 | 92.402 | 92.294 | 0.0235 | 3.208 | 3.194 | 2.400 | 3.212 | 3.194 | 2.214 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 552.280 | 552.724 | 0.0161 | 612.061 | 611.990 | 0.0023 | 233.168 | 217.876 | 165.417 | 233.190 | 217.876 | 165.175 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 466.137 | 466.508 | 0.0159 | 402.414 | 402.678 | 0.0131 | 215.976 | 217.876 | 165.417 | 215.782 | 217.876 | 165.175 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 1200.353 | 1200.820 | 0.0078 | 1612.026 | 1611.753 | 0.0034 | 221.914 | 217.876 | 165.417 | 221.941 | 217.876 | 165.175 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 624.886 | 625.337 | 0.0144 | 779.934 | 779.788 | 0.0037 | 223.662 | 217.876 | 165.417 | 223.695 | 217.876 | 165.175 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | rise | 485.347 | 485.696 | 0.0144 | 519.031 | 518.779 | 0.0097 | 39.034 | 38.604 | 29.286 | 39.047 | 38.604 | 29.111 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | fall | 385.035 | 385.359 | 0.0168 | 271.085 | 270.898 | 0.0138 | 39.134 | 38.604 | 29.286 | 39.146 | 38.604 | 29.111 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | rise | 1179.619 | 1179.968 | 0.0059 | 1597.772 | 1597.532 | 0.0030 | 38.725 | 38.604 | 29.286 | 38.728 | 38.604 | 29.111 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | fall | 583.677 | 584.040 | 0.0124 | 731.308 | 731.128 | 0.0049 | 38.762 | 38.604 | 29.286 | 38.766 | 38.604 | 29.111 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | rise | 410.838 | 411.384 | 0.0266 | 418.661 | 418.340 | 0.0154 | 66.761 | 65.145 | 49.457 | 66.804 | 65.145 | 49.156 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | fall | 350.180 | 350.658 | 0.0273 | 234.399 | 234.296 | 0.0088 | 66.263 | 65.145 | 49.457 | 66.252 | 65.145 | 49.156 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | rise | 912.490 | 913.049 | 0.0123 | 1230.101 | 1229.737 | 0.0059 | 65.590 | 65.145 | 49.457 | 65.604 | 65.145 | 49.156 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | fall | 457.282 | 457.844 | 0.0246 | 569.012 | 568.749 | 0.0093 | 65.749 | 65.145 | 49.457 | 65.765 | 65.145 | 49.156 |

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
ngspice grid decks: 98 run in 699.1 s of wall time summed, 0 cached
drivers in ngspice at ss: extracted from the kit's layouts, buf_8 RC (median error 5.3%); inv_2 C-only (median error 10.0%, misses its table on the fall edge)
```

OpenSTA against ngspice at ss with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 206.866 ps (cell 202.585 ps, wire 4.281 ps), ngspice grounded 194.657 ps (cell 190.380 ps, wire 4.277 ps), error +6.272% (cell +6.270%, wire +0.002%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 242.792 ps (cell 238.523 ps, wire 4.268 ps), ngspice grounded 229.001 ps (cell 224.761 ps, wire 4.241 ps), error +6.022% (cell +6.010%, wire +0.012%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 218.248 ps (cell 213.958 ps, wire 4.291 ps), ngspice grounded 222.423 ps (cell 218.145 ps, wire 4.278 ps), error -1.877% (cell -1.883%, wire +0.006%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 149.502 ps (cell 145.219 ps, wire 4.283 ps), ngspice grounded 123.857 ps (cell 119.578 ps, wire 4.279 ps), error +20.705% (cell +20.702%, wire +0.003%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 190.549 ps (cell 184.934 ps, wire 5.615 ps), ngspice grounded 179.402 ps (cell 173.836 ps, wire 5.566 ps), error +6.214% (cell +6.186%, wire +0.027%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 224.220 ps (cell 218.629 ps, wire 5.591 ps), ngspice grounded 209.673 ps (cell 204.153 ps, wire 5.520 ps), error +6.938% (cell +6.904%, wire +0.034%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 211.239 ps (cell 205.606 ps, wire 5.633 ps), ngspice grounded 212.176 ps (cell 206.608 ps, wire 5.568 ps), error -0.441% (cell -0.472%, wire +0.031%); no coupling to a neighbour
ss reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 135.613 ps (cell 129.993 ps, wire 5.620 ps), ngspice grounded 109.622 ps (cell 104.062 ps, wire 5.560 ps), error +23.710% (cell +23.655%, wire +0.055%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 244.315 ps (cell 228.738 ps, wire 15.577 ps), ngspice grounded 228.144 ps (cell 212.180 ps, wire 15.964 ps), error +7.088% (cell +7.258%, wire -0.170%); no coupling to a neighbour
ss reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 264.470 ps (cell 249.057 ps, wire 15.413 ps), ngspice grounded 246.046 ps (cell 230.364 ps, wire 15.683 ps), error +7.488% (cell +7.598%, wire -0.110%); no coupling to a neighbour
ss reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 333.010 ps (cell 317.295 ps, wire 15.715 ps), ngspice grounded 340.048 ps (cell 324.211 ps, wire 15.837 ps), error -2.070% (cell -2.034%, wire -0.036%); no coupling to a neighbour
ss reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 214.199 ps (cell 198.558 ps, wire 15.642 ps), ngspice grounded 176.828 ps (cell 160.958 ps, wire 15.871 ps), error +21.134% (cell +21.264%, wire -0.130%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 365.707 ps (cell 305.954 ps, wire 59.753 ps), ngspice grounded 342.039 ps (cell 277.782 ps, wire 64.258 ps), error +6.920% (cell +8.237%, wire -1.317%); no coupling to a neighbour
ss reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 334.266 ps (cell 277.449 ps, wire 56.817 ps), ngspice grounded 319.764 ps (cell 257.405 ps, wire 62.359 ps), error +4.535% (cell +6.268%, wire -1.733%); no coupling to a neighbour
ss reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 648.756 ps (cell 587.071 ps, wire 61.684 ps), ngspice grounded 663.885 ps (cell 601.069 ps, wire 62.817 ps), error -2.279% (cell -2.108%, wire -0.171%); no coupling to a neighbour
ss reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 412.002 ps (cell 351.062 ps, wire 60.940 ps), ngspice grounded 341.468 ps (cell 278.435 ps, wire 63.034 ps), error +20.656% (cell +21.269%, wire -0.613%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 486.106 ps (cell 361.419 ps, wire 124.687 ps), ngspice grounded 462.546 ps (cell 321.058 ps, wire 141.488 ps), error +5.094% (cell +8.726%, wire -3.632%); no coupling to a neighbour
ss reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 419.765 ps (cell 297.634 ps, wire 122.131 ps), ngspice grounded 409.581 ps (cell 275.247 ps, wire 134.333 ps), error +2.486% (cell +5.466%, wire -2.979%); no coupling to a neighbour
ss reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 925.258 ps (cell 793.620 ps, wire 131.638 ps), ngspice grounded 953.345 ps (cell 817.279 ps, wire 136.066 ps), error -2.946% (cell -2.482%, wire -0.464%); no coupling to a neighbour
ss reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 592.762 ps (cell 464.244 ps, wire 128.518 ps), ngspice grounded 500.471 ps (cell 363.627 ps, wire 136.843 ps), error +18.441% (cell +20.104%, wire -1.663%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 377.465 ps (cell 316.017 ps, wire 61.448 ps), ngspice grounded 353.656 ps (cell 287.142 ps, wire 66.514 ps), error +6.732% (cell +8.165%, wire -1.432%); no coupling to a neighbour
ss reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 347.579 ps (cell 289.134 ps, wire 58.445 ps), ngspice grounded 333.873 ps (cell 269.509 ps, wire 64.364 ps), error +4.105% (cell +5.878%, wire -1.773%); no coupling to a neighbour
ss reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 655.656 ps (cell 592.066 ps, wire 63.590 ps), ngspice grounded 673.889 ps (cell 608.944 ps, wire 64.944 ps), error -2.706% (cell -2.505%, wire -0.201%); no coupling to a neighbour
ss reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 422.191 ps (cell 359.423 ps, wire 62.768 ps), ngspice grounded 352.284 ps (cell 287.102 ps, wire 65.182 ps), error +19.844% (cell +20.529%, wire -0.685%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 182.326 ps (cell 179.142 ps, wire 3.183 ps), ngspice grounded 173.079 ps (cell 169.875 ps, wire 3.204 ps), error +5.343% (cell +5.355%, wire -0.012%); no coupling to a neighbour
ss reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 221.639 ps (cell 218.461 ps, wire 3.178 ps), ngspice grounded 208.613 ps (cell 205.427 ps, wire 3.186 ps), error +6.244% (cell +6.248%, wire -0.004%); no coupling to a neighbour
ss reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 176.015 ps (cell 172.827 ps, wire 3.188 ps), ngspice grounded 180.449 ps (cell 177.261 ps, wire 3.188 ps), error -2.457% (cell -2.458%, wire +0.000%); no coupling to a neighbour
ss reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 118.089 ps (cell 114.906 ps, wire 3.183 ps), ngspice grounded 97.818 ps (cell 94.610 ps, wire 3.208 ps), error +20.723% (cell +20.748%, wire -0.025%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 571.261 ps (cell 369.052 ps, wire 202.209 ps), ngspice grounded 552.280 ps (cell 319.112 ps, wire 233.168 ps), error +3.437% (cell +9.042%, wire -5.606%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 474.368 ps (cell 275.657 ps, wire 198.711 ps), ngspice grounded 466.137 ps (cell 250.161 ps, wire 215.976 ps), error +1.766% (cell +5.470%, wire -3.704%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1169.831 ps (cell 957.625 ps, wire 212.207 ps), ngspice grounded 1200.353 ps (cell 978.439 ps, wire 221.914 ps), error -2.543% (cell -1.734%, wire -0.809%); no coupling to a neighbour
ss reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 735.158 ps (cell 528.837 ps, wire 206.321 ps), ngspice grounded 624.886 ps (cell 401.224 ps, wire 223.662 ps), error +17.647% (cell +20.422%, wire -2.775%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 551.991 ps (cell 465.199 ps, wire 86.793 ps), ngspice grounded 485.347 ps (cell 446.313 ps, wire 39.034 ps), error +13.731% (cell +3.891%, wire +9.840%), left out by scope:sta:miss:reference:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 428.512 ps (cell 345.022 ps, wire 83.490 ps), ngspice grounded 385.035 ps (cell 345.901 ps, wire 39.134 ps), error +11.292% (cell -0.228%, wire +11.520%), left out by scope:sta:miss:reference:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1169.375 ps (cell 1080.576 ps, wire 88.799 ps), ngspice grounded 1179.619 ps (cell 1140.894 ps, wire 38.725 ps), error -0.868% (cell -5.113%, wire +4.245%), left out by scope:sta:miss:reference:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 733.139 ps (cell 645.075 ps, wire 88.065 ps), ngspice grounded 583.677 ps (cell 544.916 ps, wire 38.762 ps), error +25.607% (cell +17.160%, wire +8.447%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 443.921 ps (cell 380.556 ps, wire 63.365 ps), ngspice grounded 410.838 ps (cell 344.076 ps, wire 66.761 ps), error +8.053% (cell +8.879%, wire -0.827%); no coupling to a neighbour
ss reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 367.081 ps (cell 306.438 ps, wire 60.643 ps), ngspice grounded 350.180 ps (cell 283.918 ps, wire 66.263 ps), error +4.826% (cell +6.431%, wire -1.605%); no coupling to a neighbour
ss reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 889.884 ps (cell 825.219 ps, wire 64.665 ps), ngspice grounded 912.490 ps (cell 846.900 ps, wire 65.590 ps), error -2.477% (cell -2.376%, wire -0.101%); no coupling to a neighbour
ss reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 555.542 ps (cell 491.372 ps, wire 64.170 ps), ngspice grounded 457.282 ps (cell 391.532 ps, wire 65.749 ps), error +21.488% (cell +21.833%, wire -0.345%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 206.249 ps (cell 202.010 ps, wire 4.240 ps), ngspice grounded 194.818 ps (cell 190.536 ps, wire 4.282 ps), error +5.867% (cell +5.889%, wire -0.022%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 242.435 ps (cell 238.207 ps, wire 4.228 ps), ngspice grounded 229.125 ps (cell 224.890 ps, wire 4.235 ps), error +5.809% (cell +5.812%, wire -0.003%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 216.396 ps (cell 212.147 ps, wire 4.249 ps), ngspice grounded 222.623 ps (cell 218.343 ps, wire 4.280 ps), error -2.797% (cell -2.783%, wire -0.014%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 148.396 ps (cell 144.154 ps, wire 4.242 ps), ngspice grounded 124.065 ps (cell 119.779 ps, wire 4.286 ps), error +19.611% (cell +19.647%, wire -0.036%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 189.727 ps (cell 184.214 ps, wire 5.512 ps), ngspice grounded 179.927 ps (cell 174.346 ps, wire 5.581 ps), error +5.446% (cell +5.484%, wire -0.038%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 223.845 ps (cell 218.354 ps, wire 5.491 ps), ngspice grounded 210.086 ps (cell 204.578 ps, wire 5.508 ps), error +6.549% (cell +6.558%, wire -0.008%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 208.249 ps (cell 202.720 ps, wire 5.529 ps), ngspice grounded 212.828 ps (cell 207.258 ps, wire 5.570 ps), error -2.151% (cell -2.132%, wire -0.019%); no coupling to a neighbour
ss reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 134.194 ps (cell 128.678 ps, wire 5.516 ps), ngspice grounded 110.276 ps (cell 104.708 ps, wire 5.569 ps), error +21.689% (cell +21.737%, wire -0.047%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 245.507 ps (cell 229.945 ps, wire 15.562 ps), ngspice grounded 229.678 ps (cell 213.633 ps, wire 16.044 ps), error +6.892% (cell +7.102%, wire -0.210%); no coupling to a neighbour
ss reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 265.593 ps (cell 250.187 ps, wire 15.406 ps), ngspice grounded 247.242 ps (cell 231.648 ps, wire 15.594 ps), error +7.422% (cell +7.498%, wire -0.076%); no coupling to a neighbour
ss reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 334.177 ps (cell 318.486 ps, wire 15.691 ps), ngspice grounded 341.745 ps (cell 325.870 ps, wire 15.875 ps), error -2.215% (cell -2.161%, wire -0.054%); no coupling to a neighbour
ss reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 215.550 ps (cell 199.929 ps, wire 15.621 ps), ngspice grounded 178.554 ps (cell 162.636 ps, wire 15.919 ps), error +20.720% (cell +20.886%, wire -0.167%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 366.338 ps (cell 306.655 ps, wire 59.682 ps), ngspice grounded 342.923 ps (cell 278.549 ps, wire 64.374 ps), error +6.828% (cell +8.196%, wire -1.368%); no coupling to a neighbour
ss reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 335.013 ps (cell 278.365 ps, wire 56.648 ps), ngspice grounded 320.462 ps (cell 258.242 ps, wire 62.220 ps), error +4.541% (cell +6.279%, wire -1.739%); no coupling to a neighbour
ss reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 648.538 ps (cell 586.954 ps, wire 61.584 ps), ngspice grounded 664.783 ps (cell 601.926 ps, wire 62.857 ps), error -2.444% (cell -2.252%, wire -0.192%); no coupling to a neighbour
ss reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 412.324 ps (cell 351.478 ps, wire 60.847 ps), ngspice grounded 342.371 ps (cell 279.285 ps, wire 63.085 ps), error +20.432% (cell +21.086%, wire -0.654%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 487.388 ps (cell 362.817 ps, wire 124.570 ps), ngspice grounded 463.666 ps (cell 322.088 ps, wire 141.578 ps), error +5.116% (cell +8.784%, wire -3.668%); no coupling to a neighbour
ss reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 420.862 ps (cell 299.306 ps, wire 121.556 ps), ngspice grounded 410.544 ps (cell 276.554 ps, wire 133.990 ps), error +2.513% (cell +5.542%, wire -3.029%); no coupling to a neighbour
ss reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 926.245 ps (cell 794.623 ps, wire 131.622 ps), ngspice grounded 954.480 ps (cell 818.365 ps, wire 136.115 ps), error -2.958% (cell -2.487%, wire -0.471%); no coupling to a neighbour
ss reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 594.069 ps (cell 465.548 ps, wire 128.521 ps), ngspice grounded 501.647 ps (cell 364.737 ps, wire 136.910 ps), error +18.424% (cell +20.096%, wire -1.672%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 377.959 ps (cell 316.496 ps, wire 61.463 ps), ngspice grounded 354.077 ps (cell 287.511 ps, wire 66.566 ps), error +6.745% (cell +8.186%, wire -1.441%); no coupling to a neighbour
ss reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 348.048 ps (cell 289.649 ps, wire 58.398 ps), ngspice grounded 334.216 ps (cell 269.909 ps, wire 64.307 ps), error +4.139% (cell +5.907%, wire -1.768%); no coupling to a neighbour
ss reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 656.054 ps (cell 592.462 ps, wire 63.592 ps), ngspice grounded 674.314 ps (cell 609.352 ps, wire 64.962 ps), error -2.708% (cell -2.505%, wire -0.203%); no coupling to a neighbour
ss reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 422.658 ps (cell 359.886 ps, wire 62.773 ps), ngspice grounded 352.721 ps (cell 287.514 ps, wire 65.207 ps), error +19.828% (cell +20.518%, wire -0.690%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 182.494 ps (cell 179.311 ps, wire 3.183 ps), ngspice grounded 173.260 ps (cell 170.052 ps, wire 3.208 ps), error +5.330% (cell +5.344%, wire -0.014%); no coupling to a neighbour
ss reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 221.782 ps (cell 218.604 ps, wire 3.178 ps), ngspice grounded 208.752 ps (cell 205.570 ps, wire 3.182 ps), error +6.242% (cell +6.244%, wire -0.002%); no coupling to a neighbour
ss reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 176.221 ps (cell 173.033 ps, wire 3.188 ps), ngspice grounded 180.685 ps (cell 177.496 ps, wire 3.189 ps), error -2.471% (cell -2.470%, wire -0.000%); no coupling to a neighbour
ss reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 118.239 ps (cell 115.056 ps, wire 3.183 ps), ngspice grounded 98.061 ps (cell 94.850 ps, wire 3.212 ps), error +20.577% (cell +20.606%, wire -0.029%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 570.225 ps (cell 367.840 ps, wire 202.385 ps), ngspice grounded 552.724 ps (cell 319.534 ps, wire 233.190 ps), error +3.166% (cell +8.740%, wire -5.573%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 474.810 ps (cell 276.451 ps, wire 198.359 ps), ngspice grounded 466.508 ps (cell 250.726 ps, wire 215.782 ps), error +1.780% (cell +5.514%, wire -3.735%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1170.291 ps (cell 958.079 ps, wire 212.212 ps), ngspice grounded 1200.820 ps (cell 978.878 ps, wire 221.941 ps), error -2.542% (cell -1.732%, wire -0.810%); no coupling to a neighbour
ss reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 735.783 ps (cell 529.489 ps, wire 206.294 ps), ngspice grounded 625.337 ps (cell 401.641 ps, wire 223.695 ps), error +17.662% (cell +20.445%, wire -2.783%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 559.030 ps (cell 475.578 ps, wire 83.451 ps), ngspice grounded 485.696 ps (cell 446.649 ps, wire 39.047 ps), error +15.099% (cell +5.956%, wire +9.142%), left out by scope:sta:miss:reduced:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 435.726 ps (cell 355.897 ps, wire 79.829 ps), ngspice grounded 385.359 ps (cell 346.213 ps, wire 39.146 ps), error +13.070% (cell +2.513%, wire +10.557%), left out by scope:sta:miss:reduced:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 1175.184 ps (cell 1090.013 ps, wire 85.171 ps), ngspice grounded 1179.968 ps (cell 1141.240 ps, wire 38.728 ps), error -0.405% (cell -4.341%, wire +3.936%), left out by scope:sta:miss:reduced:ladder_m1_strap_l1000:ss; no coupling to a neighbour
ss reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 740.664 ps (cell 656.135 ps, wire 84.529 ps), ngspice grounded 584.040 ps (cell 545.274 ps, wire 38.766 ps), error +26.817% (cell +18.982%, wire +7.836%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
ss reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 444.456 ps (cell 381.084 ps, wire 63.372 ps), ngspice grounded 411.384 ps (cell 344.580 ps, wire 66.804 ps), error +8.039% (cell +8.873%, wire -0.834%); no coupling to a neighbour
ss reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 367.592 ps (cell 306.961 ps, wire 60.631 ps), ngspice grounded 350.658 ps (cell 284.406 ps, wire 66.252 ps), error +4.829% (cell +6.432%, wire -1.603%); no coupling to a neighbour
ss reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 890.398 ps (cell 825.733 ps, wire 64.666 ps), ngspice grounded 913.049 ps (cell 847.445 ps, wire 65.604 ps), error -2.481% (cell -2.378%, wire -0.103%); no coupling to a neighbour
ss reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 556.122 ps (cell 491.956 ps, wire 64.167 ps), ngspice grounded 457.844 ps (cell 392.079 ps, wire 65.765 ps), error +21.465% (cell +21.815%, wire -0.349%), left out by scope:driver:miss:inv_2:ss:fall; no coupling to a neighbour
sta_delay_err_pct reference = 8.052668 (ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise, error +8.053% of which cell +8.879% and wire -0.827%)
sta_delay_err_pct reduced = 8.039325 (ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise, error +8.039% of which cell +8.873% and wire -0.834%)
listed scope:driver:miss:inv_2:ss:fall: C-only extraction delay -16.1%, transition -18.5%
listed scope:sta:miss:reference:ladder_m1_strap_l1000:ss: +13.73% on buf_8 rise (cell +3.89%, wire +9.84%)
listed scope:sta:miss:reduced:ladder_m1_strap_l1000:ss: +15.10% on buf_8 rise (cell +5.96%, wire +9.14%)
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__ss_100C_1v60.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 9 | 896 | 64225 | 1.39e-5 | ladder_m1_w028_l1500 |
| routes.spef | 9 | 78 | 6819 | 1.94e-5 | fill_m1_w014_t4_g2_d70_s1_l1500 |

## Corner ff

Windowing study at ngspice(lrlc): the victim's total coupling in Magic's flat extraction at halos of 1 to 20 um. A case needs the smallest halo that captures 99% of its coupling at 20 um, and every stage below extracts with the largest class halo, 3 um. The article's claim is that halo boundaries capture at least 99 percent of the coupling of an infinite-domain 3D solver (Calibrating Reduced Order Parasitic Models, section Foundry Techfile Qualification and Signoff Flow Execution); the reference here is Magic at 20 um, not a field solver.

| Case | Class | Coupling at 1 um (fF) | at 8 um (fF) | at 20 um (fF) | Share at 8 um (%) | Halo needed (um) |
| --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | fill | 16.2294 | 16.2294 | 16.2294 | 100.000 | 1 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fill | 55.6250 | 55.6250 | 55.6250 | 100.000 | 1 |
| fill_m1_w014_t1_g1_d40_s1_l500 | fill | 0.0000 | 9.8681 | 9.8681 | 100.000 | 2 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fill | 0.0000 | 20.8277 | 20.8277 | 100.000 | 3 |
| fill_m1_w014_t05_g03_d30_s2_l300 | fill | 26.5382 | 26.5382 | 26.5382 | 100.000 | 1 |

| Class | Halo (um) | Least share at 8 um (%) |
| --- | --- | --- |
| fill | 3 | 100.000 |

Spacing sweep of the bus class at the default 8 um halo, 0 monotonicity violations.

| Spacing (um) | Victim coupling (fF) | Check |
| --- | --- | --- |
| 0.14 | 25.4286 | ok |
| 1 | 6.2456 | ok |
| 7 | 0.9972 | ok |

| Case | Role | Nodes | Section (um) | Eliminated | Reduced nodes | Elements | Reduced elements | Checks |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | held_out | 33 | 62.50 | 24 | 9 | 65 | 17 | pass |
| fill_m1_w014_t05_g02_d60_s1_l200 | held_out | 17 | 12.50 | 15 | 2 | 78 | 4 | pass |
| ladder_m1_l200 | fit | 17 | 12.50 | 15 | 2 | 33 | 3 | pass |
| ladder_m1_l1000 | fit | 33 | 31.25 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_w028_l1500 | fit | 33 | 46.88 | 28 | 5 | 65 | 9 | pass |
| ladder_m1_strap_l1000 | fit | 64 | 31.25 | 59 | 5 | 139 | 15 | pass |
| fill_m1_w014_t2_g05_d25_s2_l1000 | fit | 33 | 31.25 | 30 | 3 | 128 | 8 | pass |
| fill_m1_w014_t1_g1_d40_s1_l500 | fit | 33 | 15.62 | 31 | 2 | 158 | 4 | pass |
| fill_m1_w014_t4_g2_d70_s1_l1500 | fit | 33 | 46.88 | 28 | 5 | 128 | 16 | pass |
| fill_m1_w014_t05_g03_d30_s2_l300 | fit | 33 | 9.38 | 31 | 2 | 167 | 4 | pass |

Calibration at ff. Each class takes the least of its three committed corner values for each objective. The objective is evaluated here over the class's fit cases at this corner; nodes, elements and the ngspice ratios are those of its held-out cases reduced at that threshold. The written routes use the coupling-weighted threshold (Calibrating Reduced Order Parasitic Models, section Quantifying Fringing Field and Coupling Error Profiles).

| Class | Objective | Threshold (ps) | Objective (% RMS) | Coupling-weighted (% RMS) | Worst coupling moment error (%) | Held-out nodes | Reduced nodes | Held-out elements | Reduced elements | Elements kept (%) | Worst delay ratio | Worst slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill | unweighted | 3.1623 | 0.7765 | 0.7765 | 0.0000 | 17 | 2 | 78 | 4 | 5.1 | 0.0279 | 0.0148 |
| fill | coupling_weighted | 3.1623 | 0.7765 | 0.7765 | 0.0000 | 17 | 2 | 78 | 4 | 5.1 | 0.0279 | 0.0148 |
| ladder | unweighted | 1.0000 | 0.7507 | 0.7507 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0190 | 0.0430 |
| ladder | coupling_weighted | 1.0000 | 0.7507 | 0.7507 | 0.0000 | 33 | 9 | 65 | 17 | 26.2 | 0.0190 | 0.0430 |

The unweighted fit of class fill hides no coupling error beyond the band.
The unweighted fit of class ladder hides no coupling error beyond the band.

Extraction checks against Magic's flat extraction of the same layout (worst net or pair named; limits 0.5% for capacitance and coupling, 2% for DC resistance).

| Case | Worst values |
| --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | total capacitance within 9.9e-14% (fill_m1_w014_t05_g02_d60_s1_l200), coupling within 0.0e0% (fill_m1_w014_t05_g02_d60_s1_l200 to fill_m1_w014_t05_g02_d60_s1_l200_fill_1), DC resistance within 2.1e-13% of the hand calculation (fill_m1_w014_t05_g02_d60_s1_l200), every port and far end connected |
| fill_m1_w014_t2_g05_d25_s2_l1000 | total capacitance within 1.7e-13% (fill_m1_w014_t2_g05_d25_s2_l1000), coupling within 0.0e0% (fill_m1_w014_t2_g05_d25_s2_l1000 to fill_m1_w014_t2_g05_d25_s2_l1000_fill_501), DC resistance within 5.9e-13% of the hand calculation (fill_m1_w014_t2_g05_d25_s2_l1000), every port and far end connected |
| fill_m1_w014_t1_g1_d40_s1_l500 | total capacitance within 2.0e-12% (fill_m1_w014_t1_g1_d40_s1_l500), coupling within 0.0e0% (fill_m1_w014_t1_g1_d40_s1_l500 to fill_m1_w014_t1_g1_d40_s1_l500_fill_1), DC resistance within 4.3e-4% of the hand calculation (fill_m1_w014_t1_g1_d40_s1_l500), every port and far end connected |
| fill_m1_w014_t4_g2_d70_s1_l1500 | total capacitance within 1.7e-12% (fill_m1_w014_t4_g2_d70_s1_l1500), coupling within 0.0e0% (fill_m1_w014_t4_g2_d70_s1_l1500 to fill_m1_w014_t4_g2_d70_s1_l1500_fill_1), DC resistance within 1.3e-4% of the hand calculation (fill_m1_w014_t4_g2_d70_s1_l1500), every port and far end connected |
| fill_m1_w014_t05_g03_d30_s2_l300 | total capacitance within 1.6e-12% (fill_m1_w014_t05_g03_d30_s2_l300), coupling within 0.0e0% (fill_m1_w014_t05_g03_d30_s2_l300 to fill_m1_w014_t05_g03_d30_s2_l300_fill_657), DC resistance within 5.7e-13% of the hand calculation (fill_m1_w014_t05_g03_d30_s2_l300), every port and far end connected |

Refinement: sections, nodes, D2M and ideal-step far-end delay at each level; the marked level is the one kept.

| Case | Sections | Nodes | D2M (ps) | Step delay (ps) | Kept |
| --- | --- | --- | --- | --- | --- |
| ladder_m1_l2000 | 8 | 9 | 82.6124 | 82.5209 |  |
| ladder_m1_l2000 | 16 | 17 | 82.7091 | 82.5389 |  |
| ladder_m1_l2000 | 32 | 33 | 82.7333 | 82.5432 | yes |
| fill_m1_w014_t05_g02_d60_s1_l200 | 8 | 9 | 1.9033 | 1.8994 |  |
| fill_m1_w014_t05_g02_d60_s1_l200 | 16 | 17 | 1.9047 | 1.9001 | yes |
| ladder_m1_l200 | 8 | 9 | 1.3610 | 1.3592 |  |
| ladder_m1_l200 | 16 | 17 | 1.3623 | 1.3597 | yes |
| ladder_m1_l1000 | 8 | 9 | 25.9342 | 25.9107 |  |
| ladder_m1_l1000 | 16 | 17 | 25.9628 | 25.9183 |  |
| ladder_m1_l1000 | 32 | 33 | 25.9700 | 25.9201 | yes |
| ladder_m1_w028_l1500 | 8 | 9 | 24.6698 | 24.6428 |  |
| ladder_m1_w028_l1500 | 16 | 17 | 24.6987 | 24.6482 |  |
| ladder_m1_w028_l1500 | 32 | 33 | 24.7059 | 24.6495 | yes |
| ladder_m1_strap_l1000 | 8 | 16 | 14.8027 | 14.7922 |  |
| ladder_m1_strap_l1000 | 16 | 32 | 14.8182 | 14.7954 |  |
| ladder_m1_strap_l1000 | 32 | 64 | 14.8221 | 14.7962 | yes |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 8 | 9 | 24.9275 | 24.9032 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 16 | 17 | 24.9573 | 24.9098 |  |
| fill_m1_w014_t2_g05_d25_s2_l1000 | 32 | 33 | 24.9643 | 24.9111 | yes |
| fill_m1_w014_t1_g1_d40_s1_l500 | 8 | 9 | 6.2934 | 6.2877 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 16 | 17 | 6.3008 | 6.2900 |  |
| fill_m1_w014_t1_g1_d40_s1_l500 | 32 | 33 | 6.3027 | 6.2907 | yes |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 8 | 9 | 51.7478 | 51.6997 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 16 | 17 | 51.8065 | 51.7133 |  |
| fill_m1_w014_t4_g2_d70_s1_l1500 | 32 | 33 | 51.8215 | 51.7168 | yes |
| fill_m1_w014_t05_g03_d30_s2_l300 | 8 | 9 | 2.1795 | 2.1776 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 16 | 17 | 2.1848 | 2.1809 |  |
| fill_m1_w014_t05_g03_d30_s2_l300 | 32 | 33 | 2.1845 | 2.1801 | yes |

Delay is driver input to far end, wire delay driver output to far end, both at half the supply. Elmore and D2M are the far end's estimates from the moments of the network driven at its driver port by an ideal step, with the load and with quiet neighbours held at their driver ports as in the decks, so they are the same for every driver and edge. None of them is gated.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio | Reference wire (ps) | Reference Elmore (ps) | Reference D2M (ps) | Reduced wire (ps) | Reduced Elmore (ps) | Reduced D2M (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 83.849 | 83.912 | 0.0149 | 40.228 | 40.198 | 0.0148 | 2.618 | 2.592 | 1.905 | 2.624 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 113.181 | 113.222 | 0.0073 | 25.886 | 25.884 | 0.0013 | 2.562 | 2.592 | 1.905 | 2.552 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 126.382 | 126.460 | 0.0122 | 125.600 | 125.540 | 0.0094 | 2.606 | 2.592 | 1.905 | 2.608 | 2.592 | 1.796 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 59.902 | 59.986 | 0.0279 | 47.958 | 47.938 | 0.0085 | 2.565 | 2.592 | 1.905 | 2.558 | 2.592 | 1.796 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | rise | 69.239 | 69.475 | 0.0682 | 38.824 | 38.686 | 0.0687 | 2.914 | 2.884 | 2.184 | 2.927 | 2.884 | 1.998 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__buf_8 | fall | 93.083 | 93.241 | 0.0339 | 25.468 | 25.429 | 0.0194 | 2.850 | 2.884 | 2.184 | 2.832 | 2.884 | 1.998 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | rise | 103.898 | 104.186 | 0.0555 | 121.236 | 121.029 | 0.0342 | 2.895 | 2.884 | 2.184 | 2.899 | 2.884 | 1.998 |
| fill_m1_w014_t05_g03_d30_s2_l300 | sky130_fd_sc_hd__inv_2 | fall | 43.028 | 43.332 | 0.1414 | 38.828 | 38.754 | 0.0368 | 2.901 | 2.884 | 2.184 | 2.908 | 2.884 | 1.998 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | rise | 91.935 | 92.592 | 0.1431 | 59.658 | 59.396 | 0.0880 | 8.521 | 8.343 | 6.303 | 8.592 | 8.343 | 5.783 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__buf_8 | fall | 111.297 | 111.705 | 0.0734 | 32.906 | 33.028 | 0.0613 | 8.098 | 8.343 | 6.303 | 7.949 | 8.343 | 5.783 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | rise | 167.099 | 167.825 | 0.0868 | 198.198 | 197.683 | 0.0521 | 8.395 | 8.343 | 6.303 | 8.418 | 8.343 | 5.783 |
| fill_m1_w014_t1_g1_d40_s1_l500 | sky130_fd_sc_hd__inv_2 | fall | 69.980 | 70.768 | 0.2254 | 64.297 | 64.204 | 0.0289 | 8.426 | 8.343 | 6.303 | 8.461 | 8.343 | 5.783 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | rise | 140.947 | 141.984 | 0.1472 | 122.855 | 122.467 | 0.0631 | 34.406 | 32.923 | 24.964 | 34.472 | 32.923 | 24.589 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__buf_8 | fall | 139.831 | 140.573 | 0.1061 | 61.342 | 61.945 | 0.1965 | 30.323 | 32.923 | 24.964 | 30.115 | 32.923 | 24.589 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | rise | 322.766 | 323.832 | 0.0661 | 412.668 | 411.911 | 0.0367 | 33.312 | 32.923 | 24.964 | 33.339 | 32.923 | 24.589 |
| fill_m1_w014_t2_g05_d25_s2_l1000 | sky130_fd_sc_hd__inv_2 | fall | 129.898 | 131.055 | 0.1782 | 136.816 | 136.573 | 0.0355 | 33.557 | 32.923 | 24.964 | 33.594 | 32.923 | 24.589 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | rise | 191.291 | 191.752 | 0.0482 | 178.587 | 178.585 | 0.0002 | 72.923 | 68.437 | 51.821 | 72.896 | 68.437 | 51.536 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__buf_8 | fall | 180.451 | 180.815 | 0.0404 | 100.219 | 100.905 | 0.1369 | 59.811 | 68.437 | 51.821 | 59.598 | 68.437 | 51.536 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | rise | 447.459 | 447.947 | 0.0218 | 564.608 | 564.274 | 0.0118 | 69.699 | 68.437 | 51.821 | 69.733 | 68.437 | 51.536 |
| fill_m1_w014_t4_g2_d70_s1_l1500 | sky130_fd_sc_hd__inv_2 | fall | 187.645 | 188.176 | 0.0566 | 195.582 | 195.585 | 0.0004 | 70.399 | 68.437 | 51.821 | 70.402 | 68.437 | 51.536 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | rise | 148.380 | 148.550 | 0.0229 | 122.545 | 122.515 | 0.0048 | 36.022 | 34.368 | 25.970 | 36.058 | 34.368 | 25.821 |
| ladder_m1_l1000 | sky130_fd_sc_hd__buf_8 | fall | 152.201 | 152.312 | 0.0146 | 62.370 | 62.594 | 0.0718 | 31.399 | 34.368 | 25.970 | 31.301 | 34.368 | 25.821 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | rise | 331.208 | 331.390 | 0.0110 | 407.702 | 407.574 | 0.0063 | 34.804 | 34.368 | 25.970 | 34.815 | 34.368 | 25.821 |
| ladder_m1_l1000 | sky130_fd_sc_hd__inv_2 | fall | 138.732 | 138.932 | 0.0287 | 136.062 | 136.057 | 0.0008 | 35.076 | 34.368 | 25.970 | 35.091 | 34.368 | 25.821 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | rise | 71.113 | 71.189 | 0.0213 | 33.515 | 33.471 | 0.0220 | 1.837 | 1.825 | 1.362 | 1.842 | 1.825 | 1.265 |
| ladder_m1_l200 | sky130_fd_sc_hd__buf_8 | fall | 97.838 | 97.889 | 0.0105 | 23.665 | 23.651 | 0.0072 | 1.811 | 1.825 | 1.362 | 1.805 | 1.825 | 1.265 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | rise | 96.583 | 96.679 | 0.0199 | 100.466 | 100.395 | 0.0143 | 1.828 | 1.825 | 1.362 | 1.829 | 1.825 | 1.265 |
| ladder_m1_l200 | sky130_fd_sc_hd__inv_2 | fall | 44.167 | 44.274 | 0.0482 | 35.127 | 35.100 | 0.0138 | 1.824 | 1.825 | 1.362 | 1.818 | 1.825 | 1.265 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 222.789 | 222.987 | 0.0178 | 243.375 | 243.398 | 0.0019 | 116.369 | 108.972 | 82.733 | 116.336 | 108.972 | 82.612 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 190.921 | 191.080 | 0.0167 | 147.750 | 148.068 | 0.0430 | 93.259 | 108.972 | 82.733 | 93.167 | 108.972 | 82.612 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 551.526 | 551.747 | 0.0080 | 736.362 | 736.228 | 0.0036 | 111.438 | 108.972 | 82.733 | 111.455 | 108.972 | 82.612 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 223.171 | 223.383 | 0.0190 | 263.351 | 263.357 | 0.0004 | 112.727 | 108.972 | 82.733 | 112.726 | 108.972 | 82.612 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | rise | 190.694 | 190.929 | 0.0246 | 195.814 | 195.656 | 0.0162 | 19.833 | 19.542 | 14.822 | 19.843 | 19.542 | 14.719 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__buf_8 | fall | 154.211 | 154.419 | 0.0269 | 74.529 | 74.500 | 0.0080 | 19.393 | 19.542 | 14.822 | 19.383 | 19.542 | 14.719 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | rise | 542.739 | 542.972 | 0.0086 | 729.103 | 728.933 | 0.0047 | 19.617 | 19.542 | 14.822 | 19.620 | 19.542 | 14.719 |
| ladder_m1_strap_l1000 | sky130_fd_sc_hd__inv_2 | fall | 201.875 | 202.127 | 0.0250 | 233.491 | 233.394 | 0.0084 | 19.661 | 19.542 | 14.822 | 19.665 | 19.542 | 14.719 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | rise | 159.858 | 160.111 | 0.0317 | 158.150 | 158.023 | 0.0161 | 33.616 | 32.545 | 24.706 | 33.647 | 32.545 | 24.556 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__buf_8 | fall | 141.484 | 141.666 | 0.0257 | 69.887 | 70.008 | 0.0347 | 30.937 | 32.545 | 24.706 | 30.865 | 32.545 | 24.556 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | rise | 416.713 | 416.972 | 0.0124 | 557.457 | 557.278 | 0.0064 | 32.819 | 32.545 | 24.706 | 32.827 | 32.545 | 24.556 |
| ladder_m1_w028_l1500 | sky130_fd_sc_hd__inv_2 | fall | 158.254 | 158.521 | 0.0337 | 181.738 | 181.647 | 0.0100 | 32.989 | 32.545 | 24.706 | 33.002 | 32.545 | 24.556 |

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
ngspice grid decks: 98 run in 460.1 s of wall time summed, 0 cached
drivers in ngspice at ff: extracted from the kit's layouts, buf_8 C-only (median error 2.2%); inv_2 C-only (median error 15.8%, misses its table on the rise edge)
```

OpenSTA against ngspice at ff with every coupling to a quiet neighbour grounded (doc/sta_comparison.rst). Each error is split at the driver's output into a cell part and a wire part. Only the items listed in signoff/pending are left out: a driver's edge from the figure, and a case from the figure and from that SPEF's written outputs (the routes for the reduced SPEF, reference.spef for the reference one).

```
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 83.512 ps (cell 80.896 ps, wire 2.616 ps), ngspice grounded 83.849 ps (cell 81.231 ps, wire 2.618 ps), error -0.401% (cell -0.399%, wire -0.002%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 106.742 ps (cell 104.138 ps, wire 2.604 ps), ngspice grounded 113.181 ps (cell 110.619 ps, wire 2.562 ps), error -5.689% (cell -5.726%, wire +0.037%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 102.169 ps (cell 99.544 ps, wire 2.625 ps), ngspice grounded 126.382 ps (cell 123.776 ps, wire 2.606 ps), error -19.159% (cell -19.174%, wire +0.015%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 54.272 ps (cell 51.656 ps, wire 2.616 ps), ngspice grounded 59.902 ps (cell 57.337 ps, wire 2.565 ps), error -9.398% (cell -9.483%, wire +0.085%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 72.437 ps (cell 69.465 ps, wire 2.973 ps), ngspice grounded 69.239 ps (cell 66.325 ps, wire 2.914 ps), error +4.619% (cell +4.534%, wire +0.085%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 85.390 ps (cell 82.433 ps, wire 2.957 ps), ngspice grounded 93.083 ps (cell 90.233 ps, wire 2.850 ps), error -8.265% (cell -8.380%, wire +0.115%); no coupling to a neighbour
ff reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 80.725 ps (cell 77.741 ps, wire 2.985 ps), ngspice grounded 103.898 ps (cell 101.004 ps, wire 2.895 ps), error -22.303% (cell -22.390%, wire +0.087%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 43.031 ps (cell 40.066 ps, wire 2.965 ps), ngspice grounded 43.028 ps (cell 40.127 ps, wire 2.901 ps), error +0.009% (cell -0.140%, wire +0.149%); no coupling to a neighbour
ff reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 92.550 ps (cell 84.359 ps, wire 8.191 ps), ngspice grounded 91.935 ps (cell 83.413 ps, wire 8.521 ps), error +0.670% (cell +1.029%, wire -0.359%); no coupling to a neighbour
ff reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 104.329 ps (cell 96.357 ps, wire 7.972 ps), ngspice grounded 111.297 ps (cell 103.198 ps, wire 8.098 ps), error -6.260% (cell -6.147%, wire -0.113%); no coupling to a neighbour
ff reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 126.731 ps (cell 118.418 ps, wire 8.313 ps), ngspice grounded 167.099 ps (cell 158.704 ps, wire 8.395 ps), error -24.159% (cell -24.109%, wire -0.049%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 67.630 ps (cell 59.444 ps, wire 8.186 ps), ngspice grounded 69.980 ps (cell 61.554 ps, wire 8.426 ps), error -3.358% (cell -3.015%, wire -0.343%); no coupling to a neighbour
ff reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 138.988 ps (cell 108.271 ps, wire 30.716 ps), ngspice grounded 140.947 ps (cell 106.540 ps, wire 34.406 ps), error -1.390% (cell +1.228%, wire -2.618%); no coupling to a neighbour
ff reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 134.796 ps (cell 105.872 ps, wire 28.924 ps), ngspice grounded 139.831 ps (cell 109.508 ps, wire 30.323 ps), error -3.601% (cell -2.600%, wire -1.001%); no coupling to a neighbour
ff reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 239.406 ps (cell 206.915 ps, wire 32.491 ps), ngspice grounded 322.766 ps (cell 289.455 ps, wire 33.312 ps), error -25.827% (cell -25.572%, wire -0.254%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 124.538 ps (cell 93.214 ps, wire 31.324 ps), ngspice grounded 129.898 ps (cell 96.340 ps, wire 33.557 ps), error -4.126% (cell -2.407%, wire -1.719%); no coupling to a neighbour
ff reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 183.078 ps (cell 120.523 ps, wire 62.554 ps), ngspice grounded 191.291 ps (cell 118.368 ps, wire 72.923 ps), error -4.294% (cell +1.127%, wire -5.420%); no coupling to a neighbour
ff reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 176.890 ps (cell 117.952 ps, wire 58.939 ps), ngspice grounded 180.451 ps (cell 120.640 ps, wire 59.811 ps), error -1.973% (cell -1.490%, wire -0.483%); no coupling to a neighbour
ff reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 332.387 ps (cell 266.246 ps, wire 66.141 ps), ngspice grounded 447.459 ps (cell 377.760 ps, wire 69.699 ps), error -25.717% (cell -24.922%, wire -0.795%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 177.978 ps (cell 113.094 ps, wire 64.884 ps), ngspice grounded 187.645 ps (cell 117.246 ps, wire 70.399 ps), error -5.151% (cell -2.213%, wire -2.939%); no coupling to a neighbour
ff reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 144.451 ps (cell 112.702 ps, wire 31.749 ps), ngspice grounded 148.380 ps (cell 112.358 ps, wire 36.022 ps), error -2.648% (cell +0.232%, wire -2.880%); no coupling to a neighbour
ff reference ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 147.390 ps (cell 117.476 ps, wire 29.914 ps), ngspice grounded 152.201 ps (cell 120.802 ps, wire 31.399 ps), error -3.161% (cell -2.186%, wire -0.976%); no coupling to a neighbour
ff reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 248.331 ps (cell 214.640 ps, wire 33.692 ps), ngspice grounded 331.208 ps (cell 296.404 ps, wire 34.804 ps), error -25.022% (cell -24.687%, wire -0.336%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 132.292 ps (cell 99.907 ps, wire 32.385 ps), ngspice grounded 138.732 ps (cell 103.656 ps, wire 35.076 ps), error -4.642% (cell -2.702%, wire -1.940%); no coupling to a neighbour
ff reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 71.588 ps (cell 69.772 ps, wire 1.817 ps), ngspice grounded 71.113 ps (cell 69.276 ps, wire 1.837 ps), error +0.668% (cell +0.697%, wire -0.029%); no coupling to a neighbour
ff reference ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 90.432 ps (cell 88.619 ps, wire 1.813 ps), ngspice grounded 97.838 ps (cell 96.027 ps, wire 1.811 ps), error -7.570% (cell -7.572%, wire +0.002%); no coupling to a neighbour
ff reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 75.663 ps (cell 73.843 ps, wire 1.820 ps), ngspice grounded 96.583 ps (cell 94.756 ps, wire 1.828 ps), error -21.660% (cell -21.652%, wire -0.008%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 41.836 ps (cell 40.021 ps, wire 1.814 ps), ngspice grounded 44.167 ps (cell 42.343 ps, wire 1.824 ps), error -5.279% (cell -5.256%, wire -0.022%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 214.240 ps (cell 114.353 ps, wire 99.887 ps), ngspice grounded 222.789 ps (cell 106.420 ps, wire 116.369 ps), error -3.837% (cell +3.561%, wire -7.398%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 186.960 ps (cell 94.028 ps, wire 92.932 ps), ngspice grounded 190.921 ps (cell 97.662 ps, wire 93.259 ps), error -2.075% (cell -1.903%, wire -0.171%); no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 399.075 ps (cell 295.228 ps, wire 103.846 ps), ngspice grounded 551.526 ps (cell 440.089 ps, wire 111.438 ps), error -27.642% (cell -26.265%, wire -1.376%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 212.897 ps (cell 107.402 ps, wire 105.495 ps), ngspice grounded 223.171 ps (cell 110.444 ps, wire 112.727 ps), error -4.604% (cell -1.363%, wire -3.240%); no coupling to a neighbour
ff reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 198.880 ps (cell 155.988 ps, wire 42.892 ps), ngspice grounded 190.694 ps (cell 170.861 ps, wire 19.833 ps), error +4.292% (cell -7.800%, wire +12.092%); no coupling to a neighbour
ff reference ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 162.617 ps (cell 121.441 ps, wire 41.176 ps), ngspice grounded 154.211 ps (cell 134.818 ps, wire 19.393 ps), error +5.451% (cell -8.675%, wire +14.125%); no coupling to a neighbour
ff reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 402.178 ps (cell 357.486 ps, wire 44.693 ps), ngspice grounded 542.739 ps (cell 523.122 ps, wire 19.617 ps), error -25.898% (cell -30.519%, wire +4.620%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 204.623 ps (cell 161.270 ps, wire 43.353 ps), ngspice grounded 201.875 ps (cell 182.214 ps, wire 19.661 ps), error +1.361% (cell -10.375%, wire +11.736%); no coupling to a neighbour
ff reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 159.250 ps (cell 128.233 ps, wire 31.017 ps), ngspice grounded 159.858 ps (cell 126.241 ps, wire 33.616 ps), error -0.380% (cell +1.246%, wire -1.626%); no coupling to a neighbour
ff reference ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 135.600 ps (cell 106.328 ps, wire 29.272 ps), ngspice grounded 141.484 ps (cell 110.546 ps, wire 30.937 ps), error -4.159% (cell -2.982%, wire -1.177%); no coupling to a neighbour
ff reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 301.288 ps (cell 269.132 ps, wire 32.156 ps), ngspice grounded 416.713 ps (cell 383.895 ps, wire 32.819 ps), error -27.699% (cell -27.540%, wire -0.159%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reference ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 153.123 ps (cell 121.868 ps, wire 31.256 ps), ngspice grounded 158.254 ps (cell 125.265 ps, wire 32.989 ps), error -3.242% (cell -2.147%, wire -1.095%); no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 83.115 ps (cell 80.536 ps, wire 2.578 ps), ngspice grounded 83.912 ps (cell 81.287 ps, wire 2.624 ps), error -0.950% (cell -0.895%, wire -0.055%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 106.513 ps (cell 103.945 ps, wire 2.567 ps), ngspice grounded 113.222 ps (cell 110.670 ps, wire 2.552 ps), error -5.926% (cell -5.939%, wire +0.013%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 101.034 ps (cell 98.447 ps, wire 2.587 ps), ngspice grounded 126.460 ps (cell 123.852 ps, wire 2.608 ps), error -20.106% (cell -20.089%, wire -0.017%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 53.683 ps (cell 51.105 ps, wire 2.578 ps), ngspice grounded 59.986 ps (cell 57.428 ps, wire 2.558 ps), error -10.507% (cell -10.540%, wire +0.034%), left out by scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 rise: OpenSTA 71.753 ps (cell 68.886 ps, wire 2.867 ps), ngspice grounded 69.475 ps (cell 66.548 ps, wire 2.927 ps), error +3.278% (cell +3.366%, wire -0.088%); no coupling to a neighbour
ff reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall: OpenSTA 85.011 ps (cell 82.158 ps, wire 2.854 ps), ngspice grounded 93.241 ps (cell 90.409 ps, wire 2.832 ps), error -8.826% (cell -8.849%, wire +0.023%); no coupling to a neighbour
ff reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 rise: OpenSTA 78.708 ps (cell 75.831 ps, wire 2.877 ps), ngspice grounded 104.186 ps (cell 101.287 ps, wire 2.899 ps), error -24.454% (cell -24.433%, wire -0.021%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__inv_2 fall: OpenSTA 42.193 ps (cell 39.334 ps, wire 2.859 ps), ngspice grounded 43.332 ps (cell 40.424 ps, wire 2.908 ps), error -2.628% (cell -2.515%, wire -0.113%); no coupling to a neighbour
ff reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 93.035 ps (cell 84.868 ps, wire 8.167 ps), ngspice grounded 92.592 ps (cell 84.000 ps, wire 8.592 ps), error +0.478% (cell +0.937%, wire -0.459%); no coupling to a neighbour
ff reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 104.946 ps (cell 96.984 ps, wire 7.962 ps), ngspice grounded 111.705 ps (cell 103.756 ps, wire 7.949 ps), error -6.051% (cell -6.063%, wire +0.012%); no coupling to a neighbour
ff reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 127.008 ps (cell 118.727 ps, wire 8.281 ps), ngspice grounded 167.825 ps (cell 159.407 ps, wire 8.418 ps), error -24.321% (cell -24.240%, wire -0.081%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t1_g1_d40_s1_l500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 68.266 ps (cell 60.105 ps, wire 8.161 ps), ngspice grounded 70.768 ps (cell 62.308 ps, wire 8.461 ps), error -3.536% (cell -3.112%, wire -0.423%); no coupling to a neighbour
ff reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 139.811 ps (cell 109.203 ps, wire 30.608 ps), ngspice grounded 141.984 ps (cell 107.513 ps, wire 34.472 ps), error -1.531% (cell +1.191%, wire -2.721%); no coupling to a neighbour
ff reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 135.359 ps (cell 106.712 ps, wire 28.647 ps), ngspice grounded 140.573 ps (cell 110.458 ps, wire 30.115 ps), error -3.709% (cell -2.665%, wire -1.044%); no coupling to a neighbour
ff reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 239.461 ps (cell 207.115 ps, wire 32.346 ps), ngspice grounded 323.832 ps (cell 290.494 ps, wire 33.339 ps), error -26.054% (cell -25.747%, wire -0.307%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t2_g05_d25_s2_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 125.496 ps (cell 94.376 ps, wire 31.120 ps), ngspice grounded 131.055 ps (cell 97.462 ps, wire 33.594 ps), error -4.242% (cell -2.355%, wire -1.888%); no coupling to a neighbour
ff reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 183.293 ps (cell 120.949 ps, wire 62.344 ps), ngspice grounded 191.752 ps (cell 118.857 ps, wire 72.896 ps), error -4.412% (cell +1.091%, wire -5.503%); no coupling to a neighbour
ff reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 177.368 ps (cell 118.711 ps, wire 58.657 ps), ngspice grounded 180.815 ps (cell 121.218 ps, wire 59.598 ps), error -1.907% (cell -1.387%, wire -0.520%); no coupling to a neighbour
ff reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 332.804 ps (cell 266.690 ps, wire 66.114 ps), ngspice grounded 447.947 ps (cell 378.214 ps, wire 69.733 ps), error -25.705% (cell -24.897%, wire -0.808%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced fill_m1_w014_t4_g2_d70_s1_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 178.616 ps (cell 113.985 ps, wire 64.631 ps), ngspice grounded 188.176 ps (cell 117.773 ps, wire 70.402 ps), error -5.080% (cell -2.013%, wire -3.067%); no coupling to a neighbour
ff reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 144.709 ps (cell 112.957 ps, wire 31.751 ps), ngspice grounded 148.550 ps (cell 112.492 ps, wire 36.058 ps), error -2.586% (cell +0.314%, wire -2.899%); no coupling to a neighbour
ff reduced ladder_m1_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 147.672 ps (cell 117.815 ps, wire 29.857 ps), ngspice grounded 152.312 ps (cell 121.011 ps, wire 31.301 ps), error -3.047% (cell -2.099%, wire -0.948%); no coupling to a neighbour
ff reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 248.533 ps (cell 214.840 ps, wire 33.693 ps), ngspice grounded 331.390 ps (cell 296.575 ps, wire 34.815 ps), error -25.003% (cell -24.664%, wire -0.339%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 132.577 ps (cell 100.204 ps, wire 32.372 ps), ngspice grounded 138.932 ps (cell 103.841 ps, wire 35.091 ps), error -4.574% (cell -2.617%, wire -1.957%); no coupling to a neighbour
ff reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 rise: OpenSTA 71.651 ps (cell 69.835 ps, wire 1.817 ps), ngspice grounded 71.189 ps (cell 69.347 ps, wire 1.842 ps), error +0.649% (cell +0.685%, wire -0.036%); no coupling to a neighbour
ff reduced ladder_m1_l200 sky130_fd_sc_hd__buf_8 fall: OpenSTA 90.487 ps (cell 88.673 ps, wire 1.814 ps), ngspice grounded 97.889 ps (cell 96.085 ps, wire 1.805 ps), error -7.563% (cell -7.571%, wire +0.009%); no coupling to a neighbour
ff reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 rise: OpenSTA 75.755 ps (cell 73.935 ps, wire 1.820 ps), ngspice grounded 96.679 ps (cell 94.850 ps, wire 1.829 ps), error -21.643% (cell -21.633%, wire -0.009%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_l200 sky130_fd_sc_hd__inv_2 fall: OpenSTA 41.923 ps (cell 40.109 ps, wire 1.814 ps), ngspice grounded 44.274 ps (cell 42.456 ps, wire 1.818 ps), error -5.309% (cell -5.302%, wire -0.007%); no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 214.495 ps (cell 114.742 ps, wire 99.753 ps), ngspice grounded 222.987 ps (cell 106.651 ps, wire 116.336 ps), error -3.808% (cell +3.628%, wire -7.437%); no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 187.080 ps (cell 94.292 ps, wire 92.788 ps), ngspice grounded 191.080 ps (cell 97.913 ps, wire 93.167 ps), error -2.093% (cell -1.895%, wire -0.199%); no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 399.328 ps (cell 295.475 ps, wire 103.853 ps), ngspice grounded 551.747 ps (cell 440.292 ps, wire 111.455 ps), error -27.625% (cell -26.247%, wire -1.378%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_l2000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 213.221 ps (cell 107.910 ps, wire 105.311 ps), ngspice grounded 223.383 ps (cell 110.656 ps, wire 112.726 ps), error -4.549% (cell -1.230%, wire -3.319%); no coupling to a neighbour
ff reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 rise: OpenSTA 189.848 ps (cell 168.896 ps, wire 20.952 ps), ngspice grounded 190.929 ps (cell 171.086 ps, wire 19.843 ps), error -0.566% (cell -1.147%, wire +0.581%); no coupling to a neighbour
ff reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__buf_8 fall: OpenSTA 152.775 ps (cell 132.630 ps, wire 20.145 ps), ngspice grounded 154.419 ps (cell 135.036 ps, wire 19.383 ps), error -1.064% (cell -1.558%, wire +0.494%); no coupling to a neighbour
ff reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 rise: OpenSTA 391.899 ps (cell 370.692 ps, wire 21.207 ps), ngspice grounded 542.972 ps (cell 523.352 ps, wire 19.620 ps), error -27.823% (cell -28.116%, wire +0.292%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_strap_l1000 sky130_fd_sc_hd__inv_2 fall: OpenSTA 197.668 ps (cell 176.675 ps, wire 20.993 ps), ngspice grounded 202.127 ps (cell 182.462 ps, wire 19.665 ps), error -2.206% (cell -2.863%, wire +0.657%); no coupling to a neighbour
ff reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 rise: OpenSTA 159.551 ps (cell 128.524 ps, wire 31.027 ps), ngspice grounded 160.111 ps (cell 126.464 ps, wire 33.647 ps), error -0.350% (cell +1.286%, wire -1.636%); no coupling to a neighbour
ff reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__buf_8 fall: OpenSTA 135.863 ps (cell 106.645 ps, wire 29.218 ps), ngspice grounded 141.666 ps (cell 110.801 ps, wire 30.865 ps), error -4.096% (cell -2.934%, wire -1.162%); no coupling to a neighbour
ff reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 rise: OpenSTA 301.790 ps (cell 269.632 ps, wire 32.158 ps), ngspice grounded 416.972 ps (cell 384.146 ps, wire 32.827 ps), error -27.623% (cell -27.463%, wire -0.160%), left out by scope:driver:miss:inv_2:ff:rise; no coupling to a neighbour
ff reduced ladder_m1_w028_l1500 sky130_fd_sc_hd__inv_2 fall: OpenSTA 153.465 ps (cell 122.204 ps, wire 31.261 ps), ngspice grounded 158.521 ps (cell 125.519 ps, wire 33.002 ps), error -3.189% (cell -2.091%, wire -1.098%); no coupling to a neighbour
sta_delay_err_pct reference = 9.398308 (fill_m1_w014_t05_g02_d60_s1_l200 sky130_fd_sc_hd__inv_2 fall, error -9.398% of which cell -9.483% and wire +0.085%)
sta_delay_err_pct reduced = 8.825892 (fill_m1_w014_t05_g03_d30_s2_l300 sky130_fd_sc_hd__buf_8 fall, error -8.826% of which cell -8.849% and wire +0.023%)
listed scope:driver:miss:inv_2:ff:rise: C-only extraction delay +25.1%, transition +40.1%
listed scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff: -10.51% on inv_2 fall (cell -10.54%, wire +0.03%)
```

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__ff_n40C_1v95.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 10 | 1026 | 71239 | 6.56e-6 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 9 | 85 | 6909 | 5.09e-6 | fill_m1_w014_t2_g05_d25_s2_l1000 |

Every net passed the reduction checks and its delay bound at every corner.

Left out because signoff/pending lists them: ss ladder_m1_strap_l1000 (left out of reference.spef), ss ladder_m1_strap_l1000 (left out of the routes), ff fill_m1_w014_t05_g02_d60_s1_l200 (left out of the routes).
