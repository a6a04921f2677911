# Agwire: time every arc of tests/cases/lpflow6.v port to port, one report
# per input edge, with the arc's side input unknown or set by case analysis.
# Each entry of the arc list: marker from-port to-port side-port side-value
# ("-" "-" leaves the side input unknown).  Case analysis is undone after each
# entry, so entries do not see each other's constants.
# Units: ns, pF (those of our Liberty file; set again so numbers cannot drift).
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{slew_ns}} [all_inputs]
set_load {{load_pf}} [all_outputs]
foreach {marker from to side value} [list {{arcs}}] {
  if {$side ne "-"} { set_case_analysis $value [get_ports $side] }
  foreach rf {rise fall} {
    puts "agwire-$marker-$rf"
    report_checks -${rf}_from [get_ports $from] -to [get_ports $to] -unconstrained -format full -fields {slew cap input_pin} -digits 5
  }
  if {$side ne "-"} {
    puts "agwire-$marker-disabled"
    report_disabled_edges
    unset_case_analysis [get_ports $side]
  }
}
{{write}}
puts "agwire-sta-done"
