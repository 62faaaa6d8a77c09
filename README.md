# oxbow-reduce

oxbow-reduce reduces the RC networks of long sky130 routes with TICER node elimination and proves, at every corner, that each reduced network still times like its reference, the unreduced network. The reduction is the topological TICER elimination of Calibrating Reduced Order Parasitic Models, section Krylov Subspace Projection for Interconnect Networks, of which a verbatim copy is kept in doc/reference. Each reduced network is simulated in ngspice behind the same sky130_fd_sc_hd driver as its reference, and a net whose far-end delay misses the bound is left out of the written routes and named in the report. How each stage is built is given in [Method](doc/method.rst).

## Set-up and use

Every ngspice run reads the kit's start-up file, $PDK_ROOT/sky130A/libs.tech/ngspice/spinit, which selects the compatibility mode that the kit's device models are written for (`ngbehavior=hsa`). It is copied to build/ngspice/.spiceinit, named by SPICE_USERINIT_DIR, and the copy ends with `set num_threads=1`. ngspice 45 ignores OMP_NUM_THREADS and otherwise runs two threads, while the tool already runs one deck a worker. Under `signoff run` the bench reads signoff's own start-up file, which selects the same mode and also sets one thread.

The main job builds the tool and runs every case of tests/cases/cases.toml at tt, ss and ff:

    cargo run --release --locked -- run

The tests are built and run with:

    cargo test --release --locked

Both commands build everything they need. Magic and driver results are cached in build/cache by content. Each long stage reports its progress on stderr, never on stdout ([Method](doc/method.rst), Progress).

## Commands

| Command | Does | Runs |
| --- | --- | --- |
| `run` | every committed case at tt, ss and ff, with the kit's combined model library loaded once a deck | magic, ngspice, sta |
| `bench` | the sign-off bench on the CI sample at the corner that `signoff` sets, printing `name = number` figures ([Method](doc/method.rst), Bench) | magic, ngspice, sta |
| `calibrate` | the TICER threshold of every class fitted over its fit cases with the unweighted and the coupling-weighted objective at tt, ss and ff (`--corner` for one), written to tests/cases/calibration.toml ([Method](doc/method.rst), Calibration) | magic, ngspice |
| `generate` | the Magic layout of every case of a layout class (tests/cases/CLASS/CASE.mag) and of every point of the spacing sweep (tests/cases/sweep) | none |
| `window` | the windowing study at one corner (`--corner tt`), printing each case's coupling and the halo of each class, and writing that corner's halos to tests/cases/halos.toml | magic |
| `reduce` | one netlist in, the same netlist with its route reduced out, and with `--spef` the reduced route as SPEF | ngspice with `--check`, and sta with `--check --spef` |
| `drivers` | the driver check of every driver of the case table against the kit's Liberty tables at each corner (`--corner` for one), then the chosen extraction over each table's grid ([Drivers](doc/drivers.rst)) | magic, ngspice |
| `sta` | OpenSTA against ngspice on the reference and reduced SPEF of the CI sample (every case with `--all`) at one corner (`--corner tt`) ([OpenSTA against ngspice](doc/sta_comparison.rst)) | magic, ngspice, sta |

Before any work, each command checks that every tool it runs is an executable file on PATH, and it stops with one error that names each missing one.

## Outputs

| File | Content |
| --- | --- |
| build/out/CORNER/routes.sp | the reduced routes that passed, one subcircuit for each group of coupled routes |
| build/out/CORNER/routes.spef | the same routes in IEEE 1481 SPEF |
| build/out/CORNER/reference.spef | the reference networks of every case |
| build/out/report.md | windowing study, spacing sweep, driver check, the extraction each driver takes and that extraction over each table's grid, node and element counts, extraction checks, refinement levels, reduction checks, the two fits of each class with the worst coupling moment error and the held-out nets at each threshold, delays and slews of every case, driver and edge with the Elmore and D2M estimates beside the wire delay, OpenSTA against ngspice on both SPEFs, and the reading of each SPEF |
| tests/cases/calibration.toml | the fitted threshold of each class, objective and corner, with its objective value and the fit cases it was made over, written by `calibrate` and read by `run`, `bench`, `sta` and `reduce` |
| tests/cases/halos.toml | the halo of each class and the halo used at each corner, with the SHA-256 of the case table and of Magic's tech file, written by `window` and `run` |
| build/bench/CORNER/reference.spef, reduced.spef | the bench's reference and reduced networks of the CI sample, without the cases that signoff/pending leaves out of each |

A case that signoff/pending lists as an OpenSTA miss (`scope:sta:miss:KIND:CASE:CORNER`) is left out of routes.sp and routes.spef where KIND is reduced, and of reference.spef where KIND is reference, and it is named in report.md. A driver edge listed as `scope:driver:miss:CELL:CORNER:EDGE` is left out of the OpenSTA figure ([OpenSTA against ngspice](doc/sta_comparison.rst), Listed items). The list is checked against tests/cases/cases.toml, and a run of another table (`--cases`) applies the rows of the cases and drivers that it holds.

Every case is reduced at the coupling-weighted threshold of its class in tests/cases/calibration.toml. `run` and `sta` stop when that file lacks a class, objective or corner, or when a fit in it was made over other cases than the fit cases of the table, and `bench` counts a fit made over other cases, or a refit at its corner that differs, in calibration_mismatches ([Method](doc/method.rst), Refit in the bench).

`run` exits 0 when every miss is a listed one. It exits 1 when a net misses its delay bound or a reduction check, when a SPEF cannot be read back, or when sta_delay_err_pct of either SPEF is past 10% at a corner with only the listed items left out. doc/samples holds a small sample of a SPEF and of the report, with the command that made them.

## Reducing a user's netlist

A route of an ext2spice netlist (written with `ext2spice hierarchy on`), or of any SPICE netlist of R, C and X lines, is reduced with:

    cargo run --release --locked -- reduce NETLIST --driver-pin Xxdrv0:X --far-end OUT --ext-dir RUN --threshold-ps 4 -o OUT.spice

`--ext-dir` names the Magic run whose CELL.ext and CELL.res.ext the route is rebuilt from. `--threshold-ps` gives the TICER threshold. In its place, `--class NAME` takes the coupling-weighted threshold of that class from tests/cases/calibration.toml (or from the calibration.toml beside the case table of `--cases`), and with neither the least such threshold of every class is used. `--check CORNER` adds a simulation in ngspice against the unreduced route, and `--spef FILE` a SPEF of the reduced route. Every option, limit, hazard and check is given in [Reducing a user's netlist](doc/reduce.rst).

## Tools and sign-off

| Needed | Version used |
| --- | --- |
| Rust (edition 2024) | 1.95 |
| Magic | 8.3.629 |
| ngspice | 45 |
| OpenSTA (`sta`) | 3.1.0 |
| sky130A kit | in `$PDK_ROOT` |
| signoff | on `PATH` |

Crates from crates.io: nalgebra, nom, rayon, clap, serde, toml, sha2 and indicatif.

The project needs the machine's `signoff` command. CI runs

    bash .ci/run

which runs the tests, prints signoff/pending, fails if an accuracy row stands on it, and then runs `signoff run signoff/oxbow.toml` whole. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
