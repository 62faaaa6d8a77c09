drc off
load {{cell}}
extract path {{run}}
extract style {{style}}
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice extresist off
ext2spice -o {{cell}}.c.spice
select top cell
extresist tolerance 1
extresist all
ext2spice extresist on
ext2spice -o {{cell}}.extresist.spice
quit -noprompt
