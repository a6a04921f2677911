# OpenROAD: the routed wire of each named net, for agwire.ro.lengths, written
# to {{out}} (not stdout, where OpenROAD's own messages go: every line of the
# file is one of these, and END closes it).
# Lines: DBU n | SEG net layer x1 y1 x2 y2 | VIA net x y bottom top
#        | PIN net inst:pin io layer xl yl xh yh | END
# (database units; a via sits at the point where the decoder stands).
read_db {{odb}}
set blk [ord::get_db_block]
set out [open {{out}} w]
puts $out "DBU [$blk getDefUnits]"
# dbWireDecoder opcodes
array set OP {PATH 0 JUNCTION 1 SHORT 2 VWIRE 3 POINT 4 POINT_EXT 5 VIA 6 TECH_VIA 7 END 12}
foreach name {{{nets}}} {
    set net [$blk findNet $name]
    if {$net eq "NULL"} { error "net $name is not in {{odb}}" }
    set wire [$net getWire]
    if {$wire eq "NULL"} { error "net $name has no routed wire in {{odb}}" }
    set dec [odb::dbWireDecoder]
    $dec begin $wire
    set prev {}
    while {[set op [$dec next]] != $OP(END)} {
        if {$op == $OP(PATH) || $op == $OP(JUNCTION) || $op == $OP(SHORT)} {
            # a new path starts (its first point follows): no segment to it
            set prev {}
        } elseif {$op == $OP(POINT) || $op == $OP(POINT_EXT)} {
            set pt [lrange [$dec getPoint] 0 1]
            set lay [[$dec getLayer] getName]
            if {$prev ne "" && [lindex $prev 0] eq $lay} {
                puts $out "SEG $name $lay [lindex $prev 1] [lindex $prev 2] [lindex $pt 0] [lindex $pt 1]"
            }
            set prev [list $lay {*}$pt]
        } elseif {$op == $OP(VIA) || $op == $OP(TECH_VIA)} {
            set v [expr {$op == $OP(VIA) ? [$dec getVia] : [$dec getTechVia]}]
            set bot [[$v getBottomLayer] getName]
            set top [[$v getTopLayer] getName]
            puts $out "VIA $name [lindex $prev 1] [lindex $prev 2] $bot $top"
            # the path goes on from the via's far side
            set prev [list [[$dec getLayer] getName] [lindex $prev 1] [lindex $prev 2]]
        }
    }
    foreach it [$net getITerms] {
        set pin "[[$it getInst] getName]:[[$it getMTerm] getName]"
        foreach g [$it getGeometries] {
            lassign $g l r
            puts $out "PIN $name $pin [$it getIoType] [$l getName] [$r xMin] [$r yMin] [$r xMax] [$r yMax]"
        }
    }
}
puts $out END
close $out
puts agwire-wires-done
