Netlist reading benchmark
=========================

``oxbow-reduce reduce`` reads a user's netlist line by line and keeps each
physical line once, as a string. A card is the range of physical lines it
spans. Its text is joined from those lines when it is asked for, and only a
card of more than one line is then copied. The elements of the reduced cell point into the lines instead of
copying their names. Nodes joined by resistors are grouped by a union-find
over node numbers, which passes over the cell a fixed number of times. The
writer streams the lines to a temporary file beside the output and renames it
into place after the last line. On an error the temporary file is removed and
an existing output is left as it was.

Generated netlists
------------------

The ignored test ``write_large_netlist`` in src/formats/netlist.rs writes
build/bench/flat_N.spice for N of 25,000, 50,000, 100,000, 200,000 and
400,000 resistors and capacitors. The content is fixed and has no random
part. Each file is one flat cell without a ``.subckt``.

The route is a chain of 2,000 nodes from ``route_0`` to ``route_1999``. It has
1,999 resistors, a ground capacitor on every node and a coupling capacitor to
a node of another net on every eighth node, 4,249 elements in all. The other
resistors and capacitors form nets of 20 nodes. Each of these nets has a
ground capacitor on every node and five coupling capacitors to the net before
it. There is one transistor for every 20 resistors and capacitors, written as
an X instance of ``sky130_fd_pr__nfet_01v8`` or
``sky130_fd_pr__pfet_01v8_hvt`` with four pins and ``w=`` and ``l=`` on a
continuation line. Two of them drive ``route_0`` and one has its gate on
``route_1999``. No model is loaded, since nothing is simulated.

.. list-table::
   :header-rows: 1

   * - Resistors and capacitors
     - Transistor instances
     - Lines
     - File size (MiB)
   * - 25,000
     - 1,250
     - 27,502
     - 0.86
   * - 50,000
     - 2,500
     - 55,002
     - 1.74
   * - 100,000
     - 5,000
     - 110,002
     - 3.60
   * - 200,000
     - 10,000
     - 220,002
     - 7.33
   * - 400,000
     - 20,000
     - 440,002
     - 14.80

Commands
--------

The netlists and the tool are built, with ``PDK_ROOT`` set to the folder of
the kits, by

.. code-block:: sh

   cargo build --release --locked
   cargo test --release --locked write_large_netlist -- --ignored

Wall time and peak memory of each size come from

.. code-block:: sh

   /usr/bin/time -v target/release/oxbow-reduce reduce build/bench/flat_N.spice \
       --driver route_0 --far-end route_1999 --threshold-ps 4 -o build/bench/out_N.spice

which was run five times per size. The tables give the median of the elapsed
wall clock time and of the maximum resident set size. Every run reduced the
route from 2,000 nodes and 4,249 elements to 5 nodes and 505 elements.

The processor time outside the check's matrix factorization comes from

.. code-block:: sh

   perf record -q -F 1000 -o build/bench/perf.data target/release/oxbow-reduce reduce \
       build/bench/flat_N.spice --driver route_0 --far-end route_1999 --threshold-ps 4 \
       -o build/bench/out_N.spice
   perf report -i build/bench/perf.data --stdio -n --sort symbol

which was run three times per size. At 1,000 samples a second each sample is
1 ms. The figure is the median count of all samples less those in
``nalgebra::linalg::lu::LU::new``.

The columns marked 34c1272 come from the tree of that commit, unpacked with
``git archive 34c1272 | tar -x -C build/bench/before`` and built there with
``cargo build --release --locked``. It ran the same commands with
``build/bench/before/target/release/oxbow-reduce`` and
``-o build/bench/before_out_N.spice``, in turn with the new build within each
round. The outputs of the two builds are byte for byte the same at every size.

The make-up of the peak heap at 400,000 elements comes from

.. code-block:: sh

   heaptrack -o build/bench/heaptrack_400000 target/release/oxbow-reduce reduce \
       build/bench/flat_400000.spice --driver route_0 --far-end route_1999 \
       --threshold-ps 4 -o build/bench/out_400000.spice
   heaptrack_print build/bench/heaptrack_400000.zst

Results
-------

.. list-table::
   :header-rows: 1

   * - Resistors and capacitors
     - Wall time, 34c1272 (s)
     - Wall time, new (s)
     - Peak memory, 34c1272 (MiB)
     - Peak memory, new (MiB)
     - Outside the factorization, 34c1272 (ms)
     - Outside the factorization, new (ms)
   * - 25,000
     - 4.07
     - 3.99
     - 48.7
     - 41.5
     - 151
     - 89
   * - 50,000
     - 3.87
     - 3.79
     - 61.7
     - 46.3
     - 268
     - 137
   * - 100,000
     - 4.00
     - 4.04
     - 88.3
     - 55.5
     - 517
     - 241
   * - 200,000
     - 4.58
     - 3.88
     - 142.3
     - 74.8
     - 989
     - 453
   * - 400,000
     - 5.50
     - 4.46
     - 250.3
     - 113.6
     - 2,083
     - 891

Between neighbouring sizes the new build adds 5.0 to 5.4 MiB of peak memory
and 55 to 59 ms of processor time per MiB of netlist. The build of 34c1272
adds 14.3 to 14.8 MiB and 127 to 146 ms. Reading, reducing and writing are
therefore linear in the file size, and the memory per byte of netlist is
about a third of what it was.

At 400,000 elements the peak heap of the new build is 97.4 MiB. Of this the
lines of the file take 26.7 MiB, the element list of the cell 30.1 MiB and the
check's conductance matrix 30.5 MiB. No other copy of the netlist's text is
held at the peak, and the output is never built in memory. While the route is
found, an index holds the lower-case name of every node once, and it is
freed before the check starts.

The wall time changes little with the file size, because every run spends
3.0 to 4.2 s of processor time in one LU factorization. The reduction check
compares the route's DC resistance before and after reduction, and
``Network::dc_resistance`` builds a dense conductance matrix of the 2,000
route nodes for it. That cost grows with the cube of the route's node count,
its memory with the square, and neither depends on the file size. It lies
outside the reader and writer and was left as it is.

Machine
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Processors (``nproc``)
     - 8
   * - Model name in /proc/cpuinfo
     - AMD EPYC
   * - Memory
     - 23.5 GiB
   * - Kernel
     - Linux 6.18.44
   * - Compiler
     - rustc 1.95.0

The machine was shared with other jobs while the figures were taken. The
one-minute load average read between 1.0 and 2.1 during the timed runs, which
shows in the spread of the wall times more than in the medians.

Not measured
------------

The figures cover one flat cell with the driver given by ``--driver``. A
hierarchical netlist, ``--driver-pin``, ``--ext-dir`` and routes of other
lengths were not measured. With ``--ext-dir`` the net totals are computed once
for the route and once for each neighbouring net, and each computation passes
over the whole cell, so that path grows with the cell size times the number
of neighbours. The page cache was not dropped before a run, and each file had
been written or read shortly before, so the figures most likely hold no disk
reads. The time to write the output to a slow disk was not measured, and no
run was made on an idle machine.
