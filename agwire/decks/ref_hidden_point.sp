* point {{n}}: slew {{slew}} s, load {{load}} F, the output held
echo "@@ref point {{n}}"
alter cref_load = {{load}}
alter @vref_in[pwl] = [ {{pwl}} ]
tran {{tmax}} {{tstop}} 0 {{tmax}}
* Output level before each input edge and at the end: it must not move.
meas tran p{{n}}_v_start FIND v({{pin}}) AT={{t_rise}}
meas tran p{{n}}_v_mid FIND v({{pin}}) AT={{t_fall}}
meas tran p{{n}}_v_end FIND v({{pin}}) AT={{t_end}}
* Charge through every supply source over each input edge's window.
{{energy}}
destroy all
