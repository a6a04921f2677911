* Agwire reference transient: {{cell}} {{related}}->{{pin}} at {{corner}}
* ({{input}} input edges, from the Liberty file under test)
* Independent of char.sp: its own window and time step per point, and every
* number is measured by ngspice's own meas (results printed to the log).
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Input: one edge per transient, from the operating point of the state before
* it, a PWL of the file's normalized_driver_waveform (set per point by alter).
Vref_in {{related}} 0 pwl(0 0 100p 0 110p {{vdd}})
{{side}}
{{dut}}
Cref_load {{pin}} 0 1f

.control
{{points}}
quit
.endc
.end
