* point {{n}}: {{arc}}, slew {{slew}} s, load {{load}} F: each input edge in
* a transient of its own, from the operating point of the state before it
alter cload = {{load}}
{{rise_inputs}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw_rise}} {{vectors}}
destroy all
{{fall_inputs}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw_fall}} {{vectors}}
destroy all
