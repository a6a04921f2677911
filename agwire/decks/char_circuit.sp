* Agwire characterisation: {{cell}} at {{corner}} ({{kind}} netlist, {{input}} input edges)
* One circuit serves every arc of the cell at the corner: every input is a PWL
* source set per point by alter (the arc's input one edge per transient, the
* others held at its side state), so one ngspice loads the models once for
* all of them (agwire.char.tables, agwire.char.ngshared).
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Inputs: each a PWL, set per point.
{{inputs}}
{{dut}}
Cload {{pin}} 0 1f
