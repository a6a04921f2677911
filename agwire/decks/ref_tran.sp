* Agwire reference transient: {{cell}} {{related}}->{{pin}} at {{corner}}
* Independent of char.sp: its own window and time step per point, and every
* number is measured by ngspice's own meas (results printed to the log).
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Input: a linear ramp up then down; corners and hold times set per point.
Vref_in {{related}} 0 pulse(0 {{vdd}} 100p 10p 10p 1n 3n)
{{side}}
{{dut}}
Cref_load {{pin}} 0 1f

.control
{{points}}
quit
.endc
.end
