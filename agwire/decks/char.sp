* Agwire characterisation: {{cell}} {{related}}->{{pin}} at {{corner}} ({{kind}} netlist,
* {{input}} input edges)
* One ngspice process runs many (slew, load) points through the .control loop:
* loading the models takes most of a run, so it is paid once.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Input: an edge up then down, a PWL of the library's input waveform (set per
* point by alter).
Vin {{related}} 0 pwl(0 0 50p 0 60p {{vdd}})
{{side}}
{{dut}}
Cload {{pin}} 0 1f

.control
set rawfmt=binary
{{points}}
* the process's analysis time, for agwire.char.bench (tables.ACCOUNT)
rusage all
quit
.endc
.end
