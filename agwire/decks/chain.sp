* Agwire chain: three {{cell}} with RC stage nets at {{corner}}
* Input edge up, then down (the library's input waveform as a PWL); each half
* settles before the next edge.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
Vin {{inp}} 0 pwl({{pwl}})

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
