# After the flow: the power-aware netlist that LVS compares the layout with.
read_db $::env(RO_ODB)
write_verilog -include_pwr_gnd $::env(RO_PWR_V)
