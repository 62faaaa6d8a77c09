Design review
=============

Rows R1 to R11 answer the findings recorded against the plan before design
work, rows R12 to R16 those of the second round on the user's own netlists,
the moments, SPEF and OpenSTA, rows R17 to R20 the findings of the same round
on calibration, listed misses, the deck cache and the committed halo file, row R21 the
refinement of the user's rebuilt routes, rows R22 and R23 the time of CI before six drivers
and gear, and rows R24 and R25 the reduction of coupled routes and the branched routes,
which are not built. Rows S1 to S3 answer three cases read off
the plan and the specification afterwards, and rows L1 to L3 the review of writing the
kit library's section into each deck in place of its ``.lib`` card. Each row gives the failing case, its severity, what
the design does about it, and the test or run that covers it. A part that is not built yet names its row of signoff/pending.

Figures quoted below come from ``bash .ci/run`` on a fresh clone with 2 cores
(``taskset -c 0,1``) and from ``cargo run --release -- run``, both on the
design as it stands after the ladder step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A simulation window of ten wire Elmore delays ignores the driver, so a
       weak cell on a 1 mm line crosses 50% after the deck has stopped, the
       measure fails and heldout_delay has no value.
     - high
     - The window is ten times the wire Elmore delay plus the driver's
       effective resistance times the total capacitance, load included. The
       resistance comes from the tool's own ngspice run of each driver into
       two lumped loads, once per corner and edge, and is cached by the deck's
       content. Each edge is its own transient. A far end more than 1% of the
       supply from its rail doubles the window, at most three times, and then
       fails the deck.
     - ``signoff run``: every delay measured at tt, ss and ff for buf_8 and
       inv_2. Unit tests ``window_doubles_until_the_far_end_settles`` and
       ``window_needing_a_fourth_doubling_fails_naming_the_net`` run a 1 ns RC
       behind an ideal step. The four weaker drivers wait on
       ``scope:driver:*``.
   * - R2
     - On a tree every flipped resistor is a bridge, so ngspice stops with
       "Timestep too small" and the fault is counted as a crash.
     - high
     - The ladder class holds a strapped 2 mm line (0.14 um and 0.28 um lines
       joined every 500 um). The negative_resistor patch flips the first
       resistor created at a driver port, which lands in parallel with a
       stronger positive one, so the network stays stable.
     - faults check of ``signoff run``: caught by heldout_delay at 1.98 to
       2.66 with no ngspice error (see the catch margins document). Unit test
       ``zero_and_negative_created_elements_are_named``.
   * - R3
     - TICER keeps the Elmore delay, so dropping every internal node moves
       only the higher moments and is missed on a 1 mm line.
     - high
     - The held-out minimum-width 2 mm line with 1 fF load and 20 ps input
       slew is in the CI sample. The catch margin of each fault is recorded.
     - faults check: over_elimination caught at 1.63 (ss) to 2.17 (ff) by
       the 2 mm buses (doc/catch_margins.rst). Since the decks take the
       extracted drivers, the 2 mm line alone reads 0.976 at ss and no longer
       catches it by itself at that corner (1.17 at tt, 1.25 at ff).
   * - R4
     - OpenSTA with the kit's Liberty against ngspice with the plain cell
       netlist differs by 12% to 13% before any wire error.
     - high
     - Each driver is extracted from the kit's layout by Magic, C-only and
       RC, and checked alone against the kit's tables at one grid point of
       each corner (doc/drivers.rst). Every deck that drives a wire takes,
       for each driver and corner, the extraction with the smaller median
       error: RC for buf_8 at tt and ss (4.8% and 5.3%), C-only for buf_8
       at ff (2.2%) and for inv_2 (7.1% to 15.8%). Three driver edges miss
       (inv_2 rise at tt and ff, fall at ss). The bench compares OpenSTA
       with ngspice at its corner, and signoff holds sta_delay_err_pct, the
       worse of the two SPEFs, to the locked 10%. Only the items that
       signoff/pending lists are left out, and a listed item that passes
       counts in stale_pending_rows (max 0). In ``taskset -c 2-7 signoff
       run signoff/oxbow.toml`` on commit 927d0eb, which added the gate, the
       figure read 7.02 (tt), 7.69 (ss) and 9.40 (ff) on the reference SPEF
       and 7.07, 7.72 and 7.93 on the reduced SPEF, against 23.1 to 44.5
       with the plain netlists in an earlier ``sta`` run, and
       stale_pending_rows read 0. Listed besides the three driver edges:
       ladder_m1_strap_l2000 on the reference SPEF at every corner (+14.6%,
       +20.3%, +26.0%, buf_8 fall, mostly in the wire part) and on the
       reduced SPEF at ss (+29.9%), where OpenSTA drops each resistor that
       closes a loop, and fill_m1_w014_t05_g02_d60_s1_l200 on the reduced
       SPEF at ff (-10.51% on inv_2 fall, of which -10.54% is the cell
       part), a miss of the C-only inv_2 against the ff table at that net's
       operating point (doc/sta_comparison.rst).
     - signoff rows sta_delay and stale_pending_rows; ``oxbow-reduce
       drivers``, ``oxbow-reduce sta``; unit tests of the Liberty reader,
       of the pending list reader, of the miss, choice, leave-out and stale
       rules and of the decks' include lines; ``scope:driver:miss:*``,
       ``scope:sta:miss:*``
   * - R5
     - Floating fill tiles break capacitance conservation and OpenSTA's
       reading of the SPEF.
     - high
     - Tiles are floating nets of one node each in the extracted network
       (src/extract/mod.rs). floating::remove eliminates every tile node by the
       star-mesh transform before refinement levels are compared, so
       simulation, moments, TICER, its checks and the written routes never
       see a tile. The victim keeps the same-net capacitors this creates, and
       conservation is checked on TICER alone. The extraction checks compare
       the network with its tiles against Magic's flat extraction. A mesh
       share that changes neither node's total in double precision is not
       added, because coupling through a row of tiles falls by a constant
       factor a tile and reached subnormal and then zero values on the 2 mm
       case, which TICER's check refused. The SPEF writer refuses a floating
       net, so no tile D_NET and no coupling to a tile reaches OpenSTA. A
       same-net capacitor is a two-node *CAP entry of its net; OpenSTA adds it
       at both of its nodes, so the capacitance check holds such a net to its
       total plus twice its same-net capacitors.
     - Unit tests ``one_tile_by_hand``,
       ``rows_of_tiles_match_the_schur_complement`` and
       ``long_row_of_tiles_leaves_no_vanishing_capacitor`` (against the
       Schur complement by nalgebra). ``removal_times_like_the_tiles_kept_in_ngspice``
       on fill_m1_w014_t05_g02_d60_s1_l200 (620 tiles, 8 sections, 1 kohm
       step, 10 fF): 21.66669 ps with the tiles kept as nets, 21.66668 ps
       removed, 28.85 ps with each tile's coupling taken to ground. Unit tests
       ``floating_tile_and_odd_names_are_refused``,
       ``same_net_capacitor_counts_twice_for_opensta`` and
       ``opensta_reads_a_written_spef`` (a 0.5 fF same-net capacitor, which a
       single count would miss by 13%). ``oxbow-reduce bench`` at tt: the two
       fill victims of the CI sample, with 31 and 32 same-net capacitors in
       the reference, read in OpenSTA within 2e-5% of that value.
   * - R6
     - Round-off ppm figures near 1e-6 are read by signoff as a value missing
       its unit prefix.
     - high
     - The bench prints the two ppm figures with full precision and
       signoff/oxbow.toml lists them in ``as_printed``.
     - Unit test ``ppm_figures_print_without_rounding`` (1e-6 and 1.000001 ppm
       through the bench's lines). ``signoff run`` read 3.5e-10 to 8.3e-10 ppm
       and 3.9e-8 to 8.1e-8 ppm.
   * - R7
     - The windowing rule accepts zero coupling and slow tails.
     - high
     - A case's halo is the smallest step of 1 to 20 um whose victim
       coupling reaches 99% of that at 20 um, zero coupling at 20 um fails
       the study, a class takes the largest halo of its cases, and every
       other stage extracts with the largest class halo. The bench prints
       halo_missed_pct, the worst share missed at that halo. The spacing
       sweep fails a point that reads zero as well as one whose coupling
       grows with spacing (monotonic_violations). The study also showed that
       ``extract style`` resets the halo to the style's own 8 um, so the
       script now sets the halo after the style and a run fails unless Magic
       prints back the halo that was asked for.
     - Unit tests ``gap_wider_than_two_steps_needs_the_step_past_it``,
       ``zero_coupling_at_the_widest_halo_fails``,
       ``slow_tail_is_not_taken_for_convergence`` (three steps of 0.9%),
       ``capture_just_past_the_limit``, ``class_halo_is_the_largest_in_either_order``,
       ``worst_miss_is_kept_in_either_order``, ``halo_must_read_back_as_set``,
       ``sweep_growing_coupling_fails``, ``sweep_zero_fails`` and
       ``sweep_limits_in_both_orders``. ``oxbow-reduce run``: the 3 um gap
       fill case reads zero coupling at a 1 um halo and needs 4 um.
   * - R8
     - Elmore delay of a uniform ladder does not change with the number of
       sections, so refinement on it stops at one section.
     - high
     - Refinement starts at eight sections and halves until D2M and an
       ngspice ideal-step far-end delay both move by less than 0.1%. A net
       that would need more than 400 nodes fails.
     - Unit tests ``both_figures_must_settle``,
       ``move_just_past_tolerance_does_not_settle``,
       ``node_limit_just_past_fails``, ``single_rc_step_delay_is_rc_ln2``.
       ``oxbow-reduce run`` kept 32 sections (33 nodes) on the 2 mm line.
       The bus class uses the same halving loop, each level a Magic run with
       breakpoint labels one section apart, and 400 nodes a net as its limit.
       ``oxbow-reduce run`` kept 32 sections on every bus case at every corner
       (5 nets of 33 nodes), which is 62.5 um on the 2 mm buses.
   * - R9
     - Sign-off with its faults re-runs Magic and every deck in each copy and
       exceeds the CI budget.
     - high
     - Magic's per-micron values, the bus extractions and each driver's
       resistance are cached in build/cache by content (script or deck with
       every included file, layout, tech file, tool version), never by path.
       A bus extraction's key holds its script with the run folder left out,
       so style, halo and breakpoints are in it. Simulated wire decks are not
       cached yet, and gear is not run, so no second method is in the budget.
     - ``key_follows_content_not_path``,
       ``library_section_header_is_not_a_file``,
       ``cache_key_follows_every_input``. CI on a fresh clone with the four
       bus cases in the sample took 365 s on 2 cores.
       ``scope:cache:decks``, ``scope:method:gear``
   * - R10
     - Decks that keep every node at a fine global step take 40 to 100 s and
       up to 1.6 GB each, and signoff multiplies the workers.
     - high
     - Decks save only the input, driver output and far end of each net. The
       input ramp carries extra breakpoints so the step is fine only while it
       moves. The bench runs with ``--jobs 1``. References are 33 to 64 nodes.
     - ``signoff run`` spec phase 24 s and faults phase 32 s on 2 cores.
   * - R11
     - Step 1 was several issues of work and could not land in parts.
     - medium
     - Step 1 is the method through sign-off on the ladder class, whose R and
       C come from Magic's flat extraction of a straight line. Magic's
       reference for layout classes is the next step.
     - ``scope:class:bus``, ``scope:class:crossing``,
       ``scope:class:via_chain``, ``scope:class:fill``
   * - S1
     - Two coupled routes written as one subcircuit each count their coupling
       twice when both are placed. With 100 fF to ground each and 100 fF
       between them, a 10 kohm source gives 2.08 ns instead of 1.39 ns
       (10 kohm times 300 fF and 200 fF, times ln 2).
     - high
     - The writer puts each group of coupled routes in one subcircuit with
       every coupling capacitor once. No bench case drives two coupled routes
       yet.
     - Unit tests
       ``coupled_routes_share_one_subckt_with_each_capacitor_once`` and
       ``coupled_group_delay_matches_hand_calculation`` (the written group in
       ngspice within 2% of 10.1 kohm times 200 fF times ln 2).
       ``scope:coupled:two_driven_routes``
   * - S2
     - Without merging of parallel elements, eliminating the three inner
       nodes of a four-resistor chain leaves one resistor and 10 to 12
       capacitors, and reduced files grow.
     - medium
     - Each created element is checked for sign and then added to any element
       already in parallel with it. A node whose elimination would add more
       elements than it removes is kept, which on a crossing stops a victim
       node coupled to several crossed lines from multiplying its coupling
       capacitors. The bench prints grown_networks, the number of groups of
       coupled routes whose reduced network holds more elements than its
       reference, with a limit of 0. A group is counted whole because it is
       written as one subcircuit, and a quiet line's share may grow while the
       victim shrinks.
     - Unit tests ``chain_collapses_to_one_resistor_and_two_capacitors``,
       ``net_that_grew_is_named``, ``coupled_routes_are_sized_together``,
       ``elimination_that_would_add_elements_is_skipped``. ``signoff run``:
       grown_networks 0 at every corner.
   * - S3
     - In the user's netlist the port is the far end and the driver joins an
       internal node, which TICER may eliminate.
     - high
     - ``oxbow-reduce reduce`` takes the driver node and every far-end point
       by name, keeps them, and rejects a netlist in which one is missing or
       unreached.
     - Unit tests ``port_at_far_end_with_internal_driver``,
       ``unknown_terminal_is_named``, ``empty_far_ends_fail``. Netlists made
       by Magic's ext2spice wait on ``scope:reduce:user_extraction``.
   * - R12
     - ext2spice gives the driver pin and the port OUT one name, so the
       286 ohm route stands in parallel with the cell-side 12.8 and 4.27 ohm
       resistors between OUT.n0 and OUT, and the route reads 3.2 ohm.
     - high
     - With ``--ext-dir`` the route is rebuilt from .res.ext, with rnodes of
       one name (the three ``xdrv0/X``) taken as one node, so the pin and
       the port stay apart. The instance pin is written on its own node
       ``xdrv0/X`` and this is reported, as is every parallel group at an
       instance pin's node. Without ``--ext-dir`` a netlist with extresist
       nodes, or one whose driver pin is its far end, is refused with the
       fix.
     - ``extresist_netlist_is_rebuilt_from_ext`` (289.67 ohm read back from
       the written netlist against 4.27 ohm parallel 12.8 ohm plus 286.47 ohm
       by hand), ``route_keeps_pin_and_port_apart``,
       ``extresist_netlist_without_ext_files_is_refused``,
       ``parallel_resistors_at_an_instance_pin_are_a_hazard``.
   * - R13
     - With ``extresist on`` ext2spice adds each net's coupling to its
       substrate capacitance a second time (route 45.63 fF to VGND against
       13.24 fF in .ext, neighbour 44.19 fF against 11.81 fF).
     - high
     - The rebuilt route takes its ground and coupling from .ext (node line,
       merge corrections, cap lines), and each net whose netlist ground or
       coupling total differs from .ext by more than 0.5% is reported with
       both values. The neighbour's own lines are left as written.
     - ``extresist_netlist_is_rebuilt_from_ext`` (13.2384 fF ground and
       32.4207 fF coupling read back), ``plain_netlist_agrees_with_ext``
       (the netlist written without extresist matches .ext and raises no
       capacitance report), ``totals_just_past_half_a_percent_are_reported``,
       ``neighbour_totals_come_from_its_node_and_caps``.
   * - R14
     - Folding VSUBS into node 0 moves the route's ground capacitors off a
       node that is local to the top cell when it is placed, and changes the
       placed cell's delay by 13.6%.
     - high
     - Supply and substrate nodes (VPWR, VPB, VGND, VNB, VSUBS and each
       ``--ground``) are AC ground for the reduction but stay nodes of their
       own, so every moved share ends on the node it came from. A substrate
       node that is not a port of the top cell is reported. ``reduce
       --check`` simulates the top cell as an instance, where such a node
       stays local, as well as flat, where a supply or substrate node is
       held at its rail.
     - ``written_netlist_replaces_only_the_route`` (shares stay on VSUBS),
       ``substrate_node_that_is_not_a_port_is_reported`` on
       tests/cases/ext2spice/hazards/substrate_not_a_port.spice,
       ``substrate_node_that_is_not_a_port_is_a_hazard``,
       ``check_simulates_each_netlist_and_a_second_deck_agrees``. On
       substrate_not_a_port.spice as ext2spice wrote it, ``reduce --check
       tt`` read 180.2 ps flat and 164.2 ps as an instance (far-end rise,
       buf_8, 50 ps input, 10 fF), in a run made before ngspice read the
       kit's start-up file, so without its compatibility mode.
   * - R15
     - Moments that ground every quiet neighbour describe another circuit
       than the decks, which hold each neighbour at its driver port and let
       its far end move: on a 2 mm line between two neighbours D2M read
       189.7 ps grounded against 169.4 ps held, and the ideal step in
       ngspice 160.7 ps held.
     - high
     - The moments module holds each neighbour's driver node at 0 V and
       keeps its other nodes as unknowns coupled through its resistors, with
       the far-end load in the network and the victim's driver as the
       excitation. One sparse LDL^T factorisation of the group's conductance
       matrix serves four solves, y1 to y3 come from the current into the driver
       node and m1 and m2 are taken at each far end. Refinement, the
       simulation window and ``reduce --check`` use it, and the report gives
       Elmore and D2M of the reference and the reduced network beside the
       ngspice wire delay, not gated. The boundary does not move m1, since
       the DC solution is the same either way; it enters at m2. With the
       neighbours held, D2M reads 1.9% to 4.2% above the ideal step in
       ngspice on the four bus cases at 8 sections (bus_m1_s014_l1000:
       68.72 ps against 66.39 ps). The STA comparison times OpenSTA against an
       ngspice deck in which each coupling capacitor to a quiet neighbour is
       moved to ground on the victim's side and the neighbours are dropped,
       and prints the held-neighbour deck's delay beside every coupled net,
       not gated: the grounded deck reads +2.3% to +16.7% above the held one
       on the four bus cases over tt, ss and ff (doc/sta_comparison.rst).
     - Unit tests ``y1_is_the_total_capacitance_with_the_load``,
       ``uniform_ladder_elmore_is_the_closed_form_sum`` (1, 8 and 32
       sections), ``one_pi_section_by_hand`` (y1 to y3, m1, m2, D2M),
       ``capacitor_to_the_nets_own_driver_node``,
       ``held_neighbour_by_hand_against_grounded``,
       ``ladder_d2m_agrees_with_ngspice_step`` (ladder_m1_l2000 at 32
       sections: 116.24 ps against 115.97 ps),
       ``bus_d2m_agrees_with_ngspice_step_with_neighbours_held``
       (bus_m2_s014_l1000 at 8 sections: 71.90 ps held and 85.25 ps
       grounded against 70.07 ps; bus_m1_s014_l1000 runs in the same test as
       a listed miss at +3.5%), ``unreached_node_fails_naming_net_and_node``,
       ``cancelling_resistors_leave_a_singular_matrix``,
       ``garbled_networks_fail``, ``net_without_capacitance_has_no_delay``,
       ``grounding_moves_coupling_to_the_victim_side``.
   * - R16
     - ``report_parasitic_annotation -report_unannotated`` lists the input
       ports' nets, which no SPEF holds, so a check that every net is
       annotated fails on correct output.
     - medium
     - Every net of the SPEF must be missing from OpenSTA's lists of
       unannotated and partially unannotated drivers, where only the input
       ports may stand, and each net's ``report_net`` must show its own
       driver pin and ports. Two hand checks at tt go through the Tcl of the
       delay comparison: OpenSTA's wire increment on ladder_m1_l200 against
       the tool's Elmore delay (3.1093 and 3.0963 ps against 3.1255 ps), and
       OpenSTA's cell delay into a lumped load on a grid point against the
       kit table read from the .lib (buf_8 146.3633 and 160.7603 ps, inv_2
       76.0130 and 48.7044 ps, equal to the table).
     - Unit tests ``unannotated_net_of_the_spef_fails`` and
       ``opensta_reads_a_written_spef``. ``oxbow-reduce bench`` at tt: all
       178 nets of reference.spef and of reduced.spef annotated, the 178
       input ports listed as unannotated. Unit tests
       ``opensta_wire_delay_on_a_ladder_is_its_elmore_delay`` and
       ``opensta_cell_delay_at_a_grid_point_is_the_kit_table``.
   * - R17
     - TICER's choices scale with R times C, which differs by more than one
       threshold grid step between corners on the 2 mm ladder, so a bench
       that re-fits at its own corner never equals a class threshold taken
       as the least of three corners.
     - high
     - ``calibrate`` fits each class with both objectives at tt, ss and ff,
       and tests/cases/calibration.toml commits one value for each class,
       objective and corner. The bench fits every class again at its own
       corner and compares each refitted threshold with the committed value
       of that corner, not with the class threshold. The class threshold, at
       which ``run``, ``bench`` and ``sta`` reduce, is the least of the three
       committed corner values of the coupling-weighted fit. The bench prints
       calibration_mismatches, held at 0 by the project's own row
       ``calibration``, and prints heldout_nets and fit_delay_ratio for the
       locked rows ``heldout_coverage`` and ``fit_delay``.
       heldout_delay_ratio and heldout_slew_ratio count held-out nets only.
     - Unit tests ``class_threshold_is_the_least_corner_value_in_any_order``,
       ``least_threshold_of_all_classes_in_either_order``,
       ``class_missing_a_corner_fails_naming_it``,
       ``refit_that_matches_counts_nothing``,
       ``pick_takes_the_largest_value_within_the_band``,
       ``written_file_reads_back_alike``,
       ``garbled_files_fail_naming_the_line``,
       ``class_without_a_fit_case_is_stale``,
       ``fit_nets_never_set_the_heldout_figures``,
       ``class_with_one_heldout_net_sets_the_count``; signoff rows
       ``calibration``, ``heldout_coverage`` and ``fit_delay``.
   * - R18
     - A bench that exits non-zero on a fit or list mismatch voids the fault
       runs, which signoff counts as no catch.
     - high
     - A listed OpenSTA or driver miss that passes is counted in
       stale_pending_rows, printed by name and held at 0 by a row of the
       project's own. Under over_elimination at ss the listed reduced
       strapped line passed and stale_pending_rows read 1 while the fault
       run went on and was caught. A refitted threshold that differs from
       the committed one of its corner, a class and objective with no grid
       value within the band and a fit made over other cases than the
       table's are counted in calibration_mismatches, named on stderr and
       held at 0 by the project's own row ``calibration``. The bench exits
       non-zero only when something cannot run, and never over either
       figure.
     - ``a_listed_item_that_passes_is_counted``,
       ``an_unlisted_miss_counts_in_the_figure``,
       ``each_differing_value_missed_band_and_missing_entry_counts``,
       ``entries_take_the_fitted_point_and_name_each_miss``; the faults check
       of ``bash .ci/run`` for the list half.
   * - R19
     - A deck-cache key over signoff's start-up file holds the project's
       path, so no fault copy hits the cache.
     - medium
     - Open. Wire decks are not cached by deck hash yet, so the key is not
       built. Only Magic per-micron runs and driver results are cached.
     - not built: ``scope:cache:decks`` in signoff/pending.
   * - R20
     - A halo file checked only on the 8 coupled cases of the CI sample lets
       a new fill case with a 5 um gap, which needs 6 um where the file gives
       its class 4 um, read no tile coupling at 4 um unseen.
     - medium
     - The study of 20 halos a coupled case stays whole in ``window`` and
       ``run``, which write each class's halo and the halo used at that
       corner to tests/cases/halos.toml with the SHA-256 of the case table
       and of Magic's tech file. The bench reads the file and extracts every
       coupled case of the table at its class halo, the halo used and
       20 um. With the 20 coupled cases of the table that is 400 Magic runs a
       corner in the study and 54 in the bench (CI on fcd3d12). halo_file_mismatches counts each digest that
       differs and each case that captures less than 99% of its coupling at
       20 um at its class halo, and a row of the project's own holds it at
       0. A missing or unreadable file stops the bench. With one job, an
       empty cache and the 14 coupled cases of that time, the halo stage of
       the bench took 16 s at tt, 16 s at ss and 15 s at ff, where the study
       had taken 94 s, 94 s and 112 s. The
       other figures printed as before, except halo_missed_pct at ss in its
       15th digit.
     - ``stale_digest_of_each_kind_counts``,
       ``case_needing_a_halo_just_past_the_file_counts``,
       ``garbled_or_missing_halo_file_fails``,
       ``figures_print_the_count_and_the_missed_share``,
       ``study_replaces_its_corner_and_keeps_the_others``,
       ``stale_file_and_short_class_halo_count_without_failing`` (Magic,
       crossing_m2_w014_p10_l500 with a 1 um class halo),
       ``committed_halo_file_is_current_at_every_corner``,
       ``bench_without_a_halo_file_cannot_run``,
       ``bench_with_a_garbled_halo_file_cannot_run``.
   * - R21
     - D2M of one straight resistor settles only at 32 sections, so a route
       rebuilt as 13 resistors (three at the pin, seven in the via stack, two
       bends and one straight run) and cut 32 ways each needs 403 new nodes
       and is refused at the 400-node limit.
     - medium
     - Every rebuilt resistor is cut by one common segment length, halved
       from one eighth of the route until the far-end D2M moves by less than
       0.1%, and a resistor no longer than a segment stays whole. Only the
       straight run is then cut, and such a route needs about 45 nodes at
       32 sections of the run.
     - ``thirteen_resistor_route_stays_far_below_the_node_limit`` (settles
       at 16 sections of the run and 29 nodes, against 417 nodes cut 32 ways
       each, with D2M within 0.1% of that split),
       ``short_resistor_stays_whole``, ``node_limit_just_past_fails``,
       ``refined_reference_times_like_a_route_split_by_hand`` (route_long,
       buf_8 at tt, 50 ps input, 10 fF: 225.059 ps rise and 203.079 ps fall
       refined, 225.053 ps and 203.075 ps split into 256 sections by the
       test's own deck, 230.638 ps and 207.198 ps as rebuilt).
   * - R22
     - CI on 2 cores took 2,761 s to 3,451 s with two drivers and trap alone,
       and KLU alone does not make room for six drivers and gear.
     - high
     - Every deck the project writes runs KLU (``.options ... klu``). The
       buf_8 RC wire deck of the sample at tt fell from 222.5 s to 81.3 s of
       CPU, and every one of the 2,496 measures of the spec run's wire decks
       printed the same digits with and without it. The check of each
       sample reference against Magic's flat extraction resolved every
       capacitor's labels through a search of all equiv lines, which took
       40 to 50 s of each bench at every corner in the spec run and in each
       fault copy. The labels of a file are now resolved once. Outside the
       bench each deck writes the kit library's section in place of its
       ``.lib`` card (rows L1 to L3), which took 4.2 s of the CPU of each
       such deck and 70% of the ngspice CPU of the tests. Method (Cost of
       the bench) gives the CPU of each kind of deck and projects CI with six
       drivers, gear beside trap on every net and the deck cache in the fault
       copies at 36 minutes on 2 cores. It also names the fixed gear subset
       of the sample that is the lever if the four other drivers' decks
       prove dearer.
     - ``klu_and_sparse_give_the_same_measures``,
       ``class_with_two_nodes_gives_an_exact_name_first_and_else_the_first_node``,
       ``labels_resolve_as_a_search_of_the_equiv_lines``. CI on fresh clones
       of a7f1d4e and of this change on 2 cores (Method, Cost of the bench).
       ``scope:method:gear`` and the four driver rows stand until the six
       drivers and gear are built.
   * - R23
     - A deck's step limit of one two-thousandth of its window makes every
       transient take at least 2,000 points, so grouping nets by window saves
       little and adds model loads.
     - medium
     - Grouping is dropped and one deck a driver and network kind stays. The
       step rule is unchanged. Every wire deck of the spec run took 5,242 to
       5,502 points for its two edges, and the same decks with gear took the
       same counts within 0.2%.
     - The transient point counts of all 24 wire decks of the spec run on
       a7f1d4e, each run again alone with ``klu`` and with gear (Method,
       Cost of the bench).
   * - R24
     - A crossing keeps 80% to 89% of its elements, because the crossed lines'
       own elements stay, and a bus keeps 42% of its fit elements at the
       coupling-weighted band.
     - medium
     - Open. The reduction of coupled routes is not built, so the crossing
       and bus targets are not measured yet.
     - not built
   * - R25
     - A branched route as a class of its own with no fit case, or with one
       held-out net, stops the fit or sets heldout_nets below 8.
     - medium
     - Open. The branched routes and their class are not built.
     - not built
   * - L1
     - A cache key over the deck and its first-level includes would miss a
       kit update two includes down, such as a FET model file that the other
       library's ``corners/tt.spice`` includes. A copy of the kit with every
       ``vth0`` of the nfet file raised by 20 mV kept the key and moved a
       far-end delay by 1.37%.
     - medium
     - The key hashes every file that a deck pulls in, at any depth, each
       relative include resolved against the folder of the file that names
       it, and an include that cannot be read fails the key.
     - ``nested_include_changes_the_key``, ``missing_include_fails``.
   * - L2
     - A reader that returns an empty section for a corner that the library
       lacks lets a deck without transistors run, where ngspice's own
       ``.lib`` card fails.
     - low
     - A missing section, a section without ``.endl`` before the next
       ``.lib`` card or the end of the file, a nested ``.lib`` card and an
       include that is not a file each fail with the library and the line.
       Section names are compared without regard to case, as ngspice does.
     - ``missing_unclosed_or_nested_section_fails``,
       ``section_is_written_with_absolute_includes``,
       ``quoted_and_bare_includes_are_written_quoted``.
   * - L3
     - No deck outside the bench names sky130.lib.spice any more, so a reader
       of a deck cannot tell which library and section its models came from.
     - low
     - Each deck carries the comment ``* models: section CORNER of
       sky130A/libs.tech/combined/sky130.lib.spice``, without a path. The
       section is still loaded once a deck, from the same files.
       ngspice gave byte-identical waveforms with the card and with the
       section written in, with both libraries at tt, ss and ff and with
       gear at ss.
     - ``section_and_lib_card_give_the_same_measures`` (all 16 measures of
       tests/cases/decks/solver.sp equal).
