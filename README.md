# oxbow-reduce

oxbow-reduce reduces the RC networks of long sky130 routes with TICER node elimination and proves, at every corner, that the reduced network still times like the unreduced one. The unreduced network is the reference. Each reduced network is simulated in ngspice behind the same sky130_fd_sc_hd driver as its reference, and a net whose far-end delay misses the bound is left out of the written routes and named in the report.

The reduction is the topological TICER elimination described in Calibrating Reduced Order Parasitic Models, section Krylov Subspace Projection for Interconnect Networks. A verbatim copy of the article is kept in doc/reference.

## Set-up and use

Every ngspice run reads the kit's start-up file, $PDK_ROOT/sky130A/libs.tech/ngspice/spinit, copied to build/ngspice/.spiceinit and named by SPICE_USERINIT_DIR, which selects the compatibility mode that the kit's device models are written for (`ngbehavior=hsa`). The copy ends with `set num_threads=1`, so that each ngspice run takes one thread: ngspice 45 ignores OMP_NUM_THREADS and otherwise runs two, and the tool already runs one deck a worker. Under `signoff run` the bench reads signoff's own start-up file, which selects the same mode and also sets one thread.

The main job runs every case of tests/cases/cases.toml at tt, ss and ff:

    cargo run --release --locked -- run

The tests:

    cargo test --release --locked

Both commands build everything they need. Magic and driver results are cached in build/cache by content. Each long stage (the windowing study, the driver check and its grid, the preparation of the cases, the ngspice decks, the OpenSTA runs and the spacing sweep at each corner) reports its progress on stderr and never on stdout, where `bench` prints its figures. Where stderr is a terminal and TERM names one (not `dumb`), the stage draws a bar with its count and elapsed time, redrawn each second, and leaves its end line when it is done. Otherwise it prints a line when it starts (`window tt: 280 Magic runs`), a line each time another tenth of its items is done (`window tt: 28 of 280 Magic runs (12.9 s)`) and a line with its count and time when it ends. A stage that has printed nothing for a minute prints a still-running line with its count (`simulate tt: still running, 4 of 6 ngspice decks done (120.0 s)`), because one ngspice deck holds every case of a driver and can run for several minutes. Outputs go to build/out: `CORNER/routes.sp` (one subcircuit for each group of coupled routes), `CORNER/routes.spef` (the same routes in IEEE 1481 SPEF), `CORNER/reference.spef` (the reference networks of every case) and `report.md` (windowing study, spacing sweep, the driver check, the extraction each driver takes and that extraction over each table's grid, node and element counts, extraction checks, refinement levels, reduction checks, delays and slews of every case, driver and edge, with the Elmore and D2M estimates beside the wire delay, OpenSTA against ngspice on both SPEFs, and the reading of each SPEF). A case that signoff/pending lists as an OpenSTA miss (`scope:sta:miss:KIND:CASE:CORNER`) is left out of the routes (routes.sp and routes.spef) where KIND is reduced and of reference.spef where it is reference, and named in report.md. The list is checked against tests/cases/cases.toml, and a run of another table (`--cases`) applies the rows of the cases and drivers that it holds. `run` exits 0 when every miss is a listed one. It exits 1 when a net misses its delay bound or a reduction check, when a SPEF cannot be read back, or when sta_delay_err_pct of either SPEF is past 10% at a corner with only the listed items left out. doc/samples holds a small sample of a SPEF and of the report with the command that made them.

A route of the user's own netlist is reduced with

    cargo run --release --locked -- reduce NETLIST --driver-pin Xxdrv0:X --far-end OUT --ext-dir RUN --threshold-ps 4 -o OUT.spice

The netlist is an ext2spice netlist written with `ext2spice hierarchy on` (or any SPICE netlist of R, C and X lines). The route's cell is the subcircuit named with `--top`, else the last one in the file. The driver is an instance pin (`--driver-pin`, resolved through the cell's subcircuit) or a node (`--driver`), and `--far-end` (repeatable) names each far-end point. Only the net that joins them through resistors is reduced. Supply and substrate nodes (VPWR, VPB, VGND, VNB, VSUBS and each `--ground NODE`) keep their names, and every other line of the netlist is written unchanged. The threshold is given in ps with `--threshold-ps`, or taken from the `reduction.threshold_ps` of a case table named with `--cases`, and must be a finite number above zero. The route's net is named after its first far end as the netlist spells it (OUT), in the summary line, the hazards and the check failures. An output that is the input netlist, the case table of `--cases` or the CELL.ext or CELL.res.ext of `--ext-dir`, under any path or through a link, is refused before that file is read.

`--ext-dir` names the folder of the Magic run's CELL.ext and CELL.res.ext files. The route is then rebuilt from them by the recipe of doc/extraction_recipe.rst, because ext2spice with `extresist on` can give the driver pin and the port one name and count coupling a second time as substrate capacitance. Neither file has an end line, so the two are checked against each other before use: the .ext must end its node lines with a substrate line, every rnode must stand for a net of the .ext that has a node line, the resist lines must join the rnodes of each net into one piece, every port must have rnodes, each device must be written in both files, and the rnodes of a net must carry the sum of the .ext cap lines that name it within Magic's single-precision rounding. A file cut at a line boundary fails one of these, and the error names both files. A netlist with extresist's `.n` nodes is refused without it. Each hazard (a net whose capacitance differs from .ext by more than 0.5%, parallel resistors at an instance pin, a resistor from a node to itself, a negative capacitor, a substrate node that is not a port, an instance pin moved off the port, an instance's VPWR, VPB, VGND or VNB pin on a node that is no port, supply name or `--ground` node, an instance of a cell that the file does not define, a value whose letters start with no scale factor) is printed and written as a comment at the top of the output, and `--strict` makes it an error. Such a value (`5O`) is read as ngspice reads it, as the number alone, while a scale factor may be followed by a unit (`1pF`, `5kohm`) and a resistor may carry `ohm` alone. A route resistor must lie within 1e-6 to 1e9 ohm and a route capacitor within 1e-6 F of zero, because outside that range the DC check and the delay moments lose their precision in double arithmetic, and a value outside is refused with its element and line.

extresist puts no node along a straight segment, so a rebuilt resistor carries its capacitance at its two ends and a long route times slow (by 2.0% to 2.4% at tt on the 800 um route of tests/cases/ext2spice/long). The rebuilt route is therefore refined before it is reduced. Every resistor is cut into equal sections of one common segment length, with its share of the capacitance spread by length, and a resistor no longer than a segment stays whole. The segment starts at one eighth of the route's wire length and is halved until the far-end D2M without the far-end load moves by less than 0.1%. A route that would need more than 400 nodes before it settles fails with an error. The limits are those of the test layouts' refinement, where the node limit keeps each ngspice deck small, but a user's route settles on D2M alone, while a test layout must also settle its ngspice ideal-step delay. Because the short resistors at pins and vias stay whole, a route of 13 resistors settles at a few tens of nodes, while cutting each one 32 ways would pass the limit. The settled network is the reference of the reduction and of `--check`. `reduce` prints the segment length, the section and node counts and the D2M of the refined and unrefined route, and without `--check` it says that the references are timed in ngspice only under `--check`. With `--check` the route as rebuilt is simulated as well, and its delay is printed beside that of the refined reference, not gated.

With `--check CORNER --input-pin Xxdrv0:A --input-slew-ps 50 --load-ff 10`, `reduce` also simulates the netlists in ngspice with their own devices: the unreduced netlist (with its route rebuilt from .ext and refined where `--ext-dir` is given) and the reduced one, each with the top cell's body placed flat and with the top cell placed as an instance. A deck loads the kit's combined library at the corner once, holds VPWR and VPB at the corner's supply and the other supply, substrate and `--ground` nodes at 0 V, holds every other port that is neither the input nor a far end at 0 V, drives the input pin's node with a straight ramp whose 20% to 80% time is the given slew, and loads each far end with the given capacitance. Each input edge is its own transient, which doubles its window at most three times until every far end has settled within 1% of its rail. The command prints the far-end delay (input at half supply to far end at half supply) and 20% to 80% slew of each form and edge, and the delay error against the larger of 5% and 2 ps, and exits non-zero when an error is past that bound or a measure fails. Where the input is no port of the top cell, only the flat form runs and the output says so. With `--ext-dir`, the netlist as ext2spice wrote it is simulated too, and its difference to the refined reference is printed beside, not gated. The decks set `rshunt` to 1e12 ohm, because ext2spice with extresist leaves some cell ports unconnected inside the cell.

With `--check`, the reduced netlist is written under a temporary name in the output's folder and simulated from there, and it is renamed to the output only after every delay is within its bound. The decks, ngspice logs and unreduced.spice go to a run folder under TMPDIR, which a passing check removes. When a delay is past its bound or a check cannot run, the temporary file is removed, an earlier output is left as it was, and the run folder is kept and its path printed once on stderr (`kept the run folder PATH`).

The input pin must be an input of the driver instance (the instance of `--driver-pin`, or with `--driver` an instance with a pin on the driver node), and its node must be off the route and no supply or ground node. Otherwise, or where the instance or pin is unknown, the command stops before anything is written with an error that names `--input-pin` and the line of the user's netlist. A node that holds supply pins but has no supply name is tied by the pins' own names in every deck (VPWR and VPB to the corner's supply, VGND and VNB to 0 V), and stderr says so in one line for each node. A node that holds both kinds of pin, or one that is on the route or is the input node, stops the command before ngspice runs. The input ramp must end before half of each transient's stop time, and a measured delay or slew that is not above zero fails the check with its value, which is what a ramp far slower than the driver gives (`--input-slew-ps 1e9` measures a rise delay of about -94.9 us).

With `--spef FILE`, `reduce` also writes the reduced route as IEEE 1481 SPEF of its cell, in units of 1 PS, 1 FF and 1 OHM. The design is the top cell, and *PORTS lists every port of the cell: each far end as an output (O), each supply or `--ground` port as inout (B) and every other port as an input (I). The route is one *D_NET named after its first far end. It is driven by the driver pin (`*I xdrv0:X O *D sky130_fd_sc_hd__buf_8`, the instance named without the X of its SPICE card) and ends in its ports (`*P OUT O`), and its inner nodes are `OUT:1`, `OUT:2` and so on. A neighbour that is a port of the cell and holds no instance pin (NB) is a *D_NET of one node driven by its port, and its coupling is listed under both nets. Capacitance to a supply node (VPWR, VGND, an instance's supply pin such as xdrv0/VNB) is ground, as in the netlist. Coupling to any other node is written as capacitance to ground on the route's side, because a net of one node cannot annotate the pins on it, and each such node is named on stderr and in a comment at the top of the file (`coupling of 0.0320201 fF to xdrv0/a_27_47#, no port of the cell, is written as capacitance to ground`). Every far end must be a port of the cell, the driver node must not be one, and no other instance pin may be on the route. The cell, its ports, the driver instance and its pin must have plain names (letters, digits and _). With `--driver` in place of `--driver-pin`, the driver node must hold exactly one instance pin.

The SPEF is read back by the tool's own reader against the network before anything is written. The netlist and the SPEF are then written under temporary names beside their targets and renamed into place together, with `--check` only after every check has passed, so a failure leaves both earlier outputs as they were.

With `--check` and `--spef`, OpenSTA (`sta`) reads the staged SPEF with the corner's kit Liberty (sky130_fd_sc_hd from $PDK_ROOT) and a Verilog top of the cell, which declares every port and places the driver instance with the pins that the Liberty gives its cell. The driver's input pin must be on a port of the cell. templates/sta_delay.tcl sets the input port's transition from `--input-slew-ps` in the library's slew thresholds, loads each far-end port with `--load-ff` and reports the arrivals at the input port, the driver pin and each far end. Every net must be annotated with its own connections and agree with the network in capacitance within 0.1%. Any Warning or Error line of OpenSTA, any line not understood and any missing arrival fail the command. The delay from the input port to each far end is printed for each edge beside ngspice's delay of the reduced netlist in the flat form, split into its driver part (input to driver pin) and wire part (driver pin to far end). It is not gated, because a user's route has no committed table. The test routes of tests/cases/ext2spice at tt (`--ext-dir` of extresist, `--threshold-ps 4 --input-pin Xxdrv0:A --input-slew-ps 50 --load-ff 10`) give these delays, run on commit 603e408.

| Route | Edge | OpenSTA (ps) | Driver part (ps) | Wire part (ps) | ngspice (ps) | OpenSTA against ngspice |
| --- | --- | --- | --- | --- | --- | --- |
| route_top, 300 um | rise | 148.069 | 138.619 | 9.450 | 150.713 | -1.75% |
| route_top, 300 um | fall | 157.226 | 147.890 | 9.337 | 160.971 | -2.33% |
| route_long, 800 um | rise | 250.878 | 200.738 | 50.140 | 256.784 | -2.30% |
| route_long, 800 um | fall | 214.422 | 166.882 | 47.540 | 225.113 | -4.75% |

Note that ngspice simulates the instance's own extracted devices, while OpenSTA takes the driver from the kit's tables.

Reading is linear in the netlist's size and keeps each line once; doc/netlist_benchmark.rst gives the time and peak memory of reducing one route of a generated flat netlist of 100,000 resistors and capacitors and 5,000 transistor instances.

## Commands

| Command | Does |
| --- | --- |
| `run` | every committed case at tt, ss and ff, with the kit's combined model library loaded once per deck |
| `bench` | the sign-off bench: the CI sample at the corner that `signoff` sets, printing `name = number` figures; it runs the driver check at that corner first and drives every wire with the extraction it chose, it compares OpenSTA with ngspice on both SPEFs as `sta` does and prints sta_delay_err_pct (the worse SPEF) and stale_pending_rows, and it also writes the sample's reference and reduced networks, without the cases that signoff/pending leaves out of each, as build/bench/CORNER/reference.spef and reduced.spef and has both read back and read by OpenSTA, and any failure there fails the bench. The bench exits non-zero only when something cannot run, never over a figure |
| `generate` | the Magic layout of every case of a layout class, tests/cases/CLASS/CASE.mag, and of every point of the spacing sweep, tests/cases/sweep |
| `window` | the windowing study at one corner (`--corner tt`), printing each case's coupling and the halo of each class, and writing that corner's halos to tests/cases/halos.toml |
| `reduce` | one netlist in, the same netlist with its route reduced out, and with `--spef` the reduced route as SPEF |
| `drivers` | each driver of the case table extracted by Magic from the kit's layout (C-only and RC) and checked alone, with the plain netlist and both extractions, against the kit's Liberty tables at one grid point of each corner (`--corner tt`, `ss` or `ff`, every corner without it), and the plain netlist also with the kit's ngspice model library; prints the table, the nearer extraction and its misses, then times the nearer extraction at every point of each table's grid and prints the median and worst error of each arc, edge and corner (doc/drivers.rst) |
| `sta` | OpenSTA's driver-plus-wire delay on the reference and reduced SPEF of the CI sample (every case with `--all`) at one corner (`--corner tt`), extracted at the halo that tests/cases/halos.toml gives that corner (a digest that differs stops it), against ngspice with the coupling to quiet neighbours tied to ground and the drivers the driver check chose; it prints each case, driver and edge with the error split into its cell and wire parts, the held-neighbour difference of each coupled net, the rows that signoff/pending leaves out, each listed item with its measured error, each miss that is not listed in the list's format, sta_delay_err_pct of each SPEF, the lines `sta_delay_err_pct = X` (the worse SPEF) and `stale_pending_rows = N`, and the run times (doc/sta_comparison.rst) |

Before any work, each command checks that every tool it runs is an executable file on PATH, and stops with one error that names each missing one. `run`, `bench` and `sta` run magic, ngspice and sta, `drivers` runs magic and ngspice, `window` runs magic, `reduce --check` runs ngspice and `reduce --check --spef` runs ngspice and sta. `generate` and `reduce` without `--check` run no tool.

## Method in this release

| Stage | What is built |
| --- | --- |
| Reference, ladder class | minimum-width met1 lines of 0.2, 1 and 2 mm and a strapped 2 mm line, built from Magic's per-micron R and C at the corner's style |
| Reference, bus class | a victim in the middle of five parallel met1 or met2 lines, generated as a layout and extracted by Magic at the corner's style and the halo of the windowing study: extresist's resistors between breakpoint labels, each net's ground and coupling capacitance from .ext spread by wire length (doc/extraction_recipe.rst). Each network is checked against Magic's flat extraction of the same layout (total capacitance and coupling of every net and pair within 0.5%, DC resistance within 2% of sheet resistance times squares, every port and far end connected), and quiet neighbours are held at 0 V at their driver ports |
| Reference, crossing class | a met2 victim over orthogonal 0.14 um met1 lines, one every crossing pitch, each a quiet net held at 0 V at its lower end, extracted and checked as the bus |
| Reference, via_chain class | a victim that changes between met1 and met2 every stagger pitch through one or two vias, extracted and checked as the bus, with the vias counted at the tech file's via resistance in the hand calculation |
| Reference, fill class | a met1 victim with two rows of floating square met1 tiles on one or both sides, each tile labelled and extracted as its own net, checked as the bus with the tiles in place, and then every tile removed exactly from the reference by the capacitive star-mesh transform c_i c_j / C before refinement levels are compared, simulation or reduction |
| Windowing study | each coupled case's victim coupling in Magic's flat extraction at halos of 1 to 20 um; a case needs the smallest halo capturing 99% of its coupling at 20 um, and every stage extracts with the largest halo that any class needs. Via chains are a single net and are not studied |
| Halo file | `window` and `run` write each class's halo and the halo used at each corner to tests/cases/halos.toml, with the SHA-256 of the case table and of Magic's tech file. The bench takes its halo from that file and does not run the study. It extracts every coupled case of the table at the halo the file gives its class, at the halo used and at 20 um (38 Magic runs a corner on the committed table), and prints halo_missed_pct and halo_file_mismatches. A digest that differs, or a case that captures less than 99% of its coupling at 20 um at its class halo, counts one mismatch. A missing or unreadable file stops the bench |
| Spacing sweep | bus layouts of 100 um met1 at 0.14 um width and spacings from 0.14 to 7 um, extracted at the default 8 um halo; the check fails a coupling that grows with spacing or reads zero |
| Refinement | from one eighth of the route, halved until D2M and an ngspice ideal-step delay both move by less than 0.1%, at most 400 nodes a net |
| Moments | for the victim of every case, before and after reduction: y1, y2 and y3 of the driving-point admittance at the driver port and m1 and m2 to each far end, with the far-end load in the network and each quiet neighbour held at 0 V at its driver port as in the decks, from one LU factorisation of the conductance matrix. Elmore (-m1) and D2M (ln 2 m1^2 / sqrt(m2)) stand beside the ngspice wire delay in the report and are not gated. Refinement and the simulation window take their D2M and Elmore delay from here |
| Reduction | TICER with one fixed threshold (4 ps), parallel elements merged as they are created |
| Checks | every created element greater than zero, total capacitance and port-to-port DC resistance within 1 ppm, no group of coupled routes with more elements than its reference, and no elimination that would add elements |
| Simulation | sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__inv_2, each the extraction from the kit's layout that the driver check chose at the corner, trap integration, one transient per edge, window from each driver's effective resistance |
| Drivers | each driver extracted by Magic from the kit's layout at the corner's style, C-only and RC, under build/drivers, and checked alone against the kit's tables at entry 3 of index_1 and entry 4 of index_2 (doc/drivers.rst). Each driver takes at each corner the extraction with the smaller median error: RC for buf_8 at tt and ss, C-only otherwise. A driver and edge whose chosen extraction is more than 10% from a table value must stand on signoff/pending to be left out of the OpenSTA comparison |
| SPEF | IEEE 1481 SPEF of the reference networks and of the reduced routes that passed, at each corner, in units of 1 PS, 1 FF and 1 OHM. Each net is driven by an instance of the case table's first driver (`*I d_NET:X O`) and ends in output ports, the first named as the net. A quiet neighbour is a net of its own, driven the same way. Coupling is listed under both nets that it joins, because a reader that takes one net at a time adds only its own side. Inner nodes are `NET:INDEX`, and a reduced node keeps the index of its reference node. Each net's resistors are written in order of increasing resistance: OpenSTA's default delay calculator walks a net depth-first from the driver pin and drops each resistor that closes a loop, and in this order it keeps the lowest resistance it meets first (no effect on a net without loops) |
| SPEF checks | each file is read back by the tool's own reader and must hold the same nets, totals and elements to ten significant digits. OpenSTA then reads it with the corner's kit Liberty and a Verilog top made from the file (an input port, a driver instance and the output ports for each net). Any line with Warning or Error, any line not understood, a missing report section, a missing tool or a run past 300 s fails. Every net of the SPEF must be annotated in `report_parasitic_annotation` with its own driver pin and ports, and OpenSTA's wire capacitance of each net (`report_net`) must agree with the network's total within 0.1%. OpenSTA adds a capacitor between two nodes of one net at both nodes, so such a capacitor, which tile removal leaves on a fill victim, counts twice in the value it is held to |
| STA comparison | for each network kind, one SPEF that holds a copy of every case's network for each driver, its nets renamed DRIVER_NET (buf_8_ladder_m1_l2000), each victim driven by an instance of that driver (`*I d_NET:X O *D CELL`, `:Y` for inv_2) and each quiet neighbour on an input port of its own name. The Verilog top has an input port, a driver instance and an output port for each victim and an input port for each neighbour. templates/sta_delay.tcl reads the corner's kit Liberty, the Verilog and the SPEF, sets each input's transition and each far end's load, and reports the arrival at the input port, the driver's output pin and the far-end port for both edges with OpenSTA's default delay calculator. The transition is the case's 20% to 80% ramp expressed in the library's slew thresholds and `slew_derate_from_library`, read from the .lib header when the run starts, and the library's delay thresholds must be 50%. Every net must be annotated, agree in capacitance within 0.1% and carry the far-end load as its pin capacitance; any Warning or Error, any line not understood and any missing arrival fail. OpenSTA treats coupling to a quiet neighbour as capacitance to ground, so its delay from input port to far end is compared with an ngspice deck of the same network in which each coupling capacitor to a neighbour is moved to ground on the victim's side and the neighbours are dropped, through the same driver and from the input at 50% to the far end at 50%. A victim without coupling to a neighbour is its own grounded network, so its delay comes from the held-neighbour deck. The drivers in ngspice are the extractions that the driver check chose. sta_delay_err_pct is the worst difference over cases, drivers and edges in percent of the ngspice delay, for each SPEF, and the held-neighbour deck's delay is printed beside each coupled net. Each row's error is printed split at the driver's output into a cell part and a wire part. Only what signoff/pending lists is left out: a driver's edge (`scope:driver:miss:CELL:CORNER:EDGE`) from the figure, and a case (`scope:sta:miss:KIND:CASE:CORNER`) from the figure of that SPEF and from its outputs of `run`. A listed item that passes counts in stale_pending_rows. `run` makes the comparison at every corner on every case. Files go to build/sta/CORNER/reference and reduced, and doc/sta_comparison.rst gives the figures of a run at each corner |

Everything not yet built is listed in signoff/pending.

## Sign-off

The project needs the machine's `signoff` command. CI runs

    bash .ci/run

which runs the tests, prints signoff/pending, fails if an accuracy row stands on it, and then runs `signoff run signoff/oxbow.toml` whole. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

## Tools and packages

| Needed | Version used |
| --- | --- |
| Rust (edition 2024) | 1.95 |
| Magic | 8.3.629 |
| ngspice | 45 |
| OpenSTA (`sta`) | 3.1.0 |
| sky130A kit | in `$PDK_ROOT` |
| signoff | on `PATH` |

Crates from crates.io: nalgebra, nom, rayon, clap, serde, toml, sha2 and indicatif.
