* Agwire input-pin power study: {{cell}} at {{corner}} ({{kind}} netlist, {{input}} input edges)
* Candidate conventions of the kit's input-pin internal_power, measured the
* reference deck's way: ngspice's meas INTEG of every supply's, every
* ground's and the input source's current (agwire.char.pin_power_study).
.lib {{models}} {{process}}
.temp {{temperature}}
* Gear integration: under the trapezoidal rule a supply source's current
* rings from step to step (+-2.5 nA about a 4 pA static current, measured on
* isobufsrc_1), which no window's average of the static current survives.
.option num_threads=1 reltol={{reltol}} method=gear trtol={{trtol}}

{{subckt}}

* Supplies at the corner's voltage; the grounds through 0 V sources, so that
* their charge is measured too (a 0 V source changes no node).
{{supplies}}
{{grounds}}
* Inputs: each a PWL, set per point by alter (the pin an edge up then down,
* the others held).
{{inputs}}
{{dut}}
Cstudy_load {{out}} 0 1f

.control
set rawfmt=binary
{{points}}
quit
.endc
.end
