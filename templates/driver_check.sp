* oxbow-reduce driver check: {{title}}
{{models}}
{{cells}}
.options reltol=1e-4 method=trap klu

vpwr vpwr 0 {{vdd}}
{{drivers}}

.control
save {{saves}}
{{edges}}
.endc
.end
