# Agwire: one cell driving an output port loaded to exactly its
# max_capacitance, its input at the header's default_max_transition: the
# capacitance and slew checks must both pass.
read_liberty {{lib}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew_ns}} [all_inputs]
set_load {{load_pf}} [all_outputs]
puts "agwire-violators"
report_check_types -max_capacitance -max_slew -violators -digits 6
puts "agwire-verbose"
report_check_types -max_capacitance -max_slew -verbose -digits 6
puts "agwire-sta-done"
