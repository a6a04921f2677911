* point {{n}}: {{arc}}, slew {{slew}} s, load {{load}} F
alter cload = {{load}}
{{inputs}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw}} {{vectors}}
destroy all
