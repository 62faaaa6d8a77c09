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
     - 294.210
     - 331.463
   * - negative_resistor
     - ss
     - 1.979
     - ladder_m1_strap_l2000, buf_8, fall
     - 474.244
     - 521.179
   * - negative_resistor
     - ff
     - 2.662
     - ladder_m1_strap_l2000, buf_8, fall
     - 208.932
     - 236.741
   * - over_elimination
     - tt
     - 1.186
     - ladder_m1_l2000, inv_2, fall
     - 352.125
     - 373.000
   * - over_elimination
     - ss
     - 1.136
     - ladder_m1_l2000, buf_8, rise
     - 453.723
     - 479.504
   * - over_elimination
     - ff
     - 1.266
     - ladder_m1_l2000, inv_2, fall
     - 221.879
     - 235.922

The unpatched run gave 0.105 (tt), 0.090 (ss) and 0.097 (ff).

negative_resistor flips the sign of the first resistor created at a driver
port. On the strapped line that resistor lands in parallel with a stronger
positive one, so the merged element stays positive and the network stays
stable. over_elimination raises the threshold a millionfold, so every internal node is
eliminated, which keeps the Elmore delay and moves only the higher moments.
Its margin at ss (1.136) is the thinnest of the six, and a case that made the
2 mm line shorter or its load heavier would lose it.
