# Agwire: the three-stage chain with its SPEF stage nets; reports the in->out
# path for a rising and a falling input, then writes SDF.  Units: ns, pF
# (those of our Liberty file; set again here so the numbers cannot drift).
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
read_spef {{spef}}
set_input_transition {{slew_ns}} [get_ports in]
set_load {{load_pf}} [get_ports out]
puts "agwire-path-rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
puts "agwire-path-fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
puts "agwire-sdf"
write_sdf -digits 6 -no_timestamp -no_version {{sdf}}
puts "agwire-sta-done"
