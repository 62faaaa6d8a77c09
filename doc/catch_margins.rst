Catch margins of the faults
===========================

Each fault of the specification is a patch that ``signoff run`` applies to a
copy of the project before running the bench ``reduce`` at tt, ss and ff. A
fault is caught when heldout_delay exceeds 1 in the patched copy, so the margin
is the patched copy's heldout_delay_ratio. Both faults are caught by delay,
and ngspice finished every deck of both patched copies without an error.

The figures below come from ``bash .ci/run`` on a fresh clone of the commit
that switched the decks to the extracted drivers, restricted to 4 cores with
``taskset -c 0-3``. They were read from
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
     - 2.338
     - ladder_m1_strap_l2000, buf_8, fall
     - 358.188
     - 400.059
   * - negative_resistor
     - ss
     - 1.797
     - ladder_m1_strap_l2000, buf_8, fall
     - 595.352
     - 648.846
   * - negative_resistor
     - ff
     - 2.474
     - ladder_m1_strap_l2000, buf_8, fall
     - 222.592
     - 250.127
   * - over_elimination
     - tt
     - 1.956
     - bus_m1_s014_l2000, inv_2, fall
     - 839.386
     - 921.455
   * - over_elimination
     - ss
     - 1.632
     - bus_m1_s014_l2000, buf_8, rise
     - 1144.299
     - 1237.681
   * - over_elimination
     - ff
     - 2.175
     - bus_m1_s014_l2000, inv_2, fall
     - 675.357
     - 748.786

The unpatched run gave 0.144 (tt), 0.072 (ss) and 0.136 (ff). The run had
the four bus cases and two cases each of the crossing, via_chain and fill
classes in the CI sample beside the two ladder cases, extracted with the
halo of the windowing study (8 um at tt, 5 um at ss, 11 um at ff), and drove
every net with the extraction of each driver that the driver check chose
(doc/drivers.rst). With the kit's plain cell netlists, in the run before,
negative_resistor was caught at 1.979 to 2.661 and over_elimination at 1.868
to 2.182.

negative_resistor flips the sign of the first resistor created at a driver
port. On the strapped line that resistor lands in parallel with a stronger
positive one, so the merged element stays positive and the network stays
stable. over_elimination raises the threshold a millionfold, so every internal node is
eliminated, which keeps the Elmore delay and moves only the higher moments.
The 2 mm buses catch it by the widest margin. In the patched copy every bus
is cut to 10 nodes, two a net, so all coupling lands on the line ends. The held-out minimum-width 2 mm ladder line alone
reads 1.174 (tt), 0.976 (ss) and 1.252 (ff) in the same run, so at ss it no
longer catches the fault on its own (1.137 with the plain netlists). The 2 mm
fill case with 3 um tiles reads 1.145 (tt), 0.958 (ss) and 1.205 (ff), and
the 200 um fill case does not catch it (0.032, 0.033, 0.028). The crossing
cases read 0.000 to 0.0004, because
TICER's growth guard keeps nearly every node of the crossed victim whatever the
threshold.
