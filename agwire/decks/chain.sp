* Agwire chain: three {{cell}} with RC stage nets at {{corner}}
* Input ramp up, then down; each half-period settles before the next edge.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
Vin {{inp}} 0 pulse(0 {{vdd}} {{td}} {{tr}} {{tf}} {{pw}} {{period}})

{{cells}}

{{wires}}

{{load}}

.control
set rawfmt=binary
tran {{tstep}} {{tstop}} 0 {{tmax}}
write {{raw}} {{vectors}}
quit
.endc
.end
