* Agwire characterisation: {{cell}} {{related}}->{{pin}} at {{corner}} ({{kind}} netlist)
* One ngspice process runs many (slew, load) points through the .control loop:
* loading the models takes most of a run, so it is paid once.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Input: a linear ramp up then down (0-100 % times set per point by alter).
Vin {{related}} 0 pulse(0 {{vdd}} 50p 10p 10p 1n 3n)
{{side}}
{{dut}}
Cload {{pin}} 0 1f

.control
set rawfmt=binary
{{points}}
quit
.endc
.end
