OpenSTA against ngspice
=======================

``oxbow-reduce sta --corner CORNER`` times the victim of every case of the CI
sample through each driver of the case table in OpenSTA, once from the
reference SPEF and once from the reduced SPEF, and compares each delay from
the driver's input port to the far end with ngspice. OpenSTA treats coupling
to a quiet neighbour as capacitance to ground, so the ngspice deck of the
comparison moves every coupling capacitor to a neighbour to ground on the
victim's side and drops the neighbours. A victim without coupling to a
neighbour is its own grounded network, and its delay is taken from the
held-neighbour deck, which simulated that same network. Everything else is
the deck of the main run: the same driver, a straight input ramp with the
case's 20% to 80% slew and the far-end load, delay from the input at 50% to
the far end at 50%. The drivers in ngspice are the extractions from the
kit's layouts that the driver check chose for each driver and corner
(doc/drivers.rst). sta_delay_err_pct is the worst difference in percent of
the ngspice delay over the rows that are not left out. ``run`` makes the
same comparison on every case at every corner.

Two kinds of row are left out of the figure, each printed with its reason:

* every row of a driver and edge that misses the driver check at that
  corner (more than 10% from a table value at the check point), since the
  comparison would then measure the driver and not the SPEF;
* in each SPEF, every row of a net whose victim holds a resistor loop
  there, once one of its rows of that SPEF that is not already left out is
  more than 10% off (resistor loops below). Where the reduced SPEF misses,
  the net is left out of ``run``'s routes.sp and routes.spef at that corner;
  where the reference SPEF misses, it is left out of reference.spef. It
  stands on signoff/pending by name with its error. A loop net within 10%
  counts like any other.

The figure is computed and printed, not gated. The specification's limit is
10% on the reduced SPEF, and at ff the reduced SPEF misses it (below), so
the bench does not run the comparison and signoff/sta.limits.toml is not
included; signoff/pending says so under ``scope:sta:opensta``.

The figures come from ``cargo run --release --locked -- sta --corner CORNER
--jobs 1`` at tt, ss and ff, the three run side by side on 4 cores of an
8-core machine that other jobs shared, in a copy of the repository with the
Magic cache of an earlier run, the driver check's results cached by the
``drivers`` run just before and no wire deck cached (none is), with ngspice
reading the kit's start-up file (README, Set-up and use). Two earlier sets of
runs, made before ngspice read that file, gave the same figures at tt and
figures within 0.25 points at ss and 0.01 points at ff. Each run printed every
case, driver and edge of both SPEFs, and the files of each are in
build/sta/CORNER.

Figure and worst row
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - SPEF
     - sta_delay_err_pct
     - Worst case, driver and edge
   * - tt
     - reference
     - 7.016
     - bus_m1_s014_l1000, buf_8, fall
   * - tt
     - reduced
     - 7.069
     - bus_m1_s014_l1000, buf_8, fall
   * - ss
     - reference
     - 7.687
     - bus_m2_s014_l1000, buf_8, rise
   * - ss
     - reduced
     - 7.721
     - bus_m2_s014_l1000, buf_8, rise
   * - ff
     - reference
     - 9.398
     - fill_m1_w014_t05_g02_d60_s1_l200, inv_2, fall
   * - ff
     - reduced
     - 10.507 (past 10%)
     - fill_m1_w014_t05_g02_d60_s1_l200, inv_2, fall

Left out: the rise of inv_2 at tt and ff and its fall at ss (driver misses),
and ladder_m1_strap_l2000 from the reference SPEF at every corner and from
the reduced SPEF at ss (resistor loops). The reduced strapped ladder counts
at tt and ff, where it is within 7.9%. With the plain cell netlists, in an
earlier run that did not read the kit's start-up file, the same command gave
23.1% (tt), 44.5% (ss) and 29.9% (ff) on the reduced SPEF without the
strapped ladder.

Every row of buf_8 that counts is within 7.93%. At tt and ff OpenSTA is
below ngspice on most rows; it is above on inv_2 fall on two short nets at
tt (up to +0.5%), on buf_8 fall on the bus cases at ff (up to +2.0%) and on
the reduced strapped ladder (up to +1.9% at tt and +7.9% at ff). At ss it is
above ngspice on every row of buf_8 (+1.5% to +7.7%), whose RC extraction is
0.6% to 6.7% faster than the ss tables at the check point, and below on
every row of inv_2 rise.

The miss at ff
--------------

The worst row at ff is a 0.2 mm victim whose wire delay is about 2.6 ps, so
the difference is the driver's. OpenSTA's cell delay (input port to driver
pin) against ngspice's (input at 50% to driver output at 50%), with the
reference SPEF:

.. list-table::
   :header-rows: 1

   * - Corner
     - buf_8 rise
     - buf_8 fall
     - inv_2 rise
     - inv_2 fall
   * - tt
     - 118.905 / 124.230 ps
     - 143.283 / 151.803 ps
     - 131.628 / 148.386 ps
     - 79.283 / 78.897 ps
   * - ff
     - 80.896 / 81.258 ps
     - 104.138 / 110.620 ps
     - 99.544 / 123.881 ps
     - 51.656 / 57.337 ps

The case drives inv_2 with an 80 ps input into 14.58 fF of wire and a 10 fF
load. Interpolated in the kit's ff cell_fall table at 80 ps and 24.58 fF the
table gives 52.3 ps, so the C-only inv_2 is 9.7% (reference deck) and 9.8%
(reduced deck) slower than the table at this point, though it is 6.4% slower
at the check point (53.13 ps, 14.73 fF), within the driver check's 10%. At
122.47 ps and 14.73 fF it is 14.7% slower (Drivers, Grid of each table).
OpenSTA's cell delay is a further 1.2% (reference SPEF) and
2.3% (reduced SPEF) below the table value at the whole capacitance, which is
its effective capacitance and the load counted below.

The reference SPEF's figure is lower because the reference fill victim holds
42 capacitors between two of its own nodes (0.2547 fF in all), which tile
removal leaves and which OpenSTA adds at both nodes; TICER leaves none on the
reduced victim, so OpenSTA reads 0.25 fF less load there and is 1.1% faster
on the reduced SPEF, while ngspice moves by 0.1%.

Resistor loops
--------------

ladder_m1_strap_l2000 is timed like every other net. OpenSTA's default
delay calculator reduces a net to a pi model and an Elmore delay for each
load in a depth-first walk from the driver pin. It takes each node's
resistors in the order that they were read and drops each resistor that
leads back to a node on the current path, so on a net with loops it times
the spanning tree of its walk (read in OpenSTA's parasitics/ReduceParasitics.cc,
ReduceToPi::reducePiDfs). The SPEF writer therefore lists each net's
resistors in order of increasing resistance, so that the walk takes the
lowest resistance it meets first; on a net without loops the order changes
nothing.

Before that order, the first resistor from the driver pin of the reduced
strapped ladder at tt was one of 381.5 kohm, which the walk kept while it
dropped the 149 ohm one beside it, and OpenSTA read about 82 ns at tt, 27 ns
at ss and 58 ns at ff against 0.2 to 2.3 ns in ngspice (+1084% to +25782%).
With it:

.. list-table:: OpenSTA against ngspice on ladder_m1_strap_l2000, driver
   edges that miss their tables left out
   :header-rows: 1

   * - Corner
     - SPEF
     - Resistors, nodes, loops
     - buf_8 rise
     - buf_8 fall
     - inv_2 rise
     - inv_2 fall
   * - tt
     - reference
     - 67, 64, 4
     - +8.0%
     - +14.6%
     - (miss)
     - +5.9%
   * - tt
     - reduced
     - 8, 5, 4
     - +1.7%
     - -0.1%
     - (miss)
     - +1.9%
   * - ss
     - reference
     - 67, 64, 4
     - +17.2%
     - +20.3%
     - +1.1%
     - (miss)
   * - ss
     - reduced
     - 15, 8, 8
     - +24.3%
     - +29.9%
     - +3.7%
     - (miss)
   * - ff
     - reference
     - 67, 64, 4
     - +8.4%
     - +26.0%
     - (miss)
     - +5.4%
   * - ff
     - reduced
     - 8, 5, 4
     - +1.3%
     - +7.9%
     - (miss)
     - +0.1%

The reference line has four loops of resistors of about 1 to 56 ohm, whose
branches carry comparable current, so any spanning tree loses part of the
conductance and OpenSTA reads 5% to 26% slow. At tt and ff TICER leaves a
mesh of five nodes with one dominant path and four weak ones (149 ohm to
1.16 Mohm at tt), and the tree of the walk times within 7.9%. At ss it leaves
eight nodes and fifteen resistors of 173 ohm to 98 kohm, eight loops, more
than the reference holds, and the tree misses by up to 29.9%. The net is
therefore left out of reference.spef at every corner and of the routes at
ss, and stands on signoff/pending as ``scope:sta:miss:ladder_m1_strap_l2000``.
Nothing that keeps TICER from adding loops is built.

Held and grounded neighbours
----------------------------

The difference of the grounded deck to the held-neighbour deck (grounded
minus held, in percent of held) is printed for every coupled net. On the four
bus cases of the reduced SPEF it is +2.6% to +13.5% at tt, +2.3% to +12.5% at
ss and +2.4% to +16.2% at ff, smallest on bus_m2_s014_l1000 behind inv_2,
rising. On the two crossing cases it is 0.000%, since each crossing line is
a single node held at its port in both decks.

Hand checks
-----------

Two tests at tt go through the same SPEF, Verilog and Tcl as the comparison.
``opensta_wire_delay_on_a_ladder_is_its_elmore_delay`` times ladder_m1_l200
at 32 sections behind buf_8: OpenSTA's wire delay (far end minus driver pin)
is 3.1093 ps rising and 3.0963 ps falling against the tool's Elmore delay of
3.1255 ps. ``opensta_cell_delay_at_a_grid_point_is_the_kit_table`` drives a
lumped load through a 1 mohm wire at the third input transition and fourth
load of each cell's table, read from the .lib in the test: buf_8 at 79.3701
ps and 50 fF gives 146.3633 ps rising and 160.7603 ps falling, and inv_2 at
53.1329 ps and 12.873 fF gives 76.0130 ps and 48.7044 ps, each equal to the
table's cell_rise and cell_fall.

Run times
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver extraction and check (s)
     - Windowing study, references and reduction (s)
     - Held-neighbour decks (s)
     - Grounded decks (s)
     - OpenSTA, reference and reduced (s)
     - Whole (s)
   * - tt
     - 0.8
     - 78.3
     - 612.4
     - 245.3
     - 1.3 and 1.0
     - 939.1
   * - ss
     - 0.7
     - 94.4
     - 642.4
     - 235.6
     - 1.9 and 2.1
     - 977.1
   * - ff
     - 0.7
     - 103.7
     - 184.7
     - 67.1
     - 1.0 and 1.0
     - 358.3

The driver check was answered by the cache of a run just before. The
held-neighbour decks at tt and ss drive buf_8 through its RC extraction, 216
resistors and 978 capacitors a copy, and took three and a half times as long
as at ff, where both drivers are C-only. With the plain netlists and three
jobs the same decks took 36 to 43 s.
