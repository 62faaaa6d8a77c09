Catch margins of the faults
===========================

Each fault of the specification is a patch that ``signoff run`` applies to a
copy of the project before running the bench ``reduce`` at tt, ss and ff. A
fault is caught when heldout_delay exceeds 1 in the patched copy at a corner,
so the margin is the patched copy's heldout_delay_ratio. Both faults are caught
by delay, and ngspice finished every deck of both patched copies without an
error.

The figures below come from ``bash .ci/run`` on a fresh clone of 3c5edca
under ``taskset -c 0,1``, with every case reduced at the coupling-weighted
threshold of its class in tests/cases/calibration.toml (bus 0.1259 ps,
crossing 0.1 ps, fill 3.1623 ps, ladder 1 ps, via_chain 3.1623 ps). They were
read from ``build/signoff/oxbow/faults/NAME/run/spec/reduce/CORNER/command.log``.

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
     - 1.041
     - ladder_m1_strap_p250_l2000, buf_8, fall
     - 347.504
     - 365.598
   * - negative_resistor
     - ss
     - 0.786
     - ladder_m1_strap_p250_l2000, buf_8, fall
     - 583.606
     - 606.538
   * - negative_resistor
     - ff
     - 1.065
     - ladder_m1_strap_p250_l2000, buf_8, fall
     - 213.419
     - 224.787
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
     - 1237.680
   * - over_elimination
     - ff
     - 2.175
     - bus_m1_s014_l2000, inv_2, fall
     - 675.357
     - 748.786

The unpatched run gave 0.065 (tt), 0.072 (ss) and 0.136 (ff) over the 13
held-out nets of the CI sample.

negative_resistor flips the sign of the first resistor that star-delta creates
at a driver port beside a stronger one. The merged element stays positive, so
the network stays stable and the error shows as delay. It is caught at tt and
ff by a thin margin and missed at ss. Only the strapped line with straps every 250 um
catches it. At the fitted ladder threshold of 1 ps TICER no longer eliminates a
node of the 500 um strapped line next to a loop at the driver, so the patch
leaves every other net of the sample as it was. In the CI run on fcd3d12,
which had the same thresholds and no 250 um line, the patched copy read
0.065 at tt and 0.072 at ss, exactly the unpatched figures, and the fault was
not caught. The 250 um line was added to the CI sample for that reason. A probe of the
patched TICER on this line's reference at tt, from the moments alone and not
committed, gave a far-end Elmore delay 45% above the reference at every
threshold from 1 to 4 ps, while the buf_8 cell delay in front of the wire
keeps the whole delay within 5.2% at tt in the bench.

The refit of the bench sees this fault as well. The patched copy counted
calibration_mismatches = 2 at tt (the ladder fit moved from 1.2589 to
1.9953 ps with both objectives) and nonpositive_elements = 1, but the fault's
entry in the specification names heldout_delay, so only the delay margins
above count.

over_elimination raises the threshold a millionfold, so every internal node
is eliminated, which keeps the Elmore delay and moves only the higher
moments. The 2 mm buses catch it by the widest margin. Its margins are the
same as at the fixed 4 ps threshold before calibration, because a millionfold
of any fitted threshold still eliminates every node. The patched copy also
counted calibration_mismatches = 10 at tt, one for each class and objective,
since no grid value is within the band.
