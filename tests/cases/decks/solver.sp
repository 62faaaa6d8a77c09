* oxbow-reduce solver comparison, written by wire_deck in the test committed_solver_deck_is_what_wire_deck_writes (tests/cases/decks/solver.sp)
* models: section tt of sky130A/libs.tech/combined/sky130.lib.spice, written in place of its .lib card
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1

.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"

* Include the model files
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"

* Legacy discrete models (RF, vpp caps, SONOS, and SRAM)
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
.temp 25
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options reltol=1e-4 method=trap klu

vpwr vpwr 0 1.8

.subckt solver_long drv far
r0 drv n1 1.11625e2
c0 n1 0 1.625e-14
r1 n1 n2 1.11625e2
c1 n2 0 1.625e-14
r2 n2 n3 1.11625e2
c2 n3 0 1.625e-14
r3 n3 n4 1.11625e2
c3 n4 0 1.625e-14
r4 n4 n5 1.11625e2
c4 n5 0 1.625e-14
r5 n5 n6 1.11625e2
c5 n6 0 1.625e-14
r6 n6 n7 1.11625e2
c6 n7 0 1.625e-14
r7 n7 n8 1.11625e2
c7 n8 0 1.625e-14
r8 n8 n9 1.11625e2
c8 n9 0 1.625e-14
r9 n9 n10 1.11625e2
c9 n10 0 1.625e-14
r10 n10 n11 1.11625e2
c10 n11 0 1.625e-14
r11 n11 n12 1.11625e2
c11 n12 0 1.625e-14
r12 n12 n13 1.11625e2
c12 n13 0 1.625e-14
r13 n13 n14 1.11625e2
c13 n14 0 1.625e-14
r14 n14 n15 1.11625e2
c14 n15 0 1.625e-14
r15 n15 far 1.11625e2
c15 far 0 1.625e-14
.ends
.subckt solver_short drv far
r0 drv n1 4.5e1
c0 n1 0 7.5e-15
r1 n1 n2 4.5e1
c1 n2 0 7.5e-15
r2 n2 n3 4.5e1
c2 n3 0 7.5e-15
r3 n3 far 4.5e1
c3 far 0 7.5e-15
.ends

vn0 in_n0 0 pwl(0 0 2e-11 0 2.2666666666666666e-11 0.036000000000000004 2.5333333333333333e-11 0.07200000000000001 2.8e-11 0.108 3.0666666666666664e-11 0.14400000000000002 3.3333333333333335e-11 0.18000000000000002 3.6e-11 0.216 3.866666666666667e-11 0.25200000000000006 4.133333333333333e-11 0.28800000000000003 4.4e-11 0.324 4.666666666666667e-11 0.36000000000000004 4.933333333333333e-11 0.396 5.2e-11 0.432 5.466666666666667e-11 0.468 5.733333333333334e-11 0.5040000000000001 6e-11 0.54 6.266666666666667e-11 0.5760000000000001 6.533333333333334e-11 0.6120000000000001 6.8e-11 0.648 7.066666666666667e-11 0.684 7.333333333333334e-11 0.7200000000000001 7.6e-11 0.756 7.866666666666667e-11 0.792 8.133333333333334e-11 0.8280000000000001 8.4e-11 0.864 8.666666666666666e-11 0.9 8.933333333333334e-11 0.936 9.2e-11 0.9720000000000001 9.466666666666668e-11 1.0080000000000002 9.733333333333332e-11 1.044 9.999999999999999e-11 1.08 1.0266666666666666e-10 1.116 1.0533333333333333e-10 1.1520000000000001 1.08e-10 1.1880000000000002 1.1066666666666667e-10 1.2240000000000002 1.1333333333333333e-10 1.26 1.16e-10 1.296 1.1866666666666667e-10 1.332 1.2133333333333333e-10 1.368 1.24e-10 1.4040000000000001 1.2666666666666667e-10 1.4400000000000002 1.2933333333333333e-10 1.476 1.32e-10 1.512 1.3466666666666667e-10 1.548 1.3733333333333335e-10 1.584 1.4e-10 1.62 1.426666666666667e-10 1.6560000000000001 1.4533333333333335e-10 1.692 1.48e-10 1.728 1.506666666666667e-10 1.764 1.5333333333333335e-10 1.8)
xn0_driver in_n0 0 0 vpwr vpwr drv_n0 sky130_fd_sc_hd__buf_8
xn0_route drv_n0 far_n0 solver_long
* no quiet neighbours
cn0_load far_n0 0 1e-14
vn1 in_n1 0 pwl(0 0 2e-11 0 2.133333333333333e-11 0.036000000000000004 2.2666666666666666e-11 0.07200000000000001 2.3999999999999998e-11 0.108 2.5333333333333333e-11 0.14400000000000002 2.6666666666666665e-11 0.18000000000000002 2.8e-11 0.216 2.9333333333333335e-11 0.25200000000000006 3.0666666666666664e-11 0.28800000000000003 3.2e-11 0.324 3.3333333333333335e-11 0.36000000000000004 3.4666666666666663e-11 0.396 3.6e-11 0.432 3.7333333333333334e-11 0.468 3.866666666666667e-11 0.5040000000000001 4e-11 0.54 4.133333333333333e-11 0.5760000000000001 4.266666666666667e-11 0.6120000000000001 4.4e-11 0.648 4.533333333333333e-11 0.684 4.666666666666667e-11 0.7200000000000001 4.8e-11 0.756 4.933333333333333e-11 0.792 5.066666666666667e-11 0.8280000000000001 5.2e-11 0.864 5.333333333333333e-11 0.9 5.466666666666667e-11 0.936 5.6e-11 0.9720000000000001 5.733333333333334e-11 1.0080000000000002 5.866666666666666e-11 1.044 6e-11 1.08 6.133333333333333e-11 1.116 6.266666666666667e-11 1.1520000000000001 6.4e-11 1.1880000000000002 6.533333333333334e-11 1.2240000000000002 6.666666666666667e-11 1.26 6.8e-11 1.296 6.933333333333334e-11 1.332 7.066666666666667e-11 1.368 7.2e-11 1.4040000000000001 7.333333333333334e-11 1.4400000000000002 7.466666666666667e-11 1.476 7.6e-11 1.512 7.733333333333334e-11 1.548 7.866666666666667e-11 1.584 8e-11 1.62 8.133333333333334e-11 1.6560000000000001 8.266666666666667e-11 1.692 8.4e-11 1.728 8.533333333333334e-11 1.764 8.666666666666666e-11 1.8)
xn1_driver in_n1 0 0 vpwr vpwr drv_n1 sky130_fd_sc_hd__buf_8
xn1_route drv_n1 far_n1 solver_short
* no quiet neighbours
cn1_load far_n1 0 5e-15

.control
save v(in_n0) v(drv_n0) v(far_n0) v(in_n1) v(drv_n1) v(far_n1)
* far end rise
alter @vn0[pwl] = [ 0 0 2e-11 0 2.2666666666666666e-11 0.036000000000000004 2.5333333333333333e-11 0.07200000000000001 2.8e-11 0.108 3.0666666666666664e-11 0.14400000000000002 3.3333333333333335e-11 0.18000000000000002 3.6e-11 0.216 3.866666666666667e-11 0.25200000000000006 4.133333333333333e-11 0.28800000000000003 4.4e-11 0.324 4.666666666666667e-11 0.36000000000000004 4.933333333333333e-11 0.396 5.2e-11 0.432 5.466666666666667e-11 0.468 5.733333333333334e-11 0.5040000000000001 6e-11 0.54 6.266666666666667e-11 0.5760000000000001 6.533333333333334e-11 0.6120000000000001 6.8e-11 0.648 7.066666666666667e-11 0.684 7.333333333333334e-11 0.7200000000000001 7.6e-11 0.756 7.866666666666667e-11 0.792 8.133333333333334e-11 0.8280000000000001 8.4e-11 0.864 8.666666666666666e-11 0.9 8.933333333333334e-11 0.936 9.2e-11 0.9720000000000001 9.466666666666668e-11 1.0080000000000002 9.733333333333332e-11 1.044 9.999999999999999e-11 1.08 1.0266666666666666e-10 1.116 1.0533333333333333e-10 1.1520000000000001 1.08e-10 1.1880000000000002 1.1066666666666667e-10 1.2240000000000002 1.1333333333333333e-10 1.26 1.16e-10 1.296 1.1866666666666667e-10 1.332 1.2133333333333333e-10 1.368 1.24e-10 1.4040000000000001 1.2666666666666667e-10 1.4400000000000002 1.2933333333333333e-10 1.476 1.32e-10 1.512 1.3466666666666667e-10 1.548 1.3733333333333335e-10 1.584 1.4e-10 1.62 1.426666666666667e-10 1.6560000000000001 1.4533333333333335e-10 1.692 1.48e-10 1.728 1.506666666666667e-10 1.764 1.5333333333333335e-10 1.8 ]
alter @vn1[pwl] = [ 0 0 2e-11 0 2.133333333333333e-11 0.036000000000000004 2.2666666666666666e-11 0.07200000000000001 2.3999999999999998e-11 0.108 2.5333333333333333e-11 0.14400000000000002 2.6666666666666665e-11 0.18000000000000002 2.8e-11 0.216 2.9333333333333335e-11 0.25200000000000006 3.0666666666666664e-11 0.28800000000000003 3.2e-11 0.324 3.3333333333333335e-11 0.36000000000000004 3.4666666666666663e-11 0.396 3.6e-11 0.432 3.7333333333333334e-11 0.468 3.866666666666667e-11 0.5040000000000001 4e-11 0.54 4.133333333333333e-11 0.5760000000000001 4.266666666666667e-11 0.6120000000000001 4.4e-11 0.648 4.533333333333333e-11 0.684 4.666666666666667e-11 0.7200000000000001 4.8e-11 0.756 4.933333333333333e-11 0.792 5.066666666666667e-11 0.8280000000000001 5.2e-11 0.864 5.333333333333333e-11 0.9 5.466666666666667e-11 0.936 5.6e-11 0.9720000000000001 5.733333333333334e-11 1.0080000000000002 5.866666666666666e-11 1.044 6e-11 1.08 6.133333333333333e-11 1.116 6.266666666666667e-11 1.1520000000000001 6.4e-11 1.1880000000000002 6.533333333333334e-11 1.2240000000000002 6.666666666666667e-11 1.26 6.8e-11 1.296 6.933333333333334e-11 1.332 7.066666666666667e-11 1.368 7.2e-11 1.4040000000000001 7.333333333333334e-11 1.4400000000000002 7.466666666666667e-11 1.476 7.6e-11 1.512 7.733333333333334e-11 1.548 7.866666666666667e-11 1.584 8e-11 1.62 8.133333333333334e-11 1.6560000000000001 8.266666666666667e-11 1.692 8.4e-11 1.728 8.533333333333334e-11 1.764 8.666666666666666e-11 1.8 ]
tran 1e-12 2.1533333333333333e-9
meas tran delay_rise_n0 trig v(in_n0) val=0.9 rise=1 targ v(far_n0) val=0.9 rise=1
meas tran slew_rise_n0 trig v(far_n0) val=0.36000000000000004 rise=1 targ v(far_n0) val=1.4400000000000002 rise=1
meas tran wire_rise_n0 trig v(drv_n0) val=0.9 rise=1 targ v(far_n0) val=0.9 rise=1
meas tran end_rise_n0 find v(far_n0) at=2.1523333333333334e-9
meas tran delay_rise_n1 trig v(in_n1) val=0.9 rise=1 targ v(far_n1) val=0.9 rise=1
meas tran slew_rise_n1 trig v(far_n1) val=0.36000000000000004 rise=1 targ v(far_n1) val=1.4400000000000002 rise=1
meas tran wire_rise_n1 trig v(drv_n1) val=0.9 rise=1 targ v(far_n1) val=0.9 rise=1
meas tran end_rise_n1 find v(far_n1) at=2.1523333333333334e-9
* far end fall
alter @vn0[pwl] = [ 0 1.8 2e-11 1.8 2.2666666666666666e-11 1.764 2.5333333333333333e-11 1.728 2.8e-11 1.692 3.0666666666666664e-11 1.6560000000000001 3.3333333333333335e-11 1.62 3.6e-11 1.584 3.866666666666667e-11 1.548 4.133333333333333e-11 1.512 4.4e-11 1.476 4.666666666666667e-11 1.44 4.933333333333333e-11 1.404 5.2e-11 1.368 5.466666666666667e-11 1.332 5.733333333333334e-11 1.2959999999999998 6e-11 1.26 6.266666666666667e-11 1.224 6.533333333333334e-11 1.188 6.8e-11 1.1520000000000001 7.066666666666667e-11 1.116 7.333333333333334e-11 1.08 7.6e-11 1.044 7.866666666666667e-11 1.008 8.133333333333334e-11 0.972 8.4e-11 0.936 8.666666666666666e-11 0.9 8.933333333333334e-11 0.864 9.2e-11 0.828 9.466666666666668e-11 0.7919999999999998 9.733333333333332e-11 0.756 9.999999999999999e-11 0.72 1.0266666666666666e-10 0.6839999999999999 1.0533333333333333e-10 0.6479999999999999 1.08e-10 0.6119999999999999 1.1066666666666667e-10 0.5759999999999998 1.1333333333333333e-10 0.54 1.16e-10 0.504 1.1866666666666667e-10 0.46799999999999997 1.2133333333333333e-10 0.43199999999999994 1.24e-10 0.3959999999999999 1.2666666666666667e-10 0.3599999999999999 1.2933333333333333e-10 0.32400000000000007 1.32e-10 0.28800000000000003 1.3466666666666667e-10 0.252 1.3733333333333335e-10 0.21599999999999997 1.4e-10 0.17999999999999994 1.426666666666667e-10 0.1439999999999999 1.4533333333333335e-10 0.1080000000000001 1.48e-10 0.07200000000000006 1.506666666666667e-10 0.03600000000000003 1.5333333333333335e-10 0 ]
alter @vn1[pwl] = [ 0 1.8 2e-11 1.8 2.133333333333333e-11 1.764 2.2666666666666666e-11 1.728 2.3999999999999998e-11 1.692 2.5333333333333333e-11 1.6560000000000001 2.6666666666666665e-11 1.62 2.8e-11 1.584 2.9333333333333335e-11 1.548 3.0666666666666664e-11 1.512 3.2e-11 1.476 3.3333333333333335e-11 1.44 3.4666666666666663e-11 1.404 3.6e-11 1.368 3.7333333333333334e-11 1.332 3.866666666666667e-11 1.2959999999999998 4e-11 1.26 4.133333333333333e-11 1.224 4.266666666666667e-11 1.188 4.4e-11 1.1520000000000001 4.533333333333333e-11 1.116 4.666666666666667e-11 1.08 4.8e-11 1.044 4.933333333333333e-11 1.008 5.066666666666667e-11 0.972 5.2e-11 0.936 5.333333333333333e-11 0.9 5.466666666666667e-11 0.864 5.6e-11 0.828 5.733333333333334e-11 0.7919999999999998 5.866666666666666e-11 0.756 6e-11 0.72 6.133333333333333e-11 0.6839999999999999 6.266666666666667e-11 0.6479999999999999 6.4e-11 0.6119999999999999 6.533333333333334e-11 0.5759999999999998 6.666666666666667e-11 0.54 6.8e-11 0.504 6.933333333333334e-11 0.46799999999999997 7.066666666666667e-11 0.43199999999999994 7.2e-11 0.3959999999999999 7.333333333333334e-11 0.3599999999999999 7.466666666666667e-11 0.32400000000000007 7.6e-11 0.28800000000000003 7.733333333333334e-11 0.252 7.866666666666667e-11 0.21599999999999997 8e-11 0.17999999999999994 8.133333333333334e-11 0.1439999999999999 8.266666666666667e-11 0.1080000000000001 8.4e-11 0.07200000000000006 8.533333333333334e-11 0.03600000000000003 8.666666666666666e-11 0 ]
tran 1e-12 2.1533333333333333e-9
meas tran delay_fall_n0 trig v(in_n0) val=0.9 fall=1 targ v(far_n0) val=0.9 fall=1
meas tran slew_fall_n0 trig v(far_n0) val=1.4400000000000002 fall=1 targ v(far_n0) val=0.36000000000000004 fall=1
meas tran wire_fall_n0 trig v(drv_n0) val=0.9 fall=1 targ v(far_n0) val=0.9 fall=1
meas tran end_fall_n0 find v(far_n0) at=2.1523333333333334e-9
meas tran delay_fall_n1 trig v(in_n1) val=0.9 fall=1 targ v(far_n1) val=0.9 fall=1
meas tran slew_fall_n1 trig v(far_n1) val=1.4400000000000002 fall=1 targ v(far_n1) val=0.36000000000000004 fall=1
meas tran wire_fall_n1 trig v(drv_n1) val=0.9 fall=1 targ v(far_n1) val=0.9 fall=1
meas tran end_fall_n1 find v(far_n1) at=2.1523333333333334e-9
.endc
.end
