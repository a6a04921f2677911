# agwire_ro: SDC written by agwire.ro.design from ro.toml.
# No clock (clocks = 0): the ring runs free; its lap is timed
# as an open chain by the STA scripts.
set_case_analysis 0 [get_ports sleep]
set_load 0.01 [get_ports out]
set_max_transition 1.5 [current_design]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
