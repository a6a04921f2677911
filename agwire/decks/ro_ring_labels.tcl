# OpenROAD: a point on one pin of each given net, for the labels that name the
# ring's nodes in Magic's flat extraction (agwire.ro.ring).
# Lines: LABEL net layer x y (database units; the centre of the pin's first shape).
read_db {{odb}}
set blk [ord::get_db_block]
puts "DBU [$blk getDefUnits]"
foreach {net inst pin} {{{pins}}} {
    set i [$blk findInst $inst]
    if {$i eq "NULL"} { error "instance $inst is not in {{odb}}" }
    set it [$i findITerm $pin]
    if {$it eq "NULL"} { error "$inst has no pin $pin" }
    set g [lindex [$it getGeometries] 0]
    if {$g eq ""} { error "$inst/$pin has no shape" }
    lassign $g l r
    puts "LABEL $net [$l getName] [expr {([$r xMin] + [$r xMax]) / 2}] [expr {([$r yMin] + [$r yMax]) / 2}]"
}
puts agwire-labels-done
