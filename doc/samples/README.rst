Samples
=======

The files in this folder other than this one and cases.toml are generated.
They were written by

.. code-block:: sh

   cargo run --release --locked -- run --cases doc/samples/cases.toml

on commit 3c5edca, after ``window --cases doc/samples/cases.toml`` at tt, ss
and ff and ``calibrate --cases doc/samples/cases.toml``, and copied unchanged
from the run's outputs. The run took 641 s under ``taskset -c 2-7`` and
exited 0.

.. list-table::
   :header-rows: 1

   * - File
     - Content
     - Copied from
   * - routes_tt.spef
     - the reduced routes that passed at tt, IEEE 1481 SPEF
     - build/out/tt/routes.spef
   * - report.md
     - the run's report at tt, ss and ff
     - build/out/report.md
   * - halos.toml
     - the halo of each class and the halo used at each corner, with the
       SHA-256 of cases.toml and of Magic's tech file; the run writes it
       beside its case table and it is not copied
     - doc/samples/halos.toml
   * - calibration.toml
     - the fitted threshold of each class, objective and corner, written by
       ``calibrate`` beside its case table
     - doc/samples/calibration.toml
   * - cases.toml
     - the case table of the run: the held-out 2 mm ladder line
       ladder_m1_l2000, the held-out 200 um fill case
       fill_m1_w014_t05_g02_d60_s1_l200 and the four fit cases of each of the
       two classes, with the spacing sweep cut to three points
     - the input of the run

The fill cases are the only coupled cases of this table, so the windowing
study sets a 3 um halo, where the full case table sets 8 um at tt. The fitted
thresholds equal those of tests/cases/calibration.toml (fill 3.1623 ps,
ladder 1 ps). With one held-out case a class, calibrate names the split as
short of the two held-out cases that the full table holds. In routes_tt.spef
the fill victim is reduced to two nodes, and the capacitor between them is
the same-net capacitor that tile removal left on the victim.
