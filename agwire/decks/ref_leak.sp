* Agwire reference leakage: {{cell}} at {{corner}} ({{n}} input states)
* Not dc_states.sp (op, raw files, NumPy): per state the first point of a DC
* sweep, read by ngspice's meas.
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
{{states}}
quit
.endc
.end
