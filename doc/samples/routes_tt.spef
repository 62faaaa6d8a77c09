*SPEF "IEEE 1481-1998"
*DESIGN "oxbow_routes"
*DATE "not recorded"
*VENDOR "oxbow-reduce"
*PROGRAM "oxbow-reduce"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// reduced routes at tt that passed, written by oxbow-reduce run with TICER class thresholds from the coupling_weighted fit of doc/samples/calibration.toml: fill 3.1623 ps, ladder 1.0000 ps

*PORTS
in_ladder_m1_l2000 I
ladder_m1_l2000 O
in_fill_m1_w014_t05_g02_d60_s1_l200 I
fill_m1_w014_t05_g02_d60_s1_l200 O
in_ladder_m1_l200 I
ladder_m1_l200 O
in_ladder_m1_l1000 I
ladder_m1_l1000 O
in_ladder_m1_w028_l1500 I
ladder_m1_w028_l1500 O
in_ladder_m1_strap_l1000 I
ladder_m1_strap_l1000 O
in_fill_m1_w014_t2_g05_d25_s2_l1000 I
fill_m1_w014_t2_g05_d25_s2_l1000 O
in_fill_m1_w014_t1_g1_d40_s1_l500 I
fill_m1_w014_t1_g1_d40_s1_l500 O
in_fill_m1_w014_t4_g2_d70_s1_l1500 I
fill_m1_w014_t4_g2_d70_s1_l1500 O
in_fill_m1_w014_t05_g03_d30_s2_l300 I
fill_m1_w014_t05_g03_d30_s2_l300 O

*D_NET ladder_m1_l2000 169.498

*CONN
*I d_ladder_m1_l2000:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_l2000 O

*CAP
1 d_ladder_m1_l2000:X 10.593625
2 ladder_m1_l2000 10.593625
3 ladder_m1_l2000:5 21.18725
4 ladder_m1_l2000:9 21.18725
5 ladder_m1_l2000:13 21.18725
6 ladder_m1_l2000:17 21.18725
7 ladder_m1_l2000:21 21.18725
8 ladder_m1_l2000:25 21.18725
9 ladder_m1_l2000:29 21.18725

*RES
1 d_ladder_m1_l2000:X ladder_m1_l2000:5 223.1875
2 ladder_m1_l2000 ladder_m1_l2000:29 223.1875
3 ladder_m1_l2000:5 ladder_m1_l2000:9 223.1875
4 ladder_m1_l2000:9 ladder_m1_l2000:13 223.1875
5 ladder_m1_l2000:13 ladder_m1_l2000:17 223.1875
6 ladder_m1_l2000:17 ladder_m1_l2000:21 223.1875
7 ladder_m1_l2000:21 ladder_m1_l2000:25 223.1875
8 ladder_m1_l2000:25 ladder_m1_l2000:29 223.1875

*END

*D_NET fill_m1_w014_t05_g02_d60_s1_l200 16.86464356

*CONN
*I d_fill_m1_w014_t05_g02_d60_s1_l200:X O *D sky130_fd_sc_hd__buf_8
*P fill_m1_w014_t05_g02_d60_s1_l200 O

*CAP
1 d_fill_m1_w014_t05_g02_d60_s1_l200:X 8.432758976
2 fill_m1_w014_t05_g02_d60_s1_l200 8.43188458
3 d_fill_m1_w014_t05_g02_d60_s1_l200:X fill_m1_w014_t05_g02_d60_s1_l200 0.01304126524

*RES
1 d_fill_m1_w014_t05_g02_d60_s1_l200:X fill_m1_w014_t05_g02_d60_s1_l200 178.4462

*END

*D_NET ladder_m1_l200 16.9498

*CONN
*I d_ladder_m1_l200:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_l200 O

*CAP
1 d_ladder_m1_l200:X 8.4749
2 ladder_m1_l200 8.4749

*RES
1 d_ladder_m1_l200:X ladder_m1_l200 178.55

*END

*D_NET ladder_m1_l1000 84.749

*CONN
*I d_ladder_m1_l1000:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_l1000 O

*CAP
1 d_ladder_m1_l1000:X 10.593625
2 ladder_m1_l1000 10.593625
3 ladder_m1_l1000:9 21.18725
4 ladder_m1_l1000:17 21.18725
5 ladder_m1_l1000:25 21.18725

*RES
1 d_ladder_m1_l1000:X ladder_m1_l1000:9 223.1875
2 ladder_m1_l1000 ladder_m1_l1000:25 223.1875
3 ladder_m1_l1000:9 ladder_m1_l1000:17 223.1875
4 ladder_m1_l1000:17 ladder_m1_l1000:25 223.1875

*END

*D_NET ladder_m1_w028_l1500 132.537

*CONN
*I d_ladder_m1_w028_l1500:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_w028_l1500 O

*CAP
1 d_ladder_m1_w028_l1500:X 16.567125
2 ladder_m1_w028_l1500 16.567125
3 ladder_m1_w028_l1500:9 33.13425
4 ladder_m1_w028_l1500:17 33.13425
5 ladder_m1_w028_l1500:25 33.13425

*RES
1 d_ladder_m1_w028_l1500:X ladder_m1_w028_l1500:9 167.4375
2 ladder_m1_w028_l1500 ladder_m1_w028_l1500:25 167.4375
3 ladder_m1_w028_l1500:9 ladder_m1_w028_l1500:17 167.4375
4 ladder_m1_w028_l1500:17 ladder_m1_w028_l1500:25 167.4375

*END

*D_NET ladder_m1_strap_l1000 173.361247

*CONN
*I d_ladder_m1_strap_l1000:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_strap_l1000 O

*CAP
1 d_ladder_m1_strap_l1000:X 21.8405385
2 ladder_m1_strap_l1000 22.01317642
3 ladder_m1_strap_l1000:9 48.35973864
4 ladder_m1_strap_l1000:49 43.2768048
5 ladder_m1_strap_l1000:57 37.87098864

*RES
1 ladder_m1_strap_l1000 ladder_m1_strap_l1000:57 72.69156073
2 d_ladder_m1_strap_l1000:X ladder_m1_strap_l1000:9 75.13967971
3 ladder_m1_strap_l1000:49 ladder_m1_strap_l1000:57 91.7505718
4 ladder_m1_strap_l1000:9 ladder_m1_strap_l1000:49 93.18987403
5 ladder_m1_strap_l1000 ladder_m1_strap_l1000:49 1448.736813
6 ladder_m1_strap_l1000:9 ladder_m1_strap_l1000:57 1881.452804
7 d_ladder_m1_strap_l1000:X ladder_m1_strap_l1000:49 17530.32579
8 ladder_m1_strap_l1000 ladder_m1_strap_l1000:9 28044.16147
9 d_ladder_m1_strap_l1000:X ladder_m1_strap_l1000:57 363382.9545
10 d_ladder_m1_strap_l1000:X ladder_m1_strap_l1000 5416436.824

*END

*D_NET fill_m1_w014_t2_g05_d25_s2_l1000 91.83903439

*CONN
*I d_fill_m1_w014_t2_g05_d25_s2_l1000:X O *D sky130_fd_sc_hd__buf_8
*P fill_m1_w014_t2_g05_d25_s2_l1000 O

*CAP
1 d_fill_m1_w014_t2_g05_d25_s2_l1000:X 17.25952991
2 fill_m1_w014_t2_g05_d25_s2_l1000 12.87559922
3 fill_m1_w014_t2_g05_d25_s2_l1000:13 33.01446668
4 fill_m1_w014_t2_g05_d25_s2_l1000:24 28.68943858
5 d_fill_m1_w014_t2_g05_d25_s2_l1000:X fill_m1_w014_t2_g05_d25_s2_l1000:13 0.005971897106
6 d_fill_m1_w014_t2_g05_d25_s2_l1000:X fill_m1_w014_t2_g05_d25_s2_l1000:24 0.0000000000001701737
7 fill_m1_w014_t2_g05_d25_s2_l1000 fill_m1_w014_t2_g05_d25_s2_l1000:13 0.0000000000002270112678
8 fill_m1_w014_t2_g05_d25_s2_l1000 fill_m1_w014_t2_g05_d25_s2_l1000:24 0.005971886935
9 fill_m1_w014_t2_g05_d25_s2_l1000:13 fill_m1_w014_t2_g05_d25_s2_l1000:24 0.005971928113

*RES
1 fill_m1_w014_t2_g05_d25_s2_l1000 fill_m1_w014_t2_g05_d25_s2_l1000:24 250.9912
2 fill_m1_w014_t2_g05_d25_s2_l1000:13 fill_m1_w014_t2_g05_d25_s2_l1000:24 306.9198
3 d_fill_m1_w014_t2_g05_d25_s2_l1000:X fill_m1_w014_t2_g05_d25_s2_l1000:13 334.8216

*END

*D_NET fill_m1_w014_t1_g1_d40_s1_l500 41.54344479

*CONN
*I d_fill_m1_w014_t1_g1_d40_s1_l500:X O *D sky130_fd_sc_hd__buf_8
*P fill_m1_w014_t1_g1_d40_s1_l500 O

*CAP
1 d_fill_m1_w014_t1_g1_d40_s1_l500:X 20.78101945
2 fill_m1_w014_t1_g1_d40_s1_l500 20.76242535
3 d_fill_m1_w014_t1_g1_d40_s1_l500:X fill_m1_w014_t1_g1_d40_s1_l500 0.002604665915

*RES
1 d_fill_m1_w014_t1_g1_d40_s1_l500:X fill_m1_w014_t1_g1_d40_s1_l500 446.3038

*END

*D_NET fill_m1_w014_t4_g2_d70_s1_l1500 124.4094009

*CONN
*I d_fill_m1_w014_t4_g2_d70_s1_l1500:X O *D sky130_fd_sc_hd__buf_8
*P fill_m1_w014_t4_g2_d70_s1_l1500 O

*CAP
1 d_fill_m1_w014_t4_g2_d70_s1_l1500:X 11.67615916
2 fill_m1_w014_t4_g2_d70_s1_l1500 19.38019484
3 fill_m1_w014_t4_g2_d70_s1_l1500:7 31.11486109
4 fill_m1_w014_t4_g2_d70_s1_l1500:17 31.12902938
5 fill_m1_w014_t4_g2_d70_s1_l1500:23 31.10915643
6 d_fill_m1_w014_t4_g2_d70_s1_l1500:X fill_m1_w014_t4_g2_d70_s1_l1500:7 0.001153816195
7 d_fill_m1_w014_t4_g2_d70_s1_l1500:X fill_m1_w014_t4_g2_d70_s1_l1500:17 0.0000000000002667834733
8 fill_m1_w014_t4_g2_d70_s1_l1500 fill_m1_w014_t4_g2_d70_s1_l1500:17 0.0000000000002668631764
9 fill_m1_w014_t4_g2_d70_s1_l1500 fill_m1_w014_t4_g2_d70_s1_l1500:23 0.001153769032
10 fill_m1_w014_t4_g2_d70_s1_l1500:7 fill_m1_w014_t4_g2_d70_s1_l1500:17 0.001153834085
11 fill_m1_w014_t4_g2_d70_s1_l1500:7 fill_m1_w014_t4_g2_d70_s1_l1500:23 0.0000000000002667834733
12 fill_m1_w014_t4_g2_d70_s1_l1500:17 fill_m1_w014_t4_g2_d70_s1_l1500:23 0.001153834085

*RES
1 d_fill_m1_w014_t4_g2_d70_s1_l1500:X fill_m1_w014_t4_g2_d70_s1_l1500:7 251.1162
2 fill_m1_w014_t4_g2_d70_s1_l1500:17 fill_m1_w014_t4_g2_d70_s1_l1500:23 251.1162
3 fill_m1_w014_t4_g2_d70_s1_l1500 fill_m1_w014_t4_g2_d70_s1_l1500:23 418.402
4 fill_m1_w014_t4_g2_d70_s1_l1500:7 fill_m1_w014_t4_g2_d70_s1_l1500:17 418.527

*END

*D_NET fill_m1_w014_t05_g03_d30_s2_l300 25.42446321

*CONN
*I d_fill_m1_w014_t05_g03_d30_s2_l300:X O *D sky130_fd_sc_hd__buf_8
*P fill_m1_w014_t05_g03_d30_s2_l300 O

*CAP
1 d_fill_m1_w014_t05_g03_d30_s2_l300:X 12.71636981
2 fill_m1_w014_t05_g03_d30_s2_l300 12.7080934
3 d_fill_m1_w014_t05_g03_d30_s2_l300:X fill_m1_w014_t05_g03_d30_s2_l300 0.0130499874

*RES
1 d_fill_m1_w014_t05_g03_d30_s2_l300:X fill_m1_w014_t05_g03_d30_s2_l300 267.73228

*END
