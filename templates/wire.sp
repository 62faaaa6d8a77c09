* oxbow-reduce {{title}}
{{models}}
.include {{cells}}
.options reltol=1e-4 method=trap klu

vpwr vpwr 0 {{vdd}}

{{routes}}
{{nets}}
.control
save {{saves}}
{{edges}}
.endc
.end
