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

The reduction check compares the route's DC resistance before and after
reduction, and the delay metrics come from the moments of the route's coupled
group. Both are solved with a sparse LDL^T factorization of the conductance
matrix, with the driver node held. The unknown with the fewest remaining
neighbours is eliminated first, so a chain or a tree is factored without fill
and the 2,000-node route costs time and memory in proportion to its node
count. A node with no resistor path to a held node fails the check with an
error that names the node. A zero pivot fails it as a singular matrix, because
a factorization that cannot run must not give a resistance or a delay.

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

Wall time and peak memory come from

.. code-block:: sh

   taskset -c 2 /usr/bin/time -v target/release/oxbow-reduce reduce build/bench/flat_N.spice \
       --driver route_0 --far-end route_1999 --threshold-ps 4 -o build/bench/out_N.spice

which was run five times. The tables give the median of the elapsed wall clock
time and of the maximum resident set size. Every run reduced the route from
2,000 nodes and 4,249 elements to 5 nodes and 505 elements.

The build before the sparse factorization is the tree of 6ffeb63, unpacked
with ``git archive 6ffeb63 | tar -x -C /tmp/bench_main`` and built there with
``cargo build --release --locked``. It ran the same command with
``/tmp/bench_main/target/release/oxbow-reduce`` and
``-o build/bench/main_out_N.spice``, in turn with the new build within each
round.

Results
-------

The figures were taken at 100,000 elements only, with the build of 4767687.

.. list-table::
   :header-rows: 1

   * - Build
     - Wall time (s)
     - Peak memory (MiB)
   * - 6ffeb63, dense LU
     - 1.69
     - 57.9
   * - 4767687, sparse LDL^T
     - 0.20
     - 29.3

The outputs of the two builds are byte for byte the same. The builds differ
only in how the check and the moments are solved. A dense LU of the 2,000
route nodes grows in time with the cube of the node count and in memory with
its square.

Earlier run
-----------

The run published with 8c9565a measured the reader and writer of that commit
against the build of 34c1272 at every size, both with the dense LU in the
check. It used the commands above without ``taskset``, with the earlier build
unpacked into build/bench/before. Its processor time outside the
factorization is the median of three runs of

.. code-block:: sh

   perf record -q -F 1000 -o build/bench/perf.data target/release/oxbow-reduce reduce \
       build/bench/flat_N.spice --driver route_0 --far-end route_1999 --threshold-ps 4 \
       -o build/bench/out_N.spice
   perf report -i build/bench/perf.data --stdio -n --sort symbol

counting all samples of 1 ms less those in ``nalgebra::linalg::lu::LU::new``.
The heap at 400,000 elements was read with ``heaptrack`` and
``heaptrack_print``.

.. list-table::
   :header-rows: 1

   * - Resistors and capacitors
     - Wall time, 34c1272 (s)
     - Wall time, 8c9565a (s)
     - Peak memory, 34c1272 (MiB)
     - Peak memory, 8c9565a (MiB)
     - Outside the factorization, 34c1272 (ms)
     - Outside the factorization, 8c9565a (ms)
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

Between neighbouring sizes the build of 8c9565a added 5.0 to 5.4 MiB of peak
memory and 55 to 59 ms of processor time per MiB of netlist, and the build of
34c1272 added 14.3 to 14.8 MiB and 127 to 146 ms. Reading, reducing and
writing are linear in the file size. At 400,000 elements the peak heap of the
build of 8c9565a was 97.4 MiB, of which the lines of the file took 26.7 MiB,
the element list of the cell 30.1 MiB and the dense conductance matrix of the
check 30.5 MiB. Every run of either build spent 3.0 to 4.2 s of processor time
in the one LU factorization, so the wall time changed little with the file
size.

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

The machine was shared with other jobs while the figures were taken. Each run
was held to one core, and the one-minute load average read 6.1 after the timed
runs. The build of 6ffeb63 took 1.51 to 2.14 s and the sparse build 0.18 to
0.20 s. The table also describes the machine of the earlier run, whose load
average read between 1.0 and 2.1. Its figures are not comparable one to one
with the new ones, because the dense build of 6ffeb63 took 1.69 s at 100,000
elements where that of 8c9565a took 4.04 s.

Not measured
------------

The sparse build was timed at 100,000 elements only, and its processor time
and heap were not broken down. The figures cover one flat cell with the driver
given by ``--driver``. A hierarchical netlist, ``--driver-pin``, ``--ext-dir``
and routes of other lengths were not measured. With ``--ext-dir`` the net totals are computed once
for the route and once for each neighbouring net, and each computation passes
over the whole cell, so that path grows with the cell size times the number
of neighbours. The page cache was not dropped before a run, and each file had
been written or read shortly before, so the figures most likely hold no disk
reads. The time to write the output to a slow disk was not measured, and no
run was made on an idle machine.
