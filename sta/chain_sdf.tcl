# Agwire: a fresh OpenSTA reads the chain's SDF (no SPEF) and reports the same
# two paths; the numbers must be those of the run that wrote the SDF.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
read_sdf {{sdf}}
set_input_transition {{slew_ns}} [get_ports in]
set_load {{load_pf}} [get_ports out]
puts "agwire-path-rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
puts "agwire-path-fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
puts "agwire-sta-done"
