OpenSTA against ngspice
=======================

``oxbow-reduce sta --corner CORNER`` times the victim of every case of the CI
sample (every case with ``--all``) through each driver of the case table in
OpenSTA, once from the reference SPEF and once from the reduced SPEF, and
compares each delay from the driver's input port to the far end with ngspice.
The cases are extracted at the halo that tests/cases/halos.toml gives that
corner, and a digest that differs stops the command. The bench makes the
comparison on the CI sample at its corner and prints the worse of the two
SPEFs as sta_delay_err_pct, which signoff holds to the specification's 10%
(sta_delay row of the locked sta.limits.toml). ``run`` makes the same
comparison on every case at every corner.

Timing in OpenSTA
-----------------

For each network kind, one SPEF holds a copy of every case's network for each
driver. Its nets are renamed DRIVER_NET (buf_8_ladder_m1_l2000), each victim
is driven by an instance of that driver (``*I d_NET:X O *D CELL``, ``:Y`` for
inv_2), and each quiet neighbour is on an input port of its own name. The
Verilog top has an input port, a driver instance and an output port for each
victim, and an input port for each neighbour.

templates/sta_delay.tcl reads the corner's kit Liberty, the Verilog and the
SPEF, sets each input's transition and each far end's load, and reports the
arrival at the input port, the driver's output pin and the far-end port for
both edges with OpenSTA's default delay calculator. The transition is the
case's 20% to 80% ramp expressed in the library's slew thresholds and
``slew_derate_from_library``, which are read from the .lib header when the run
starts. The library's delay thresholds must be 50%. Every net must be
annotated, agree with the network in capacitance within 0.1% and carry the
far-end load as its pin capacitance. Any Warning or Error, any line not
understood and any missing arrival fail the run. Files go to
build/sta/CORNER/reference and reduced.

Timing in ngspice
-----------------

OpenSTA treats coupling to a quiet neighbour as capacitance to ground, so the
ngspice deck of the comparison moves every coupling capacitor to a neighbour
to ground on the victim's side and drops the neighbours. A victim without
coupling to a neighbour is its own grounded network, and its delay is taken
from the held-neighbour deck, which simulates that same network. Everything
else is the deck of the main run: the same driver, a straight input ramp with
the case's 20% to 80% slew and the far-end load, and the delay from the input
at 50% to the far end at 50%. The drivers are the extractions from the kit's
layouts that the driver check chose for each driver and corner (Drivers,
Choice).

Figures
-------

sta_delay_err_pct is the worst difference over cases, drivers and edges, in
percent of the ngspice delay, over the rows that are not left out, for each
SPEF. Each row's error is split at the driver's output into a cell part (input
at 50% to driver output at 50%) and a wire part (driver output at 50% to far
end at 50%). Each part is OpenSTA minus ngspice in percent of the ngspice
delay, so the two add up to the error. A miss in the cell part comes from the
driver's table or its extraction, and a miss in the wire part from the SPEF or
OpenSTA's reading of it.

``sta`` prints:

* each case, driver and edge, with the error split into its cell and wire
  parts;
* the held-neighbour difference of each coupled net;
* the rows that signoff/pending leaves out;
* each listed item with its measured error;
* each miss that is not listed, in the list's format after ``not listed:``;
* sta_delay_err_pct of each SPEF;
* the lines ``sta_delay_err_pct = X`` (the worse SPEF) and
  ``stale_pending_rows = N``;
* the run times.

Listed items
------------

What is left out is read from signoff/pending and from nowhere else. Two
kinds of row leave something out:

.. list-table::
   :header-rows: 1

   * - Key
     - Left out
   * - ``scope:sta:miss:KIND:CASE:CORNER``
     - every row of the case in the SPEF of that kind (reference or reduced)
       at that corner, and the case from that SPEF's written outputs
       (reference.spef, or routes.sp and routes.spef)
   * - ``scope:driver:miss:CELL:CORNER:EDGE``
     - every row of that driver (named without its library prefix) and
       far-end edge in both SPEFs at that corner

The reason of each row must give the measured error as a signed percentage.
A row with one of these prefixes that does not parse, names a case or driver
that the case table lacks, repeats a key or gives no error stops the bench,
``run`` and ``sta`` with the file and line.

Nothing else is left out, so a miss that is not listed counts in the figure
and fails the sta_delay row. A listed item is judged on its own rows. A case
passes when each of its rows that no driver row leaves out is within 10%, and
a driver edge passes when its chosen extraction is within 10% of the table at
the check point. A listed item that passes is printed as a stale pending row
and counted in stale_pending_rows, which the project's own row of
signoff/oxbow.toml holds to 0. Both are figures and never exits of the bench,
because a fault run whose bench stops is no catch, and a fault such as
over_elimination can make a listed miss pass. A listed case that a run does
not time, such as one outside the CI sample in the bench, is not judged.

Figure and worst row
--------------------

The figures of this section come from ``taskset -c 2-7 signoff run
signoff/oxbow.toml`` on commit 927d0eb, read from
build/signoff/oxbow/spec/reduce/CORNER/command.log. The bench ran at the three
corners side by side with ``--jobs 1``, on 6 cores of an 8-core machine that
other jobs shared. The bench's sta_delay_err_pct is the worse SPEF of each
corner below, and stale_pending_rows was 0 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - SPEF
     - sta_delay_err_pct
     - Worst case, driver and edge
     - Error, cell part, wire part (%)
   * - tt
     - reference
     - 7.016
     - bus_m1_s014_l1000, buf_8, fall
     - -7.016, -3.185, -3.831
   * - tt
     - reduced
     - 7.069
     - bus_m1_s014_l1000, buf_8, fall
     - -7.069, -3.171, -3.898
   * - ss
     - reference
     - 7.687
     - bus_m2_s014_l1000, buf_8, rise
     - +7.687, +9.670, -1.984
   * - ss
     - reduced
     - 7.721
     - bus_m2_s014_l1000, buf_8, rise
     - +7.721, +9.717, -1.997
   * - ff
     - reference
     - 9.398
     - fill_m1_w014_t05_g02_d60_s1_l200, inv_2, fall
     - -9.398, -9.483, +0.085
   * - ff
     - reduced
     - 7.926
     - ladder_m1_strap_l2000, buf_8, fall
     - +7.926, +0.432, +7.494

The driver rows of signoff/pending are the three misses of Drivers, Misses.
The listed cases of the same run, each with the largest error of its rows that
no driver row leaves out:

.. list-table::
   :header-rows: 1

   * - Listed item
     - Error, cell part, wire part (%)
     - Row
   * - ``scope:sta:miss:reference:ladder_m1_strap_l2000:tt``
     - +14.60, -16.26, +30.85
     - buf_8 fall
   * - ``scope:sta:miss:reference:ladder_m1_strap_l2000:ss``
     - +20.29, -8.01, +28.29
     - buf_8 fall
   * - ``scope:sta:miss:reference:ladder_m1_strap_l2000:ff``
     - +25.96, -9.81, +35.77
     - buf_8 fall
   * - ``scope:sta:miss:reduced:ladder_m1_strap_l2000:ss``
     - +29.94, -3.17, +33.11
     - buf_8 fall
   * - ``scope:sta:miss:reduced:fill_m1_w014_t05_g02_d60_s1_l200:ff``
     - -10.51, -10.54, +0.03
     - inv_2 fall

In the same run the fault over_elimination made the listed reduced strapped
ladder at ss pass (+9.37% on buf_8 rise), which counted as one stale pending
row, and heldout_delay caught the fault at every corner. No other fault run
counted a stale row.

The strapped ladder misses in the wire part, where OpenSTA times a tree of the
looped net (Resistor loops). Its cell part is negative, which is consistent
with a tree of higher resistance that shields more of the net's capacitance
from the driver. The fill case at ff misses in the cell part alone, so the
SPEF is not the cause (The miss at ff).

The miss at ff
--------------

Without its listed row, the worst row at ff on the reduced SPEF would be a 0.2
mm victim whose wire delay is about 2.6 ps, so the difference is the driver's.
No repair of the driver is built, so the case is listed with its error on the
reduced SPEF, where it misses, and counts on the reference SPEF, where it is
within 10%.

.. list-table:: OpenSTA's cell delay (input port to driver pin) against
   ngspice's (input at 50% to driver output at 50%), reference SPEF, in the
   ``sta`` runs recorded with commit 8545ffe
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
(reduced deck) slower than the table at this point. At the check point it is
within the driver check's 10% (Drivers, Results), and at 122.47 ps and 14.73
fF it is 14.7% slower (Drivers, Grid of each table). OpenSTA's cell delay is a
further 1.2% (reference SPEF) and 2.3% (reduced SPEF) below the table value at
the whole capacitance, which is its effective capacitance and the load counted
below.

The reference SPEF's figure is lower because the reference fill victim holds
42 capacitors between two of its own nodes (0.2547 fF in all), which tile
removal leaves and which OpenSTA adds at both nodes. TICER leaves none on the
reduced victim, so OpenSTA reads 0.25 fF less load there and is 1.1% faster on
the reduced SPEF, while ngspice moves by 0.1%.

Resistor loops
--------------

ladder_m1_strap_l2000 is timed like every other net. OpenSTA's default delay
calculator reduces a net to a pi model and an Elmore delay for each load in a
depth-first walk from the driver pin. It takes each node's resistors in the
order that they were read and drops each resistor that leads back to a node on
the current path, so on a net with loops it times the spanning tree of its
walk (read in OpenSTA's parasitics/ReduceParasitics.cc,
ReduceToPi::reducePiDfs). The SPEF writer therefore lists each net's resistors
in order of increasing resistance, so that the walk keeps the lowest
resistance it meets first. On a net without loops the order changes nothing.

Without the sort, the first resistor from the driver pin of the reduced
strapped ladder at tt is one of 381.5 kohm, which the walk keeps while it
drops the 149 ohm one beside it, and OpenSTA reads about 82 ns at tt, 27 ns at
ss and 58 ns at ff against 0.2 to 2.3 ns in ngspice (+1084% to +25782%).

.. list-table:: OpenSTA against ngspice on ladder_m1_strap_l2000, listed
   driver edges left out, in the ``sta`` runs recorded with commit 8545ffe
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
conductance and OpenSTA reads slow. At tt and ff TICER leaves a mesh of five
nodes with one dominant path and four weak ones (149 ohm to 1.16 Mohm at tt),
and the tree of the walk times within the bound (table above). At ss it leaves
eight nodes and fifteen resistors of 173 ohm to 98 kohm, eight loops, more
than the reference holds, and the tree misses. The net is therefore listed on
the reference SPEF at every corner and on the reduced SPEF at ss, so it is
left out of reference.spef at every corner and of the routes at ss. Nothing
that keeps TICER from adding loops is built.

Held and grounded neighbours
----------------------------

The difference of the grounded deck to the held-neighbour deck (grounded minus
held, in percent of held) is printed for every coupled net. In the ``sta``
runs recorded with commit 8545ffe it is +2.6% to +13.5% at tt, +2.3% to +12.5%
at ss and +2.4% to +16.2% at ff on the four bus cases of the reduced SPEF,
smallest on bus_m2_s014_l1000 behind inv_2 and rising from there. On the two
crossing cases it is 0.000%, since each crossing line is a single node held at
its port in both decks.

Hand checks
-----------

Two tests at tt go through the same SPEF, Verilog and Tcl as the comparison.
``opensta_wire_delay_on_a_ladder_is_its_elmore_delay`` times ladder_m1_l200 at
32 sections behind buf_8. OpenSTA's wire delay (far end minus driver pin) is
3.1093 ps rising and 3.0963 ps falling against the tool's Elmore delay of
3.1255 ps. ``opensta_cell_delay_at_a_grid_point_is_the_kit_table`` drives a
lumped load through a 1 mohm wire at the third input transition and fourth
load of each cell's table, read from the .lib in the test. buf_8 at 79.3701 ps
and 50 fF gives 146.3633 ps rising and 160.7603 ps falling, and inv_2 at
53.1329 ps and 12.873 fF gives 76.0130 ps and 48.7044 ps, each equal to the
table's cell_rise and cell_fall.

Run times
---------

The times come from the ``sta`` runs recorded with commit 8545ffe (``cargo run
--release --locked -- sta --corner CORNER --jobs 1`` at tt, ss and ff), the
three side by side on 4 cores of an 8-core machine that other jobs shared,
with the Magic cache of an earlier run. The driver check was answered by the
cache of a run just before.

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

The held-neighbour decks at tt and ss drive buf_8 through its RC extraction
(Drivers, Extraction), and took three and a half times as long as at ff,
where both drivers are C-only.
