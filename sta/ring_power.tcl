# Agwire: the ring's power in OpenSTA, on our Liberty and the corner's
# stage-net SPEF.  The ring has no clock (ro.toml: clocks = 0), so its
# activity is set where it is known: every pin on a ring net and the tap's
# output toggles twice per predicted period (set_power_activity -density,
# transitions per time unit of the command units below), duty 0.5; sleep is
# held at the running value by case analysis, so the input-pin power groups
# whose `when` needs sleep high count for nothing.
# agwire.sta.run fails on any warning or error line.
read_liberty {{liberty}}
read_liberty {{tie_lib}}
read_verilog {{verilog}}
link_design {{top}}
set_cmd_units -time ns -capacitance pF
{{parasitics}}
set_case_analysis {{sleep_case}} [get_ports {{sleep}}]
set_load {{out_load_pf}} [get_ports {{out}}]
set_power_activity -pins [get_pins {{{pins}}}] -density {{density}} -duty 0.5
puts "agwire-power"
report_power -digits 9
puts "agwire-sta-done"
