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
# OpenRCX's neighbour search along a track loses a power rail for the rest
# of a signal wire once another box of the same net overlaps that rail: the
# KAPWR bridge over the VPWR rail beside s6 hid the rail from n6's 137 um of
# met1 (n6 13.2 fF with it, 20.8 fF without; Magic 21.6 fF).  So each special
# box that overlaps a rail or strap of its net on its layer (a box at least
# {{rail_min_dbu}} database units long) is cut to the part outside it, or
# dropped when inside it: the metal's union is unchanged.  (In memory only;
# the database file is not written.)
proc clip_overlaps {blk} {
    set cuts {}
    foreach net [$blk getNets] {
        set boxes {}
        array unset rails
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {[$b isVia]} continue
                lappend boxes [list $sw $b]
                if {max([$b getDX], [$b getDY]) >= {{rail_min_dbu}}} {
                    lappend rails([[$b getTechLayer] getName]) $b
                }
            }
        }
        foreach sb $boxes {
            lassign $sb sw b
            set lname [[$b getTechLayer] getName]
            if {![info exists rails($lname)]} continue
            lassign [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] x0 y0 x1 y1
            foreach r $rails($lname) {
                if {$r eq $b} continue
                lassign [list [$r xMin] [$r yMin] [$r xMax] [$r yMax]] a0 b0 a1 b1
                if {$x0 >= $x1 || $y0 >= $y1 || $x0 >= $a1 || $x1 <= $a0 || $y0 >= $b1 || $y1 <= $b0} continue
                if {$x0 >= $a0 && $x1 <= $a1 && $y0 >= $b0 && $y1 <= $b1} {
                    set new {}
                } elseif {$x0 >= $a0 && $x1 <= $a1 && ($y0 >= $b0) != ($y1 <= $b1)} {
                    set new [expr {$y0 >= $b0 ? [list $x0 $b1 $x1 $y1] : [list $x0 $y0 $x1 $b0]}]
                } elseif {$y0 >= $b0 && $y1 <= $b1 && ($x0 >= $a0) != ($x1 <= $a1)} {
                    set new [expr {$x0 >= $a0 ? [list $a1 $y0 $x1 $y1] : [list $x0 $y0 $a0 $y1]}]
                } else {
                    continue
                }
                lappend cuts [list $sw $b $new]
                break
            }
        }
    }
    foreach c $cuts {
        lassign $c sw b new
        set layer [$b getTechLayer]
        set shape [$b getWireShapeType]
        odb::dbSBox_destroy $b
        if {$new ne ""} { odb::dbSBox_create $sw $layer {*}$new $shape }
    }
    return [llength $cuts]
}
puts "agwire-rcx: [clip_overlaps [ord::get_db_block]] overlapping special boxes cut"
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
