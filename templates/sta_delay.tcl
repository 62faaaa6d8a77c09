read_liberty {{{liberty}}}
set_cmd_units -time ps -capacitance fF
read_verilog {{{verilog}}}
link_design {{design}}
read_spef {{{spef}}}

# input port, driver pin, far-end port, rising and falling input transition, far-end load
set paths {
{{paths}}
}
foreach {input pin far rise fall load} $paths {
  set_input_transition -rise $rise [get_ports $input]
  set_input_transition -fall $fall [get_ports $input]
  set_load -pin_load $load [get_ports $far]
}

puts "oxbow-reduce annotation"
report_parasitic_annotation -report_unannotated
foreach net {{{nets}}} {
  puts "oxbow-reduce net $net"
  report_net -digits 8 $net
}
foreach {input pin far rise fall load} $paths {
  foreach point [list $input $pin $far] {
    puts "oxbow-reduce arrival $point"
    report_arrival -digits 6 $point
  }
}
puts "oxbow-reduce end"
