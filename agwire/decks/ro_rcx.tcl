# OpenRCX on the routed ring: every wire shape its own resistor (-max_res 0)
# and every via its own (-no_merge_via_res), so each SPEF resistor has one
# layer.  Coupling caps stay as OpenRCX finds them; agwire.ro.rcx grounds them.
read_db {{odb}}
# One cut's resistance from the kit (the database carries the platform's
# set_layer_rc values, which are not the kit's); OpenRCX reads it per via.
set tech [ord::get_db_tech]
foreach {cut ohm} {{{via_ohms}}} {
    set l [$tech findLayer $cut]
    if {$l eq "NULL" || [$l getType] ne "CUT"} { error "no cut layer $cut in {{odb}}" }
    $l setResistance $ohm
}
define_process_corner -ext_model_index 0 {{rc}}
extract_parasitics -ext_model_file {{rules}} -max_res 0 -no_merge_via_res
write_spef -nets {{{nets}}} {{spef}}
# Each resistor: its two nodes as write_spef names them, its layer (the
# wire shape's routing layer, or the via's cut layer) and its value.
set blk [ord::get_db_block]
set f [open {{layers}} w]
proc node {net cn} {
    if {[$cn isITerm]} {
        set it [$cn getITerm]
        return "[[$it getInst] getName]:[[$it getMTerm] getName]"
    }
    if {[$cn isBTerm]} { return [[$cn getBTerm] getName] }
    return "[$net getName]:[$cn getNode]"
}
foreach name {{{nets}}} {
    set net [$blk findNet $name]
    set wire [$net getWire]
    foreach r [$net getRSegs] {
        set sh [$wire getShape [$r getShapeId]]
        if {[$sh isVia]} {
            set v [expr {[$sh getTechVia] ne "NULL" ? [$sh getTechVia] : [$sh getBlockVia]}]
            set lay ""
            foreach b [$v getBoxes] {
                set bl [$b getTechLayer]
                if {$bl ne "NULL" && [$bl getType] eq "CUT"} { set lay [$bl getName] }
            }
        } else {
            set lay [[$sh getTechLayer] getName]
        }
        puts $f "RES $name [node $net [$r getSourceCapNode]] [node $net [$r getTargetCapNode]] $lay [$r getResistance 0]"
    }
}
close $f
puts agwire-rcx-done
