set run /tmp/oxbow-ext2spice-long

# clear the run folder
# A Tcl error ends magic with exit status 0, so stale outputs would pass for new ones.
cd $run
foreach name [glob -nocomplain *.mag *.ext *.spice] {
    file delete $name
}

snap internal

# route_long has its supplies as ports, route_long_bare has no supply label
proc draw {cell supplies} {
    cellname rename (UNNAMED) $cell
    load $cell

    box values 0 0 0 0
    getcell sky130_fd_sc_hd__buf_8
    identify xdrv0

    # driver output up to met2
    box values 858 221 892 255
    paint mcon
    box values 846 206 1004 270
    paint metal1
    box values 946 212 998 264
    paint via1
    box values 940 212 1004 264
    paint metal2

    # route, about 800 um
    box values 1004 224 160942 252
    paint metal2
    box values 160942 212 161006 264
    paint metal2
    box values 160948 212 161000 264
    paint via1
    box values 160942 206 161140 270
    paint metal1

    # neighbour at minimum spacing
    box values 2000 280 159000 308
    paint metal2

    # input and supply stubs
    box values -200 215 60 255
    paint locali
    box values -400 -48 100 48
    paint metal1
    box values -400 496 100 592
    paint metal1

    # well taps
    box values -130 261 38 582
    paint nwell
    box values -89 38 -3 195
    paint pwell
    box values -63 64 -29 169
    paint psubdiff
    box values -63 111 -29 145
    paint psubdiffcont
    box values -63 305 -29 480
    paint nsubdiff
    box values -63 329 -29 363
    paint nsubdiffcont
    box values -63 422 -29 456
    paint nsubdiffcont
    box values -75 17 -17 162
    paint locali
    box values -75 294 -17 527
    paint locali
    box values -92 527 0 561
    paint locali
    box values -92 -17 0 17
    paint locali
    box values -63 527 -29 561
    paint mcon
    box values -63 -17 -29 17
    paint mcon

    # ports
    box values 161100 221 161140 255
    label OUT c metal1
    port make
    box values 2000 280 2040 308
    label NB c metal2
    port make
    box values -200 215 -166 255
    label IN c locali
    port make
    if {$supplies} {
        box values -400 527 -366 561
        label VPWR c metal1
        port make
        box values -400 -17 -366 17
        label VGND c metal1
        port make
    }

    save $cell

    # drc
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    puts "drc $cell: [drc list count total]"
    drc count total
    drc why
}

proc extract_cell {run cell} {
    load $cell
    extract path $run
    extract style ngspice()
    extract all

    select top cell
    extresist tolerance 1
    extresist all

    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice hierarchy off
    ext2spice -o $run/${cell}_extresist.spice
    ext2spice hierarchy on
    ext2spice -o $run/${cell}_extresist_hier.spice
}

draw route_long 1
draw route_long_bare 0
extract_cell $run route_long
extract_cell $run route_long_bare

quit -noprompt
