* Agwire driver waveform: a chain of {{stages}} {{cell}} at {{corner}}, every
* stage output loaded by one capacitor (the same at every stage), so that from
* the third stage on each cell is driven by a real edge of about its own slew.
* One ngspice process runs every load through the .control loop.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* The first stage's input: a linear ramp up then down (set per load by alter).
Vdrv_in n0 0 pulse(0 {{vdd}} 50p 10p 10p 1n 3n)
{{chain}}

.control
set rawfmt=binary
{{points}}
quit
.endc
.end
