Drivers
=======

Each driver of the case table is extracted by Magic from the kit's own
layout, once with capacitance only (C-only) and once with resistance and
capacitance (RC), at the extraction style of each corner. Each netlist is
then checked alone against the kit's Liberty tables before any wire is
compared, and every deck that drives a wire (the driver resistance, the
held-neighbour decks of the reduction check and the grounded decks of the
OpenSTA comparison) takes, for each driver and corner, the extraction that
the check found nearer the tables. ``drivers`` and ``run`` then time the
chosen extraction at every point of each table's grid.

Extraction
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Extraction style
     - Netlists
   * - tt
     - ``ngspice()``
     - build/drivers/ngspice/CELL.c.spice and CELL.rc.spice
   * - ss
     - ``ngspice(hrhc)``
     - build/drivers/ngspice_hrhc/CELL.c.spice and CELL.rc.spice
   * - ff
     - ``ngspice(lrlc)``
     - build/drivers/ngspice_lrlc/CELL.c.spice and CELL.rc.spice

The layout is $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/CELL.mag. It is
copied into a run folder outside the repository, because Magic writes its
.ext files beside the layouts that it reads. A layout that places subcells is
refused, since a subcell would be read from the kit's folder. One Magic run
writes both forms (templates/driver_extract.tcl):

.. code-block:: tcl

   drc off
   load CELL
   extract path RUN
   extract style STYLE
   extract all
   ext2spice format ngspice
   ext2spice cthresh 0
   ext2spice subcircuit top on
   ext2spice extresist off
   ext2spice -o CELL.c.spice
   select top cell
   extresist tolerance 1
   extresist all
   ext2spice extresist on
   ext2spice -o CELL.extresist.spice
   quit -noprompt

The four files of the run (the two netlists, CELL.ext and CELL.res.ext) are
cached in build/cache/drivers under a key over the script with the run folder
left out, the layout's content, the tech file's content and Magic's version.
The style is part of the script. Nothing under build/ is committed.

``ext2spice subcircuit top on`` writes the cell as a subcircuit whose ports
follow the port numbers of the layout, which are the kit's order. The ports
of both netlists are compared with the ``.subckt`` line of the kit's plain
netlist sky130_fd_sc_hd.spice, and a difference fails the extraction.

.. list-table::
   :header-rows: 1

   * - Form
     - Devices and resistors
     - Capacitance
   * - C-only
     - the devices of CELL.c.spice
     - every capacitor of CELL.c.spice, which ext2spice writes from the .ext
       as it stands
   * - RC
     - the device and resistor lines of CELL.extresist.spice
     - every capacitor of the .ext (each node's capacitance to the substrate
       and each coupling line), spread over the rnodes of its two nets

The RC form does not take the capacitors of ext2spice's own extresist
netlist. With ``extresist on`` ext2spice writes each rnode's share of the
coupling as a further capacitor to the substrate, so the output net carries
1.6 to 1.9 times its .ext capacitance (table below). The RC netlist instead
spreads each .ext capacitor half from each net. Every rnode of one net takes
a share by its weight, half the length of the resistors that meet it between
rnode positions, and joins the nearest rnode of the other net. A net that
extresist leaves whole keeps its .ext name as its one node. Each net of both
forms must carry its .ext capacitance within 0.5%.

Magic joins every label of one port into one node, so resistors that
extresist writes between two labels of a port (three labels of Y on inv_2)
stand shorted in the netlist. The output load is joined at that node.

.. list-table:: Capacitance of the output net, every capacitor that touches it
   :header-rows: 1

   * - Cell and net
     - Style
     - .ext (fF)
     - C-only (fF)
     - RC (fF)
     - ext2spice extresist (fF)
   * - buf_8 X
     - ``ngspice()``
     - 1.9078
     - 1.9078
     - 1.9078
     - 3.1134
   * - buf_8 X
     - ``ngspice(hrhc)``
     - 2.2816
     - 2.2817
     - 2.2816
     - 3.6046
   * - buf_8 X
     - ``ngspice(lrlc)``
     - 1.7003
     - 1.7003
     - 1.7003
     - 2.8151
   * - inv_2 Y
     - ``ngspice()``
     - 0.4926
     - 0.4926
     - 0.4926
     - 0.9520
   * - inv_2 Y
     - ``ngspice(hrhc)``
     - 0.6001
     - 0.6001
     - 0.6001
     - 1.1636
   * - inv_2 Y
     - ``ngspice(lrlc)``
     - 0.4359
     - 0.4359
     - 0.4359
     - 0.8419

The buf_8 netlists hold 22 devices, with 21 capacitors (C-only) or 216
resistors and 978 capacitors (RC). The inv_2 netlists hold 4 devices, with
15 capacitors or 27 resistors and 114 capacitors.

Check against the kit's tables
------------------------------

``oxbow-reduce drivers`` (``--corner tt``, ``ss`` or ``ff``, every corner
without it) runs the check with the plain netlist and both extractions, and
prints the results table below, the nearer extraction of each driver and its
misses, and then the grid of each table. For each corner the tool reads the
kit's Liberty (sky130_fd_sc_hd__tt_025C_1v80, __ss_100C_1v60 and
__ff_n40C_1v95) with its own reader, which keeps only the library header, the
lookup-table templates and the timing groups of the drivers' cells. The
library's nom_voltage and nom_temperature must equal the corner's supply and
temperature, and the arc's timing_sense must match the case table's
``inverting``.

Each driver is checked at one point of each table's own grid, with no
interpolation: entry 3 of index_1 (input transition) and entry 4 of index_2
(output load), counted from one. The grid differs between cells and corners,
so the point is named by its entries, and its values are read at run time.
The cell_rise and rise_transition tables (and the fall pair) must give the
same index values at the point.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - input
     - a straight ramp from rail to rail, whose time between the input
       edge's slew_lower_threshold_pct and slew_upper_threshold_pct is the
       table's transition times slew_derate_from_library (20% to 80% and 1.0
       in all three libraries)
   * - load
     - a capacitor of the index_2 value on the output
   * - supplies and side inputs
     - as in the wire decks, from the case table
   * - cell delay
     - input at input_threshold_pct to output at output_threshold_pct (50%)
   * - output transition
     - output between the slew thresholds of its edge, divided by
       slew_derate_from_library
   * - window
     - ten times the largest table delay plus table transition of the deck,
       after the ramp; an output more than 1% of the supply from its rail at
       the end fails the check
   * - decks
     - one for each corner and netlist (plain, C-only, RC, and plain with
       the kit's ngspice library) with every driver in it and each output
       edge in its own transient, one ngspice thread each, cached by deck
       content in build/cache/driver_check
   * - miss
     - a delay or transition more than 10% from its table value

The edge is the output's edge, so the rise rows of inv_2 are driven by a
falling input.

Every deck of the project loads the kit's combined model library
($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice). The check also
runs the plain netlist with the kit's other model library,
$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice, whose section for the
corner is written into the deck as the combined library's is (Method,
Simulation), with the corner's temperature. That column takes
no part in the choice or the misses, and no deck of a wire loads the
library. It is run by ``drivers`` and ``run`` only, because the bench loads
the header that signoff writes for its corner. A missing library fails the
check.

Results
-------

The figures come from ``cargo run --release --locked -- drivers --jobs 2``
with Magic 8.3.629 and ngspice 45, ngspice reading the kit's start-up file
(README, Set-up and use). Times are in ps, loads in fF, and each error is the
ngspice value against the table value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Edge
     - Input
     - Load
     - Quantity
     - Table
     - Plain
     - C-only
     - RC
     - Plain, ngspice library
   * - tt
     - buf_8
     - rise
     - 79.37
     - 50.00
     - delay
     - 146.36
     - 119.51 (-18.3%)
     - 131.77 (-10.0%)
     - 151.72 (+3.7%)
     - 110.83 (-24.3%)
   * - tt
     - buf_8
     - rise
     - 79.37
     - 50.00
     - transition
     - 91.06
     - 73.18 (-19.6%)
     - 78.24 (-14.1%)
     - 95.48 (+4.9%)
     - 64.33 (-29.4%)
   * - tt
     - buf_8
     - fall
     - 79.37
     - 50.00
     - delay
     - 160.76
     - 134.84 (-16.1%)
     - 151.82 (-5.6%)
     - 168.46 (+4.8%)
     - 128.11 (-20.3%)
   * - tt
     - buf_8
     - fall
     - 79.37
     - 50.00
     - transition
     - 50.55
     - 39.00 (-22.8%)
     - 44.17 (-12.6%)
     - 55.29 (+9.4%)
     - 34.59 (-31.6%)
   * - tt
     - inv_2
     - rise
     - 53.13
     - 12.87
     - delay
     - 76.01
     - 82.05 (+7.9%)
     - 85.78 (+12.8%)
     - 91.30 (+20.1%)
     - 76.79 (+1.0%)
   * - tt
     - inv_2
     - rise
     - 53.13
     - 12.87
     - transition
     - 65.37
     - 73.59 (+12.6%)
     - 78.14 (+19.5%)
     - 84.80 (+29.7%)
     - 64.94 (-0.7%)
   * - tt
     - inv_2
     - fall
     - 53.13
     - 12.87
     - delay
     - 48.70
     - 46.35 (-4.8%)
     - 48.02 (-1.4%)
     - 51.03 (+4.8%)
     - 43.00 (-11.7%)
   * - tt
     - inv_2
     - fall
     - 53.13
     - 12.87
     - transition
     - 33.58
     - 32.29 (-3.8%)
     - 33.78 (+0.6%)
     - 36.51 (+8.7%)
     - 29.32 (-12.7%)
   * - ss
     - buf_8
     - rise
     - 79.37
     - 50.00
     - delay
     - 238.28
     - 166.02 (-30.3%)
     - 189.21 (-20.6%)
     - 222.68 (-6.5%)
     - 187.31 (-21.4%)
   * - ss
     - buf_8
     - rise
     - 79.37
     - 50.00
     - transition
     - 143.58
     - 101.25 (-29.5%)
     - 110.14 (-23.3%)
     - 137.66 (-4.1%)
     - 108.36 (-24.5%)
   * - ss
     - buf_8
     - fall
     - 79.37
     - 50.00
     - delay
     - 262.76
     - 182.99 (-30.4%)
     - 215.45 (-18.0%)
     - 245.28 (-6.7%)
     - 211.48 (-19.5%)
   * - ss
     - buf_8
     - fall
     - 79.37
     - 50.00
     - transition
     - 86.28
     - 57.80 (-33.0%)
     - 67.05 (-22.3%)
     - 85.75 (-0.6%)
     - 63.81 (-26.0%)
   * - ss
     - inv_2
     - rise
     - 79.37
     - 18.77
     - delay
     - 152.15
     - 150.13 (-1.3%)
     - 156.75 (+3.0%)
     - 168.16 (+10.5%)
     - 160.57 (+5.5%)
   * - ss
     - inv_2
     - rise
     - 79.37
     - 18.77
     - transition
     - 144.93
     - 143.14 (-1.2%)
     - 150.57 (+3.9%)
     - 165.10 (+13.9%)
     - 152.89 (+5.5%)
   * - ss
     - inv_2
     - fall
     - 79.37
     - 18.77
     - delay
     - 109.05
     - 88.28 (-19.0%)
     - 91.53 (-16.1%)
     - 97.57 (-10.5%)
     - 96.25 (-11.7%)
   * - ss
     - inv_2
     - fall
     - 79.37
     - 18.77
     - transition
     - 84.50
     - 65.77 (-22.2%)
     - 68.87 (-18.5%)
     - 75.74 (-10.4%)
     - 69.95 (-17.2%)
   * - ff
     - buf_8
     - rise
     - 79.37
     - 50.00
     - delay
     - 103.23
     - 95.45 (-7.5%)
     - 103.90 (+0.6%)
     - 114.67 (+11.1%)
     - 74.28 (-28.0%)
   * - ff
     - buf_8
     - rise
     - 79.37
     - 50.00
     - transition
     - 68.91
     - 64.80 (-6.0%)
     - 68.49 (-0.6%)
     - 77.62 (+12.6%)
     - 46.85 (-32.0%)
   * - ff
     - buf_8
     - fall
     - 79.37
     - 50.00
     - delay
     - 118.17
     - 111.33 (-5.8%)
     - 122.61 (+3.8%)
     - 130.74 (+10.6%)
     - 94.41 (-20.1%)
   * - ff
     - buf_8
     - fall
     - 79.37
     - 50.00
     - transition
     - 37.64
     - 30.31 (-19.5%)
     - 34.06 (-9.5%)
     - 39.95 (+6.2%)
     - 25.04 (-33.5%)
   * - ff
     - inv_2
     - rise
     - 53.13
     - 14.73
     - delay
     - 65.16
     - 78.73 (+20.8%)
     - 81.52 (+25.1%)
     - 84.75 (+30.1%)
     - 64.97 (-0.3%)
   * - ff
     - inv_2
     - rise
     - 53.13
     - 14.73
     - transition
     - 55.70
     - 74.51 (+33.8%)
     - 78.04 (+40.1%)
     - 81.98 (+47.2%)
     - 54.13 (-2.8%)
   * - ff
     - inv_2
     - fall
     - 53.13
     - 14.73
     - delay
     - 36.42
     - 37.62 (+3.3%)
     - 38.76 (+6.4%)
     - 40.73 (+11.8%)
     - 31.38 (-13.9%)
   * - ff
     - inv_2
     - fall
     - 53.13
     - 14.73
     - transition
     - 30.44
     - 29.10 (-4.4%)
     - 29.90 (-1.8%)
     - 31.36 (+3.0%)
     - 28.18 (-7.4%)

The plain netlist is fast on buf_8 at tt and ss, as expected of a netlist
without parasitics. The rise of inv_2 at tt and ff is slow against its table
with every netlist under the combined library, the plain one included.

The ngspice library
-------------------

The last column of the results loads the kit's ngspice model library in place
of the combined one. Under it the rise of inv_2 is no miss at any corner,
while the other edges stay off the tables. The fall of inv_2 is fast on delay
at every corner. buf_8 is fast on delay at every corner, 4.2 to 20.5 points
further from its tables than the plain netlist under the combined library at
tt and ff, and 8.9 to 10.9 points nearer at ss.

The kit's Liberty tables therefore agree with neither model library for both
cells and both edges. The inv_2 rise misses of the driver check point to the
model library that the decks load rather than to the extraction or the deck,
because the same plain netlist meets that table under the other library. Every
deck of a wire keeps the combined library, and the choice and the misses stand
on it.

Choice
------

Each driver takes, at each corner, the extraction whose median absolute error
over its four values (delay and transition of both edges) is smaller. The
median is the statistic that the specification holds extracted netlists to
against the kit's tables (at most 10%). On an equal median C-only is kept,
which is the form that signoff simulates under ``parasitics = "c"``. The
choice is made afresh by every run that simulates wires (``run``, ``bench``,
``sta``) from the check at that run's corner, with the models that the run
loads, so the bench decides with the header that signoff writes. A single form
for every driver and corner, chosen by the median over all 24 values, would be
RC (9.9% against 11.3%), and it would leave buf_8 at ff more than 10% off its
tables on three of its four values, all of which C-only meets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver
     - C-only median
     - RC median
     - Decks take
   * - tt
     - buf_8
     - 11.3%
     - 4.8%
     - RC
   * - tt
     - inv_2
     - 7.1%
     - 14.4%
     - C-only
   * - ss
     - buf_8
     - 21.4%
     - 5.3%
     - RC
   * - ss
     - inv_2
     - 10.0%
     - 10.5%
     - C-only
   * - ff
     - buf_8
     - 2.2%
     - 10.9%
     - C-only
   * - ff
     - inv_2
     - 15.8%
     - 20.9%
     - C-only

The medians are taken over the results table above. No physical reason is
claimed for the split: RC adds the cell's internal wiring resistance and is
slower than C-only at every point, and the kit's tables sit nearer RC at tt
and ss for buf_8 and nearer C-only elsewhere.

Misses
------

A driver, corner and edge whose delay or transition with the chosen extraction
is more than 10% from its table value is a miss. A miss is left out of the
OpenSTA comparison only where signoff/pending lists it with its error (OpenSTA
against ngspice, Listed items). The written routes and SPEF hold no driver
netlist, so nothing else is left out for a driver miss. The reduction check
still drives every net with every driver and edge, since it compares a reduced
network with its reference behind the same transistor driver and does not use
the tables.

.. list-table::
   :header-rows: 1

   * - Driver, corner and edge
     - Chosen extraction
   * - inv_2 tt rise
     - C-only
   * - inv_2 ss fall
     - C-only
   * - inv_2 ff rise
     - C-only

Each miss has both its delay and its transition past 10%, and its errors are
those of the C-only column of the results.

Grid of each table
------------------

``drivers`` and ``run`` time each driver's chosen extraction at every point of
its arc's tables at each corner, every entry of index_1 (input transition)
against every entry of index_2 (load). The kit's tables of both cells are 7 by
7, so each driver, corner and edge has 49 points. Each point is a deck of its
own with both edges, built by the rules of the check point above, so its
window fits that point. One rule differs. The largest time step is a fiftieth
of the shorter table transition of the two edges, where the check point also
takes the input ramp, because a 16 ps ramp into 5 pF at ss would hold a 200 ns
window to 0.3 ps steps. The ramp's 50 breakpoints still place time points
along the input. At every check point the two rules give the same step. The
decks run in parallel with one ngspice thread each and are cached by content
with the check's decks. The four tables of an arc must have the same number of
entries and fill them, and at each point the rise and fall tables must give
the same load and the delay and transition tables of an edge the same input
transition. Values are taken at the grid points only, so nothing is
interpolated. The bench runs the check point only, not the grid.

For each corner, driver, edge and quantity the grid gives the median
absolute error, the worst error (largest in size, with its sign and point)
and the number of points more than 10% from the table. The grid is reported
and not gated, and it does not change the choice or the misses above. A
point that was not measured, whose measurement is not a number, or whose
table value is zero or not a number, fails the command.

The figures come from the same run as the results above (``cargo run --release
--locked -- drivers --jobs 2``). An error is the measured value less the table
value, divided by the size of the table value. A slow input gives table delays
near zero or below it (buf_8 rise at ff is -68.32 ps at 1774.77 ps and 0.50
fF, and its worst point below is at the same input). There a difference of
tens of ps is many times the table value, so the worst point is given with
both values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Edge
     - Extraction
     - Quantity
     - Median
     - Worst
     - Worst at input, load
     - Measured, table
     - Points past 10%
   * - tt
     - buf_8
     - rise
     - RC
     - delay
     - 4.6%
     - +383.1%
     - 5000.00 ps, 0.50 fF
     - 78.10 ps, 16.17 ps
     - 10
   * - tt
     - buf_8
     - rise
     - RC
     - transition
     - 4.9%
     - +18.1%
     - 28.17 ps, 0.50 fF
     - 20.41 ps, 17.28 ps
     - 16
   * - tt
     - buf_8
     - fall
     - RC
     - delay
     - 3.4%
     - +7.4%
     - 10.00 ps, 0.50 fF
     - 96.51 ps, 89.88 ps
     - 0
   * - tt
     - buf_8
     - fall
     - RC
     - transition
     - 8.2%
     - +29.7%
     - 28.17 ps, 0.50 fF
     - 22.66 ps, 17.47 ps
     - 21
   * - tt
     - inv_2
     - rise
     - C-only
     - delay
     - 15.0%
     - +33.2%
     - 1500.00 ps, 0.50 fF
     - 256.99 ps, 192.87 ps
     - 42
   * - tt
     - inv_2
     - rise
     - C-only
     - transition
     - 17.0%
     - +29.6%
     - 10.00 ps, 0.50 fF
     - 13.22 ps, 10.20 ps
     - 29
   * - tt
     - inv_2
     - fall
     - C-only
     - delay
     - 2.0%
     - -458.3%
     - 1500.00 ps, 1.48 fF
     - -30.10 ps, -5.39 ps
     - 7
   * - tt
     - inv_2
     - fall
     - C-only
     - transition
     - 1.1%
     - +7.5%
     - 23.05 ps, 0.50 fF
     - 7.48 ps, 6.96 ps
     - 0
   * - ss
     - buf_8
     - rise
     - RC
     - delay
     - 10.8%
     - -35.3%
     - 5000.00 ps, 0.50 fF
     - 549.72 ps, 849.89 ps
     - 29
   * - ss
     - buf_8
     - rise
     - RC
     - transition
     - 8.2%
     - +13.8%
     - 223.61 ps, 0.50 fF
     - 34.78 ps, 30.56 ps
     - 6
   * - ss
     - buf_8
     - fall
     - RC
     - delay
     - 6.1%
     - -8.1%
     - 10.00 ps, 5000.00 fF
     - 3847.85 ps, 4186.44 ps
     - 0
   * - ss
     - buf_8
     - fall
     - RC
     - transition
     - 6.0%
     - +21.5%
     - 629.96 ps, 0.50 fF
     - 45.75 ps, 37.65 ps
     - 14
   * - ss
     - inv_2
     - rise
     - C-only
     - delay
     - 3.4%
     - +114.2%
     - 5000.00 ps, 0.50 fF
     - 669.06 ps, 312.32 ps
     - 14
   * - ss
     - inv_2
     - rise
     - C-only
     - transition
     - 2.5%
     - +15.5%
     - 28.17 ps, 0.50 fF
     - 19.65 ps, 17.01 ps
     - 4
   * - ss
     - inv_2
     - fall
     - C-only
     - delay
     - 18.7%
     - -128.0%
     - 5000.00 ps, 0.50 fF
     - -85.30 ps, 304.74 ps
     - 49
   * - ss
     - inv_2
     - fall
     - C-only
     - transition
     - 9.3%
     - -21.2%
     - 10.00 ps, 62.87 fF
     - 211.85 ps, 268.80 ps
     - 23
   * - ff
     - buf_8
     - rise
     - C-only
     - delay
     - 6.6%
     - +71311.6%
     - 1774.77 ps, 50.00 fF
     - 87.88 ps, -0.12 ps
     - 20
   * - ff
     - buf_8
     - rise
     - C-only
     - transition
     - 0.8%
     - +10.8%
     - 1774.77 ps, 0.50 fF
     - 44.69 ps, 40.32 ps
     - 3
   * - ff
     - buf_8
     - fall
     - C-only
     - delay
     - 7.8%
     - +14.5%
     - 10.00 ps, 0.50 fF
     - 67.88 ps, 59.27 ps
     - 20
   * - ff
     - buf_8
     - fall
     - C-only
     - transition
     - 10.1%
     - -20.3%
     - 79.37 ps, 5000.00 fF
     - 1872.47 ps, 2348.81 ps
     - 25
   * - ff
     - inv_2
     - rise
     - C-only
     - delay
     - 18.0%
     - +42.6%
     - 23.05 ps, 433.97 fF
     - 1456.19 ps, 1020.95 ps
     - 41
   * - ff
     - inv_2
     - rise
     - C-only
     - transition
     - 33.1%
     - +49.0%
     - 10.00 ps, 0.50 fF
     - 11.00 ps, 7.38 ps
     - 47
   * - ff
     - inv_2
     - fall
     - C-only
     - delay
     - 9.5%
     - +189.0%
     - 282.31 ps, 1.54 fF
     - 5.02 ps, -5.64 ps
     - 24
   * - ff
     - inv_2
     - fall
     - C-only
     - transition
     - 1.3%
     - +4.7%
     - 122.47 ps, 0.50 fF
     - 18.75 ps, 17.91 ps
     - 0

Over the grid the chosen extractions are further from the tables than at the
check point. The median meets 10% except on both quantities of the inv_2 rise
at tt and ff, the fall delay of inv_2 at ss, the rise delay of buf_8 at ss and
the fall transition of buf_8 at ff.

Away from the near-zero delays the worst errors lie at the edges of the grid,
such as the buf_8 fall transition and the inv_2 rise delay at ff. The worst
inv_2 fall delay at ss is measured below zero where the table is above it, so
the extraction switches before the input reaches 50% where the table has it
switch after.

Run time
--------

Magic took 0.46 to 0.96 s of wall time a cell and style. Run one at a time
(``--corner tt --jobs 1``), the tt decks took 8.1 s (plain), 8.6 s (C-only)
and 18.4 s (RC). A run that the cache answers takes about 1.3 s. The
extraction and the check took 14.8 to 20.9 s of each ``sta`` run of the
comparison (three jobs, cold ngspice cache, Magic cache warm).

``drivers --corner tt --jobs 2`` in an empty folder, with other work on the
machine, took 30.2 s for the four check decks, of which the plain netlist
under the ngspice library took 20.2 s against 4.8 s under the combined
library. The 98 grid decks of tt took 379.2 s of wall time (750.1 s summed
over the decks). The grid of all three corners, 294 decks, took 9.7 s when
the cache answered every deck.

The decks
---------

Every wire deck and driver deck includes the netlist that the check chose for
its driver and corner. Port order and pin levels are the kit's, so one pin map
serves every netlist. An RC buf_8 adds its resistors and capacitors
(Extraction) to each copy of the net, and the deck key covers the included
content.

Not covered
-----------

Only buf_8 and inv_2, the drivers of the case table, are extracted and
checked. The choice and the misses rest on one grid point, and the grid is
reported without a limit. Neither extraction is run under the kit's ngspice
library, so whether an extracted buf_8 meets its tables there is not known.
The temperature is applied: the ff C-only deck run at -40, 27 and 100 C gave
inv_2 rise 82.9, 78.9 and 77.7 ps, so the ff misses do not come from a deck
left at room temperature. ``reduce --check`` simulates the user's own driver
instances with the devices that the user's netlist gives them, and the
driver check takes no part in it.
