# Agwire: our library brought into a flow as a user brings it: the kit's
# library first, then ours for the same cells (the override), a netlist of
# every cell, and each arc's delay calculation.  Runs in OpenSTA and in
# OpenROAD alike (OpenROAD reads the kit's LEF first: it links against a
# technology); the caller fails the run on any warning or error line.
{{tech}}
read_liberty {{kit_lib}}
read_liberty {{our_lib}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew_ns}} [all_inputs]
set_load {{load_pf}} [all_outputs]
foreach {inst rel out} {{{arcs}}} {
    puts "agwire-dcalc $inst $rel $out"
    report_dcalc -from $inst/$rel -to $inst/$out -digits 6
}
puts "agwire-dcalc-end"
{{write}}
puts "agwire-sta-done"
