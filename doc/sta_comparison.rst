OpenSTA against ngspice
=======================

``oxbow-reduce sta --corner CORNER`` times the victim of every case of the CI
sample through each driver of the case table in OpenSTA, once from the
reference SPEF and once from the reduced SPEF, and compares each delay from
the driver's input port to the far end with ngspice. OpenSTA treats coupling
to a quiet neighbour as capacitance to ground, so the ngspice deck of the
comparison moves every coupling capacitor to a neighbour to ground on the
victim's side and drops the neighbours. Everything else is the deck of the
main run: the same driver, a straight input ramp with the case's 20% to 80%
slew and the far-end load, delay from the input at 50% to the far end at 50%.
The drivers in ngspice are still the kit's plain cell netlists, and the
figures below carry their difference to the kit's Liberty tables.
sta_delay_err_pct is the worst difference in percent of the ngspice delay.
It is computed and printed, not gated; the bench does not print it yet.

The figures come from ``cargo run --release --locked -- sta --corner CORNER
--jobs 4`` at tt, ss and ff on an 8-core machine that other jobs shared, with
the Magic cache of an earlier run in build/cache. Each run printed every case, driver and edge of
both SPEFs, and the files of each are in build/sta/CORNER.

Figure and worst row
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - SPEF
     - sta_delay_err_pct
     - Worst case, driver and edge
     - Worst without the strapped ladder
   * - tt
     - reference
     - 86.38
     - ladder_m1_strap_l2000, buf_8, fall
     - 23.12 (fill_m1_w014_t05_g02_d60_s1_l200, buf_8, rise)
   * - tt
     - reduced
     - 27610.02
     - ladder_m1_strap_l2000, buf_8, fall
     - 22.60 (fill_m1_w014_t05_g02_d60_s1_l200, buf_8, rise)
   * - ss
     - reference
     - 87.32
     - ladder_m1_strap_l2000, buf_8, fall
     - 44.46 (fill_m1_w014_t05_g02_d60_s1_l200, buf_8, rise)
   * - ss
     - reduced
     - 5477.82
     - ladder_m1_strap_l2000, buf_8, fall
     - 43.84 (fill_m1_w014_t05_g02_d60_s1_l200, buf_8, rise)
   * - ff
     - reference
     - 80.98
     - ladder_m1_strap_l2000, buf_8, fall
     - 29.90 (bus_m1_s014_l2000, inv_2, rise)
   * - ff
     - reduced
     - 27486.79
     - ladder_m1_strap_l2000, buf_8, fall
     - 29.88 (bus_m1_s014_l2000, inv_2, rise)

Drivers
-------

On fill_m1_w014_t05_g02_d60_s1_l200, a 0.2 mm victim whose wire delay is
about 3 ps, OpenSTA's wire delay and ngspice's agree within 2% at every
corner, and the whole difference is the driver's: OpenSTA's cell delay (input
port to driver pin) against ngspice's (input at 50% to driver output at 50%),
reference SPEF.

.. list-table::
   :header-rows: 1

   * - Corner
     - buf_8 rise
     - buf_8 fall
     - inv_2 rise
     - inv_2 fall
   * - tt
     - 118.905 / 95.942 ps
     - 143.283 / 120.883 ps
     - 131.628 / 144.583 ps
     - 79.283 / 77.141 ps
   * - ss
     - 202.585 / 138.888 ps
     - 238.523 / 165.893 ps
     - 213.958 / 210.849 ps
     - 145.219 / 116.413 ps
   * - ff
     - 80.896 / 73.350 ps
     - 104.138 / 100.649 ps
     - 99.544 / 123.109 ps
     - 51.656 / 56.181 ps

The plain cell netlists therefore put OpenSTA 19% below to 46% above ngspice
before any wire, which is larger than the 10% limit of sta_delay_err_pct. The
figure means little until the decks use drivers extracted from the kit's
layouts.

Resistor loops
--------------

ladder_m1_strap_l2000 is timed like every other net. OpenSTA's default
delay calculator reduces a net to a pi model and an Elmore delay for each
load in a depth-first walk from the driver pin, and it skips each resistor
that closes a loop, so on a net with loops it times a tree of the walk's
choosing. On the reference network OpenSTA's wire delay at tt is 386 ps to
467 ps against about 108 ps in ngspice, and the errors of the whole path are
+47.7% and +86.4% for buf_8 and -9.7% and +15.0% for inv_2, where the -9.7%
is a cell delay 37% low against a wire delay four times too long. At tt TICER
turns the strapped ladder into a mesh of five nodes and eight resistors from
149 ohm to 1.16 Mohm. The first resistor from the driver pin in the reduced
SPEF is one of 381.5 kohm, and OpenSTA's wire delay becomes 82 ns at tt,
26 ns at ss and 58 ns at ff. Every other net of the sample's SPEFs at tt has
one resistor fewer than nodes and no loop.

Held and grounded neighbours
----------------------------

The difference of the grounded deck to the held-neighbour deck (grounded
minus held, in percent of held) is printed for every coupled net. On the four
bus cases it is +2.6% to +16.0% at tt, +2.3% to +15.2% at ss and +2.4% to
+16.7% at ff, largest at each corner on bus_m1_s014_l2000 behind buf_8,
falling. On the two crossing
cases it is 0.000%, since each crossing line is a single node held at its
port in both decks.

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
     - Windowing study, references and reduction (s)
     - Held-neighbour decks (s)
     - Grounded decks (s)
     - OpenSTA, reference and reduced (s)
     - Whole (s)
   * - tt
     - 68.1
     - 43.0
     - 35.4
     - 1.7 and 0.9
     - 149.1
   * - ss
     - 53.0
     - 42.0
     - 24.9
     - 0.9 and 1.0
     - 121.9
   * - ff
     - 48.9
     - 36.4
     - 20.4
     - 1.1 and 1.2
     - 107.9

Each run's peak resident memory was about 263 MiB.
