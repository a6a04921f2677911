# Agwire: the ring's lap, timed as the open chain cut at stage 0's input.
# {{lap_in}} drives stage 0; {{lap_out}} stands where stage 0's input was,
# loaded by that pin's capacitance from our Liberty.  The input transition
# at {{lap_in}} is iterated to the slew that the lap makes at {{lap_out}}:
# the ring has an odd number of inversions, so a rising input is followed
# one lap later by a rising output of the *other* lap (the one started by a
# falling input), and the rise transition at {{lap_in}} is the rise slew at
# {{lap_out}}.  The limit is a count of iterations, never time.
# Units: ns, pF.  agwire.sta.run fails on any warning or error line.
read_liberty {{liberty}}
read_liberty {{tie_lib}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_delay_calculator {{calculator}}
read_spef {{spef}}
set_case_analysis {{sleep_case}} [get_ports {{sleep}}]
set_load {{out_load_pf}} [get_ports {{out}}]
set_load -rise {{pin_cap_rise_pf}} [get_ports {{lap_out}}]
set_load -fall {{pin_cap_fall_pf}} [get_ports {{lap_out}}]
set_timing_derate -early {{derate_early}}
set_timing_derate -late {{derate_late}}

set s_rise {{slew_start_ns}}
set s_fall {{slew_start_ns}}
set done 0
for {set i 1} {$i <= {{iterations_max}}} {incr i} {
    set_input_transition -rise $s_rise [get_ports {{lap_in}}]
    set_input_transition -fall $s_fall [get_ports {{lap_in}}]
    set o_rise [get_property [get_ports {{lap_out}}] slew_max_rise]
    set o_fall [get_property [get_ports {{lap_out}}] slew_max_fall]
    puts "agwire-iteration $i $s_rise $s_fall $o_rise $o_fall"
    set step [expr {max(abs($o_rise - $s_rise), abs($o_fall - $s_fall))}]
    set s_rise $o_rise
    set s_fall $o_fall
    if {$step <= {{converged_ns}}} {
        set done 1
        break
    }
}
set_input_transition -rise $s_rise [get_ports {{lap_in}}]
set_input_transition -fall $s_fall [get_ports {{lap_in}}]
puts "agwire-converged $done $s_rise $s_fall"
puts "agwire-path-rise"
report_checks -rise_from [get_ports {{lap_in}}] -to [get_ports {{lap_out}}] -unconstrained -format full -fields {slew cap input_pin} -digits 6
puts "agwire-path-fall"
report_checks -fall_from [get_ports {{lap_in}}] -to [get_ports {{lap_out}}] -unconstrained -format full -fields {slew cap input_pin} -digits 6
puts "agwire-sta-done"
