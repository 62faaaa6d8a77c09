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

Delay is driver input to far end, wire delay driver output to far end, both at half the supply.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Reference wire (ps) | Reduced wire (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 99.217 | 99.325 | 3.328 | 3.337 | 0.0219 | 44.855 | 44.797 | 0.0259 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 124.134 | 124.218 | 3.252 | 3.238 | 0.0136 | 28.545 | 28.539 | 0.0030 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 147.851 | 147.977 | 3.293 | 3.297 | 0.0169 | 148.502 | 148.411 | 0.0124 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 80.449 | 80.584 | 3.306 | 3.311 | 0.0337 | 62.820 | 62.778 | 0.0134 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 289.335 | 290.584 | 163.957 | 163.622 | 0.0864 | 327.916 | 328.129 | 0.0130 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 243.465 | 244.570 | 135.673 | 135.014 | 0.0908 | 215.739 | 217.414 | 0.1552 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 721.537 | 722.852 | 156.846 | 156.949 | 0.0364 | 971.906 | 971.091 | 0.0168 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 352.106 | 353.417 | 157.925 | 157.994 | 0.0744 | 427.165 | 427.002 | 0.0076 |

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

Delay is driver input to far end, wire delay driver output to far end, both at half the supply.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Reference wire (ps) | Reduced wire (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 143.036 | 143.222 | 4.284 | 4.293 | 0.0259 | 69.592 | 69.493 | 0.0287 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 170.096 | 170.248 | 4.230 | 4.220 | 0.0179 | 44.694 | 44.666 | 0.0125 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 215.041 | 215.246 | 4.276 | 4.281 | 0.0191 | 232.642 | 232.504 | 0.0118 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 120.510 | 120.723 | 4.282 | 4.284 | 0.0353 | 106.616 | 106.525 | 0.0171 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 452.793 | 454.677 | 232.968 | 232.780 | 0.0832 | 513.891 | 513.922 | 0.0012 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 370.736 | 372.411 | 203.700 | 202.718 | 0.0904 | 337.108 | 338.917 | 0.1073 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 1189.226 | 1191.132 | 221.970 | 222.084 | 0.0321 | 1600.183 | 1599.024 | 0.0145 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 620.999 | 622.887 | 223.699 | 223.841 | 0.0608 | 777.064 | 776.471 | 0.0153 |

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

Delay is driver input to far end, wire delay driver output to far end, both at half the supply.

| Case | Driver | Edge | Reference delay (ps) | Reduced delay (ps) | Reference wire (ps) | Reduced wire (ps) | Delay ratio | Reference slew (ps) | Reduced slew (ps) | Slew ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | rise | 75.934 | 76.001 | 2.618 | 2.624 | 0.0176 | 37.502 | 37.465 | 0.0182 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__buf_8 | fall | 103.209 | 103.256 | 2.553 | 2.540 | 0.0090 | 22.632 | 22.631 | 0.0005 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | rise | 125.616 | 125.695 | 2.603 | 2.605 | 0.0125 | 125.384 | 125.326 | 0.0093 |
| fill_m1_w014_t05_g02_d60_s1_l200 | sky130_fd_sc_hd__inv_2 | fall | 58.743 | 58.829 | 2.565 | 2.557 | 0.0292 | 47.157 | 47.133 | 0.0101 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | rise | 217.980 | 218.831 | 116.672 | 116.546 | 0.0780 | 244.387 | 244.460 | 0.0060 |
| ladder_m1_l2000 | sky130_fd_sc_hd__buf_8 | fall | 179.601 | 180.302 | 93.306 | 92.888 | 0.0780 | 146.837 | 148.192 | 0.1845 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | rise | 562.447 | 563.368 | 111.375 | 111.446 | 0.0328 | 751.057 | 750.497 | 0.0149 |
| ladder_m1_l2000 | sky130_fd_sc_hd__inv_2 | fall | 221.864 | 222.756 | 112.758 | 112.746 | 0.0804 | 262.525 | 262.563 | 0.0029 |

SPEF of the reference networks and of the routes that passed, each read back by the tool's own reader and read by OpenSTA with sky130_fd_sc_hd__ff_n40C_1v95.lib and a Verilog top made from the file, every net driven by sky130_fd_sc_hd__buf_8. The capacitance column is the worst difference between OpenSTA's wire capacitance of a net and the network's total, limit 0.1%; a capacitor between two nodes of one net counts twice there, since OpenSTA adds it at both nodes.

| File | Nets | Elements | Bytes | Worst capacitance difference (%) | Net |
| --- | --- | --- | --- | --- | --- |
| reference.spef | 2 | 143 | 9569 | 6.56e-6 | fill_m1_w014_t05_g02_d60_s1_l200 |
| routes.spef | 2 | 13 | 1352 | 1.42e-5 | fill_m1_w014_t05_g02_d60_s1_l200 |

Every net passed at every corner.
