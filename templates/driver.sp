* oxbow-reduce driver resistance: {{cell}}
{{models}}
.include {{cells}}
.options reltol=1e-4 method=trap klu

vpwr vpwr 0 {{vdd}}
vin in 0 pwl({{ramp}})
xsmall {{pins_small}} {{cell}}
csmall out_small 0 {{small}}
xlarge {{pins_large}} {{cell}}
clarge out_large 0 {{large}}

.control
save v(in) v(out_small) v(out_large)
{{edges}}
.endc
.end
