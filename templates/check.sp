* oxbow-reduce reduce --check: {{title}}
{{models}}
* ext2spice with extresist leaves some cell ports, such as a_27_47# of
* buf_8, unconnected inside the cell, so capacitors on them in the top cell
* float; rshunt at 1e12 ohm gives them a DC path and moves no delay
.options reltol=1e-4 method=trap rshunt=1e12 klu

{{supplies}}
vin {{input}} 0 pwl({{ramp}})
{{held}}
{{loads}}

{{netlist}}
{{instance}}
.control
save {{saves}}
{{edges}}
.endc
.end
