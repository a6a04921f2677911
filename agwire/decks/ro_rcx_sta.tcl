# OpenSTA reads one of our ring SPEF files against the ring netlist: our
# merged Liberty for the lpflow cells, the kit's for the tie cell.
# agwire.sta.run fails the run on any warning/error line or a missing sentinel.
read_liberty {{lib}}
read_liberty {{kit_lib}}
read_verilog {{verilog}}
link_design {{top}}
read_spef {{spef}}
puts agwire-annotation
report_parasitic_annotation -report_unannotated
foreach net {{{nets}}} {
    puts "agwire-net $net"
    report_net -digits 6 $net
}
puts agwire-sta-done
