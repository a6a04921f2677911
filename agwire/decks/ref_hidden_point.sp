* point {{n}}: slew {{slew}} s, load {{load}} F, the output held
echo "@@ref point {{n}}"
alter cref_load = {{load}}
* a: the rising input edge, from the operating point with the input low.
alter @vref_in[pwl] = [ {{pwl_a}} ]
tran {{tmax}} {{tstop_a}} 0 {{tmax}}
* Output level before the input edge and at the window's end: it must not move.
meas tran p{{n}}_v_start FIND v({{pin}}) AT={{t_rise}}
meas tran p{{n}}_v_mid FIND v({{pin}}) AT={{t_end_a}}
* Charge through every supply source over the edge's window.
{{energy_a}}
destroy all
* b: the falling input edge, from the operating point with the input high.
alter @vref_in[pwl] = [ {{pwl_b}} ]
tran {{tmax}} {{tstop_b}} 0 {{tmax}}
meas tran p{{n}}_v_before_b FIND v({{pin}}) AT={{t_fall}}
meas tran p{{n}}_v_end FIND v({{pin}}) AT={{t_end_b}}
{{energy_b}}
destroy all
