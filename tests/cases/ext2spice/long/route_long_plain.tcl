set run /tmp/oxbow-ext2spice-long-plain
set layout /tmp/oxbow-ext2spice-long

cd $run
foreach name [glob -nocomplain *.ext *.spice] {
    file delete $name
}

addpath $layout

# extract without extresist
foreach cell {route_long route_long_bare} {
    load $cell
    extract path $run
    extract style ngspice()
    extract all

    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
    ext2spice hierarchy off
    ext2spice -o $run/${cell}_plain.spice
    ext2spice hierarchy on
    ext2spice -o $run/${cell}_plain_hier.spice
}

quit -noprompt
