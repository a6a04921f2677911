* point {{n}}: pin {{pin}} ({{state}}), slew {{slew}} s, load {{load}} F
echo "@@study point {{n}}"
alter cstudy_load = {{load}}
{{alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
* The output before each input edge and at the end: held or switched.
meas tran p{{n}}_v_start FIND v({{out}}) AT={{t_rise}}
meas tran p{{n}}_v_mid FIND v({{out}}) AT={{t_fall}}
meas tran p{{n}}_v_end FIND v({{out}}) AT={{t_end}}
* The energy the input source delivers: v times the current out of its + terminal.
let study_p_in = -v({{pin}}) * i(vstudy_in_{{pin}})
* Charge through every source (into its + terminal) from each input edge's
* start over each window; each supply's static current at the window's end.
{{meas}}
write {{raw}} {{vectors}}
destroy all
