* oxbow-reduce ideal step into {{title}}
.options reltol=1e-5 method=trap klu

vstep in 0 pwl(0 0 {{rise}} 1)

{{routes}}
{{instances}}
.control
save {{saves}}
tran {{step}} {{stop}}
{{measures}}
.endc
.end
