* point {{n}}: slew {{slew}} s, load {{load}} F
alter cload = {{load}}
alter @vin[pulse] = [ 0 {{vdd}} {{td}} {{ramp}} {{ramp}} {{pw}} {{period}} ]
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw}} v({{related}}) v({{pin}}) i(vin)
destroy all
