# Agwire: the three-stage chain; reports the in->out path for a rising and a
# falling input.  The annotation is read_spef of the stage nets (and SDF is
# then written) or read_sdf in a fresh OpenSTA (the round trip).
# Units: ns, pF (those of our Liberty file; set again so numbers cannot drift).
# The delay calculator is chosen in agwire/chain.py (DELAY_CALC), by measurement.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_delay_calculator {{calculator}}
{{annotate}}
set_input_transition {{slew_ns}} [get_ports in]
set_load {{load_pf}} [get_ports out]
puts "agwire-path-rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
puts "agwire-path-fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -unconstrained -format full -fields {slew cap input_pin} -digits 5
{{write}}
puts "agwire-sta-done"
