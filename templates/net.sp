v{{net}} in_{{net}} 0 pwl({{ramp}})
x{{net}}_driver {{pins}} {{cell}}
x{{net}}_route {{route_nodes}} {{route}}
{{quiet}}
c{{net}}_load far_{{net}} 0 {{load}}
