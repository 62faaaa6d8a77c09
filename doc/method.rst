Method
======

Every case of tests/cases/cases.toml is generated as a layout or built from
Magic's per-micron values, extracted at the corner's style, refined, reduced
by TICER and simulated in ngspice beside its reference behind the same driver.
Each stage is built as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - What is built
   * - Reference, ladder class
     - Minimum-width met1 lines of 0.2, 1 and 2 mm and a strapped 2 mm line,
       built from Magic's per-micron R and C at the corner's style.
   * - Reference, bus class
     - A victim in the middle of five parallel met1 or met2 lines, generated
       as a layout and extracted by Magic at the corner's style and the halo
       of the windowing study. The network takes extresist's resistors
       between breakpoint labels and spreads each net's ground and coupling
       capacitance from .ext by wire length (Extraction recipe). Each network
       is checked against Magic's flat extraction of the same layout: total
       capacitance and coupling of every net and pair within 0.5%, DC
       resistance within 2% of sheet resistance times squares, and every port
       and far end connected. Quiet neighbours are held at 0 V at their
       driver ports.
   * - Reference, crossing class
     - A met2 victim over orthogonal 0.14 um met1 lines, one every crossing
       pitch, each a quiet net held at 0 V at its lower end. It is extracted
       and checked as the bus.
   * - Reference, via_chain class
     - A victim that changes between met1 and met2 every stagger pitch
       through one or two vias, extracted and checked as the bus. The hand
       calculation counts the vias at the tech file's via resistance.
   * - Reference, fill class
     - A met1 victim with two rows of floating square met1 tiles on one or
       both sides, each tile labelled and extracted as its own net and checked
       as the bus with the tiles in place. Every tile is then removed exactly
       from the reference by the capacitive star-mesh transform
       c_i c_j / C, before refinement levels are compared and before
       simulation or reduction.
   * - Windowing study
     - The victim coupling of each coupled case in Magic's flat extraction at
       halos of 1 to 20 um. A case needs the smallest halo that captures 99%
       of its coupling at 20 um, and every stage extracts with the largest
       halo that any class needs. Via chains are a single net and are not
       studied.
   * - Halo file
     - ``window`` and ``run`` write the halo of each class and the halo used
       at each corner to tests/cases/halos.toml, with the SHA-256 of the case
       table and of Magic's tech file.
   * - Spacing sweep
     - Bus layouts of 100 um met1 at 0.14 um width and spacings from 0.14 to
       7 um, extracted at the default 8 um halo. The check fails a coupling
       that grows with spacing or reads zero.
   * - Refinement
     - From one eighth of the route, halved until D2M and an ngspice
       ideal-step delay both move by less than 0.1%, at most 400 nodes a net.
   * - Moments
     - For the victim of every case, before and after reduction: y1, y2 and
       y3 of the driving-point admittance at the driver port, and m1 and m2 to
       each far end. The far-end load is in the network and each quiet
       neighbour is held at 0 V at its driver port, as in the decks. All come
       from one sparse LDL^T factorisation of the conductance matrix. Elmore
       (-m1) and D2M (ln 2 m1^2 / sqrt(m2)) stand beside the ngspice wire
       delay in the report and are not gated. Refinement and the simulation window take
       their D2M and Elmore delay from here.
   * - Reduction
     - TICER with one fixed threshold (4 ps). Parallel elements are merged as
       they are created.
   * - Checks
     - Every created element is greater than zero, total capacitance and
       port-to-port DC resistance are within 1 ppm, no group of coupled routes
       has more elements than its reference, and no elimination may add
       elements.
   * - Simulation
     - sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__inv_2, each the extraction
       from the kit's layout that the driver check chose at the corner. Trap
       integration, one transient per edge, and a window from each driver's
       effective resistance.
   * - Drivers
     - Each driver is extracted by Magic from the kit's layout at the
       corner's style, C-only and RC, under build/drivers, and checked alone
       against the kit's tables (Drivers).
   * - SPEF
     - IEEE 1481 SPEF of the reference networks and of the reduced routes
       that passed, at each corner, in units of 1 PS, 1 FF and 1 OHM. Each net
       is driven by an instance of the case table's first driver
       (``*I d_NET:X O``) and ends in output ports, the first named as the
       net. A quiet neighbour is a net of its own, driven the same way.
       Coupling is listed under both nets that it joins, because a reader that
       takes one net at a time adds only its own side. Inner nodes are
       ``NET:INDEX``, and a reduced node keeps the index of its reference
       node. Each net's resistors are written in order of increasing
       resistance (OpenSTA against ngspice, Resistor loops).
   * - SPEF checks
     - Each file is read back by the tool's own reader and must hold the same
       nets, totals and elements to ten significant digits. OpenSTA then reads
       it with the corner's kit Liberty and a Verilog top made from the file
       (an input port, a driver instance and the output ports for each net).
       Any line with Warning or Error, any line not understood, a missing
       report section, a missing tool or a run past 300 s fails. Every net of
       the SPEF must be annotated in ``report_parasitic_annotation`` with its
       own driver pin and ports, and OpenSTA's wire capacitance of each net
       (``report_net``) must agree with the network's total within 0.1%.
       OpenSTA adds a capacitor between two nodes of one net at both nodes, so
       such a capacitor, which tile removal leaves on a fill victim, counts
       twice in the value it is held to.
   * - STA comparison
     - OpenSTA's driver-plus-wire delay on both SPEFs against ngspice, at
       every corner on every case in ``run`` (OpenSTA against ngspice).

Everything not yet built is listed in signoff/pending.

Bench
-----

``bench`` is the sign-off bench. It runs the CI sample at the corner that
``signoff`` sets and prints its figures as ``name = number`` lines on stdout.
It runs the driver check at that corner first and drives every wire with the
extraction that the check chose. It compares OpenSTA with ngspice on both
SPEFs as ``sta`` does and prints sta_delay_err_pct (the worse SPEF) and
stale_pending_rows. It also writes the reference and reduced networks of the
sample, without the cases that signoff/pending leaves out of each, as
build/bench/CORNER/reference.spef and reduced.spef, and has both read back and
read by OpenSTA. Any failure there fails the bench. The bench exits non-zero
only when something cannot run, never over a figure.

The bench takes its halo from tests/cases/halos.toml and does not run the
windowing study. It extracts every coupled case of the table at the halo that
the file gives its class, at the halo used and at 20 um (38 Magic runs a
corner on the committed table), and prints halo_missed_pct and
halo_file_mismatches. A digest that differs, or a case that captures less than
99% of its coupling at 20 um at its class halo, counts one mismatch. A missing
or unreadable file stops the bench.

Progress
--------

Each long stage reports its progress on stderr and never on stdout, where
``bench`` prints its figures. The long stages are the windowing study, the
driver check and its grid, the preparation of the cases, the ngspice decks,
the OpenSTA runs and the spacing sweep at each corner.

Where stderr is a terminal and TERM names one (not ``dumb``), the stage draws
a bar with its count and elapsed time, redrawn each second, and leaves its end
line when it is done. Otherwise it prints a line when it starts (``window tt:
280 Magic runs``), a line each time another tenth of its items is done
(``window tt: 28 of 280 Magic runs (12.9 s)``) and a line with its count and
time when it ends.

A stage that has printed nothing for a minute prints a still-running line
with its count (``simulate tt: still running, 4 of 6 ngspice decks done
(120.0 s)``), because one ngspice deck holds every case of a driver and can
run for several minutes.
