# Agwire: every cell, each copy driving an output port of its own loaded to
# a set load (its max_capacitance as written, or just past it), inputs at
# the largest slew; each output net's capacitance and slew checks, verbose
# (the -violators list leaves out a slack within 1 fF of zero, so it cannot
# show a check failed by a float32 step).  Libraries are read in the order
# given: the kit's first for the override, as a user brings ours into a flow.
foreach lib {{{libs}}} { read_liberty $lib }
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew_ns}} [all_inputs]
foreach {port load} {{{loads}}} { set_load $load [get_ports $port] }
foreach net {{{nets}}} {
    puts "agwire-net $net"
    report_check_types -max_capacitance -max_slew -verbose -digits 8 -net $net
}
puts "agwire-nets-end"
puts "agwire-sta-done"
