set run /tmp/oxbow-ext2spice-plain
set layout /tmp/oxbow-ext2spice

cd $run
foreach name [glob -nocomplain *.ext *.spice] {
    file delete $name
}

addpath $layout
load route_top

# extract without extresist
extract path $run
extract style ngspice()
extract all

ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o $run/route_top_plain.spice
ext2spice hierarchy on
ext2spice -o $run/route_top_plain_hier.spice

quit -noprompt
