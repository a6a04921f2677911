* Agwire DC states: {{cell}} at {{corner}} ({{n}} input states)
* One operating point per input state: the output's level checks the stated
* function (truth table), the supplies' currents give leakage per state.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}} abstol={{abstol}} gmin={{gmin}} itl1={{itl1}}

{{subckt}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Inputs, each set per state by alter.
{{inputs}}
{{dut}}

.control
set rawfmt=binary
{{states}}
quit
.endc
.end
