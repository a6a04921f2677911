* load {{n}}: {{load}} F on every stage output
{{alters}}
alter @vdrv_in[pulse] = [ 0 {{vdd}} {{td}} {{ramp}} {{ramp}} {{pw}} {{period}} ]
tran {{tmax}} {{tstop}} 0 {{tmax}}
write {{raw}} {{nodes}}
destroy all
