load pair
snap internal
select top cell
# breakpoints at quarters of the 100 um pair
set L 20000
for {set k 1} {$k < 4} {incr k} {
  set x [expr {$k * $L / 4}]
  foreach {n y} {a 0 v 56} {
    box values $x $y [expr {$x+28}] [expr {$y+28}]
    label ${n}_$k c metal1
  }
}
extract path /tmp/oxbow-ext-pair
extract style ngspice()
extract all
extresist tolerance 1
extresist all
quit -noprompt
