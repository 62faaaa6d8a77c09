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

// reduced routes at tt that passed, written by oxbow-reduce run

*PORTS
in_ladder_m1_l2000 I
ladder_m1_l2000 O
in_fill_m1_w014_t05_g02_d60_s1_l200 I
fill_m1_w014_t05_g02_d60_s1_l200 O

*D_NET ladder_m1_l2000 169.498

*CONN
*I d_ladder_m1_l2000:X O *D sky130_fd_sc_hd__buf_8
*P ladder_m1_l2000 O

*CAP
1 d_ladder_m1_l2000:X 21.18725
2 ladder_m1_l2000 21.18725
3 ladder_m1_l2000:9 42.3745
4 ladder_m1_l2000:17 42.3745
5 ladder_m1_l2000:25 42.3745

*RES
1 d_ladder_m1_l2000:X ladder_m1_l2000:9 446.375
2 ladder_m1_l2000 ladder_m1_l2000:25 446.375
3 ladder_m1_l2000:9 ladder_m1_l2000:17 446.375
4 ladder_m1_l2000:17 ladder_m1_l2000:25 446.375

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
