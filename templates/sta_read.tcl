read_liberty {{{liberty}}}
set_cmd_units -capacitance fF
read_verilog {{{verilog}}}
link_design {{design}}
read_spef {{{spef}}}
puts "oxbow-reduce annotation"
report_parasitic_annotation -report_unannotated
{{nets}}
puts "oxbow-reduce end"
