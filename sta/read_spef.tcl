# Read a SPEF written by agwire.spef into OpenSTA (the writer's check).
# agwire.sta.run fails the run on any warning/error line or a missing sentinel.
read_liberty {{lib}}
read_verilog {{verilog}}
link_design {{top}}
read_spef {{spef}}
report_parasitic_annotation
report_net -digits 6 {{net}}
puts agwire-sta-done
