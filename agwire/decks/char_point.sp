* point {{n}}: slew {{slew}} s, load {{load}} F
alter cload = {{load}}
alter @vin[pwl] = [ {{pwl}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw}} v({{related}}) v({{pin}}) i(vin)
destroy all
