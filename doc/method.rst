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
       each far end, and for each driven neighbour of the group y1 and y2 of
       the current that the victim's step draws out of the neighbour's driver
       port (y1 is the coupling capacitance between the two nets). The
       far-end load is in the network and each quiet neighbour is held at
       0 V at its driver port, as in the decks. All come
       from one sparse LDL^T factorisation of the conductance matrix. Elmore
       (-m1) and D2M (ln 2 m1^2 / sqrt(m2)) stand beside the ngspice wire
       delay in the report and are not gated. Refinement and the simulation window take
       their D2M and Elmore delay from here.
   * - Reduction
     - TICER at the coupling-weighted threshold of the case's class
       (Calibration). Parallel elements are merged as they are created.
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
read by OpenSTA. Any failure there fails the bench. It reduces at the
committed class thresholds and fits every class again at its corner (Refit
in the bench). The bench exits non-zero only when something cannot run,
never over a figure.

The bench takes its halo from tests/cases/halos.toml and does not run the
windowing study. It extracts every coupled case of the table at the halo that
the file gives its class, at the halo used and at 20 um (38 Magic runs a
corner on the committed table), and prints halo_missed_pct and
halo_file_mismatches. A digest that differs, or a case that captures less than
99% of its coupling at 20 um at its class halo, counts one mismatch. A missing
or unreadable file stops the bench.

Simulation
----------

Each wire deck holds every net of one run for one driver, one corner and one
network kind (reference, reduced, and the grounded variant of each for the
OpenSTA comparison). Each net has its own driver instance, and each far-end
edge is its own transient. The models are loaded once a deck. Under ``signoff
run`` the deck includes $SIGNOFF_HEADER. Elsewhere it holds the section of the
kit's combined library for its corner, written into the deck in place of the
library's ``.lib`` card, each include made absolute, under a comment that
names the section and the library without a path
(``* models: section tt of sky130A/libs.tech/combined/sky130.lib.spice``). The
``.lib`` card itself makes ngspice read the files of every section of the
library, which took 4.2 s of CPU a deck against 0.3 s for the section alone,
with the same measures to the last digit. The driver check's column of the
kit's other library is written the same way.

Every deck the project writes has ``.options reltol=1e-4 method=trap klu``
(the step decks of refinement reltol=1e-5, the reduce check's decks also
rshunt=1e12). KLU took the buf_8 RC wire deck of the sample at tt from
222.5 s to 81.3 s of CPU, and every measure printed the same digits. The
transient step is limited to one two-thousandth of the window, so each edge
takes at least 2,000 points. Grouping the nets of a deck by window was
measured and dropped (Design review, R23).

Cost of the bench
~~~~~~~~~~~~~~~~~

The figures below are CPU seconds of one ngspice process on a core of its
own, two such runs at a time while other runs used the other cores. The decks
are the wire decks of the spec run of CI on a7f1d4e, each run again
with ``klu`` added to its options line, which is the deck that the bench now
writes, and once more with ``method=gear``. Repeated runs of one deck differed
by up to 15%. Each deck holds both edges, 18 nets in a held-neighbour deck and
the 8 coupled victims in a grounded one.

.. list-table:: Wire decks with trap, KLU
   :header-rows: 1

   * - Corner
     - Driver
     - Reference
     - Reduced
     - Reference, grounded
     - Reduced, grounded
   * - tt
     - buf_8 RC (chosen)
     - 81.3
     - 79.5
     - 25.0
     - 22.0
   * - tt
     - buf_8 C-only
     - 18.6
     - 17.7
     - 5.9
     - 6.8
   * - tt
     - inv_2 C-only (chosen)
     - 7.4
     - 6.1
     - 1.9
     - 1.8
   * - ss
     - buf_8 RC (chosen)
     - 87.4
     - 75.5
     - 23.4
     - 24.2
   * - ss
     - buf_8 C-only
     - 20.4
     - 16.8
     - 5.9
     - 6.2
   * - ss
     - inv_2 C-only (chosen)
     - 7.8
     - 7.3
     - 1.9
     - 1.9
   * - ff
     - buf_8 RC
     - 84.7
     - 76.9
     - 31.4
     - 26.9
   * - ff
     - buf_8 C-only (chosen)
     - 19.5
     - 17.9
     - 6.6
     - 5.7
   * - ff
     - inv_2 C-only (chosen)
     - 8.9
     - 6.7
     - 2.9
     - 1.9

Without KLU the chosen buf_8 decks took 222.5, 177.7, 52.9 and 53.4 s at tt,
193.4, 204.7, 54.6 and 67.7 s at ss and 25.3, 24.8, 6.8 and 5.9 s at ff. The
C-only inv_2 decks changed by less than the spread of repeated runs. With
gear the chosen decks took 0.8 to 1.2 times their trap figure, and every wire
deck took 5,242 to 5,502 transient points for its two edges with either
method. The RC extraction of clkbuf_4 (10 transistors, 84 resistors and 409
capacitors, against 22, 216 and 978 for buf_8) took 21.2, 20.7 and 7.0 s in
the tt reference, reduced and grounded reference decks in buf_8's place.

Each bench also runs the items below. Magic hits its cache in a fault copy,
because signoff copies the build folder with the project. Nothing else is
cached across copies yet. The driver check's cache key holds the start-up
file, which names the copy's root (Design review, R19).

.. list-table:: Other work of one bench
   :header-rows: 1

   * - Item
     - Count
     - Spec run (s)
     - Fault copy (s)
   * - model load, signoff's header with one driver
     - each deck
     - 0.26
     - 0.26
   * - driver check, both drivers in each deck
     - 3 decks
     - 3.6 to 6.3
     - 3.5 to 7.0
   * - driver resistance
     - 2 decks
     - about 7
     - about 7
   * - refinement step decks, no models
     - about 95
     - 8
     - 8
   * - halo file, references, sweep (Magic and the checks)
     - 54, 33 and 7 cases
     - 56 to 67
     - 14 to 19
   * - calibration refit, OpenSTA, SPEF writing
     - one each
     - 2 to 3
     - 2 to 3

CI runs the tests, then signoff runs the bench at the three corners and
again in a patched copy for each fault. Each bench runs eight wire decks (the
reference and reduced deck of each of its two drivers, and the grounded
variant of each), so the spec run runs 24 and each fault copy 24 more, with
nine driver check and six driver resistance decks in each. In the spec run two benches run at
once (tt and ss, then ff). In the fault runs both patched copies are built
side by side and each runs its three corners one after another, so each
fault holds one core. CI therefore takes about::

   tests + max(tt, ss, min(tt, ss) + ff) + build + tt' + ss' + ff'

where tt, ss and ff are the times of one bench alone and the primed ones
those of a fault copy. With the figures above the model gives 476 s for the
spec run and 691 s for the faults. CI on 9b53b7c, alone on the machine,
measured 436 s and 680 s. CI on 90ffad6, which shared the machine with other
runs, measured 470 s and 759 s.

.. list-table:: CI on 2 cores (``taskset -c 0,1 bash .ci/run``, fresh clone)
   :header-rows: 1

   * - Commit
     - Build and tests (s)
     - Spec (s)
     - Faults (s)
     - Whole (s)
   * - a7f1d4e, beside measurement runs on other cores
     - 434
     - 784
     - 1,460
     - 2,678
   * - 9b53b7c
     - 229
     - 436
     - 680
     - 1,347

Six drivers and gear
~~~~~~~~~~~~~~~~~~~~

The projection below keeps buf_8 and inv_2 on the 18 nets of the sample and
gives each of the four other drivers six nets, the two that catch the faults
and one held-out net of each other class, two of them coupled. The grounded
variant shares the deck of its network kind, and gear runs after trap in the
same process. The driver check is one deck of six drivers, taken at three
times its figure today, and the six resistance decks likewise. In a fault
copy the deck cache returns the reference decks, the driver check and the
resistance decks. The other drivers' extractions are not chosen yet. The
central case takes the measured clkbuf_4 RC deck for each of them, scaled to
ss and ff as buf_8's RC decks scale. A21oi_2, mux2i_1 and nand3_1 have at
most clkbuf_4's 84 resistors in Magic's extraction. The bound takes buf_8's
RC deck, and the least case buf_8's C-only deck. The tests are taken at
269 s.

.. list-table:: Projected CI on 2 cores, in minutes
   :header-rows: 1

   * - Other drivers cost as
     - Gear on every net, no deck cache
     - Gear on every net, deck cache in the fault copies
     - Gear on the subset, deck cache in the fault copies
   * - clkbuf_4 RC (central)
     - 50.5
     - 36.1
     - 30.3
   * - buf_8 RC (bound)
     - 83.3
     - 58.7
     - 52.9
   * - buf_8 C-only
     - 49.0
     - 35.1
     - 29.3

The central case with gear on every net and the deck cache comes to
36.1 minutes, within the 45-minute plan, so gear runs beside trap on every net
of the sample. The central case is the dearer one, because the driver check
chose clkbuf_4's C-only extraction at tt and ff and its RC extraction only at
ss (``drivers`` with clkbuf_4 added to a copy of the case table, on
9b53b7c). Should the other drivers' decks, once built, put the
projection past 45 minutes, the lever is to run gear in the bench on the
fixed subset below (30.3 minutes in the central case), while ``run`` keeps
both methods on every case. The subset is the two nets that catch the faults
and the held-out net of each other class with the largest delay ratio at tt
in CI on a7f1d4e (for crossing, whose two held-out nets read 0, the 2 mm
one). The four other drivers drive the same six nets.

.. list-table:: Gear subset of the CI sample
   :header-rows: 1

   * - Case
     - Class
     - Reason
   * - ladder_m1_l2000
     - ladder
     - catches over_elimination
   * - ladder_m1_strap_p250_l2000
     - ladder
     - catches negative_resistor
   * - bus_m1_s014_l1000
     - bus
     - held out, ratio 0.0032
   * - crossing_m2_w014_p20_l2000
     - crossing
     - held out, 2 mm
   * - via_chain_w014_p25_v1_l1000
     - via_chain
     - held out, ratio 0.0650
   * - fill_m1_w014_t3_g3_d50_s2_l2000
     - fill
     - held out, ratio 0.0513

The subset would be named in the case table with the change that builds
gear. With extractions as dear as buf_8's RC, even the subset projects past
45 minutes, and the step rule would be the next lever, as a change of its own
measured against the baseline's tolerance.

Calibration
-----------

The TICER threshold is fitted for each class over the fit cases of that
class (``role = "fit"`` in the case table). Held-out cases never enter a
fit. ``oxbow-reduce calibrate`` builds the reference of every fit case at
each corner (``--corner`` for one) with Magic at the halo of
tests/cases/halos.toml and with refinement, but without the extraction checks
and without ngspice runs other than the step decks of refinement. It then
fits each class with both objectives and prints one line for each class,
objective and corner.

The fit is evaluated on a grid of 61 thresholds from 0.01 ps to 10 ns, ten a
decade. At each grid value every fit net of the class is reduced, and its
moments (Moments above) are compared with those of its reference. A residual
is the reduced value minus the reference value, divided by a scale.

.. list-table::
   :header-rows: 1

   * - Residual
     - Taken at
     - Scale, unweighted
     - Scale, coupling-weighted
   * - y2, y3
     - the driving-point admittance at the driver port
     - the largest reference magnitude of that moment over the class's fit
       nets
     - as unweighted
   * - m1, m2
     - each far end
     - the largest reference magnitude of that moment over the class's fit
       nets
     - as unweighted
   * - c1, c2
     - y1 and y2 of the current drawn out of each driven neighbour's driver
       port
     - the largest reference magnitude of that moment over the class's fit
       nets
     - its own reference value

A neighbour that couples to the victim only through another net has a
reference c1 of zero, and TICER can give it one. Its coupling-weighted
residuals are divided by the largest reference value of that moment among the
net's neighbours.

The unweighted objective is the RMS of every residual. The coupling-weighted
objective is sqrt((P + C) / 2), where P is the mean square of the y2, y3, m1
and m2 residuals and C that of the c1 and c2 residuals, so the coupling
moments as a group weigh as much as all other moments. Where no fit net of
the class has a driven neighbour, both objectives are the RMS of the y2, y3,
m1 and m2 residuals.

Under the unweighted scale a weak coupling counts for little beside the
strongest one of its class, so a fit can lose much of it unseen. Calibrating
Reduced Order Parasitic Models describes this masking of small coupling terms
in section Objective Function Formulation for Multi-Port Extraction, and the
coupling-weighted objective divides each coupling moment by its own value to
avoid it. The worst relative error of any coupling moment is reported beside
each fit as the coupling error profile of the class (section Quantifying
Fringing Field and Coupling Error Profiles).

An objective value is within the band when it is at most 1% RMS. The fitted
threshold is the largest grid value up to which every grid value, from
0.01 ps on, is within the band. A value that is back inside the band after
one outside it does not count. A class whose least grid value is outside the
band has no fit. TICER's choices scale with R times C, which differs between
corners, so the threshold of a class for an objective is the least of its
tt, ss and ff values. ``run``, ``bench`` and ``sta`` reduce every case at the
coupling-weighted threshold of its class.

Calibration file
----------------

``calibrate`` writes tests/cases/calibration.toml, which is committed. Its
first line names its generator, and a file without that line is refused. The
file is written only when every class and objective has a value within the
band at every corner fitted. Otherwise the committed file is left as it was
and each class, objective and corner without a fit is named with its least
objective value. With ``--corner`` only that corner's entries are replaced.

The file holds one ``[[fit]]`` entry for each class, objective and corner.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - ``class``
     - the class of the case table
   * - ``objective``
     - ``unweighted`` or ``coupling_weighted``
   * - ``corner``
     - tt, ss or ff
   * - ``threshold_ps``
     - the fitted threshold, which must be a grid value
   * - ``objective_pct``
     - the objective at the fitted threshold, in % RMS, which must be within
       the band
   * - ``next_pct``
     - the objective at the next grid value, absent at 10 ns
   * - ``cases``
     - the fit cases that the fit was made over

``run`` and ``sta`` stop when the file lacks a class, objective or corner of
the case table, or when the fit cases of an entry differ from those of the
table. A case table with a ``[reduction]`` section is refused, because
thresholds come from this file alone.

``run`` writes a table headed Calibration at CORNER into report.md for each
corner. It gives, for each class and objective, the class threshold, the
objective and the coupling-weighted objective over the fit cases at that
corner, the worst coupling moment error, the nodes and elements of the
class's held-out cases before and after reduction, the share of elements
kept, and the worst delay and slew ratio of those held-out nets. For this,
the held-out cases of every class whose unweighted threshold differs from its
coupling-weighted one are also reduced at the unweighted threshold and
simulated. A sentence for each class states whether the unweighted fit hides
coupling error, which is the case when the coupling-weighted objective at the
unweighted threshold is outside the band. The headers of routes.sp and
routes.spef name the class thresholds and the file they came from.

Refit in the bench
------------------

The bench reduces the CI sample at the committed coupling-weighted thresholds
and also fits every class again at its own corner over all fit cases of the
table. The refit uses moments only, and the fit cases outside the CI sample
are refined without the extraction checks. Each of the following counts in
calibration_mismatches and is named on stderr:

* a refitted threshold that differs from the committed value of that corner;
* a class and objective with no grid value within the band;
* a fit that the file records over other cases than the table's fit cases;
* an unweighted fit missing from the file.

The bench never exits over this figure, because a fault run that stops counts
as no catch (Design review, R18). A missing or unreadable calibration file,
or one without the coupling-weighted value of a class at every corner, stops
the bench, because the sample is reduced at those values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measures
     - Row
   * - calibration_mismatches
     - the count above
     - ``calibration``, max 0, the project's own row in signoff/oxbow.toml
   * - heldout_delay_ratio, heldout_slew_ratio
     - the worst delay and slew error of a held-out net of the sample, as a
       ratio of the larger of 5% and 2 ps
     - ``heldout_delay``, max 1, and ``heldout_slew``, max 1, stretch
   * - heldout_nets
     - the held-out nets simulated, or where a class has fewer than two,
       the least count of a class (the class is named on stderr)
     - ``heldout_coverage``, min 8
   * - fit_delay_ratio
     - the worst delay ratio of a fit net of the sample
     - ``fit_delay``, max 1, stretch

``heldout_coverage`` and ``fit_delay`` are locked rows of
signoff/calibration.limits.toml, which signoff/oxbow.toml includes. A sample without a fit net cannot give
fit_delay_ratio and fails the bench.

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
