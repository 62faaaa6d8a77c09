Catch margins of the faults
===========================

Each fault of the specification is a patch that ``signoff run`` applies to a
copy of the project before running the bench ``reduce`` at tt, ss and ff. A
fault is caught when heldout_delay exceeds 1 in the patched copy, so the margin
is the patched copy's heldout_delay_ratio. Both faults are caught by delay,
and ngspice finished every deck of both patched copies without an error.

The figures below come from ``bash .ci/run`` on a fresh clone, restricted to
2 cores with ``taskset -c 0,1``. They were read from
``build/signoff/oxbow/faults/NAME/run/spec/reduce/CORNER/command.log``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Corner
     - heldout_delay_ratio
     - Worst net, driver and edge
     - Reference delay (ps)
     - Patched delay (ps)
   * - negative_resistor
     - tt
     - 2.532
     - ladder_m1_strap_l2000, buf_8, fall
     - 294.240
     - 331.498
   * - negative_resistor
     - ss
     - 1.979
     - ladder_m1_strap_l2000, buf_8, fall
     - 474.315
     - 521.256
   * - negative_resistor
     - ff
     - 2.661
     - ladder_m1_strap_l2000, buf_8, fall
     - 208.966
     - 236.768
   * - over_elimination
     - tt
     - 1.963
     - bus_m1_s014_l2000, inv_2, fall
     - 837.146
     - 919.320
   * - over_elimination
     - ss
     - 1.868
     - bus_m1_s014_l2000, buf_8, rise
     - 962.196
     - 1052.066
   * - over_elimination
     - ff
     - 2.182
     - bus_m1_s014_l2000, inv_2, fall
     - 673.968
     - 747.476

The unpatched run gave 0.147 (tt), 0.091 (ss) and 0.139 (ff). The run had
the four bus cases and two cases each of the crossing, via_chain and fill
classes in the CI sample beside the two ladder cases, and extracted with the
halo of the windowing study (8 um at tt, 5 um at ss, 11 um at ff).

negative_resistor flips the sign of the first resistor created at a driver
port. On the strapped line that resistor lands in parallel with a stronger
positive one, so the merged element stays positive and the network stays
stable. over_elimination raises the threshold a millionfold, so every internal node is
eliminated, which keeps the Elmore delay and moves only the higher moments.
The 2 mm buses catch it by the widest margin. In the patched copy every bus
is cut to 10 nodes, two a net, so all coupling lands on the line ends. The held-out minimum-width 2 mm ladder line still catches it on its
own, at 1.185 (tt), 1.137 (ss) and 1.265 (ff) in the same run, and its ss
margin is the thinnest. The 2 mm fill case with 3 um tiles catches it at
1.155 (tt), 1.107 (ss) and 1.220 (ff), and the 200 um fill case does not
(0.034, 0.035, 0.029). The crossing cases read 0.000 to 0.002, because
TICER's growth guard keeps nearly every node of the crossed victim whatever the
threshold.
