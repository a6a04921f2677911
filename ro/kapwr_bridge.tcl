# KAPWR bridges.  A kapwr cell's KAPWR pin is a met1 strip 0.14 um below the
# VPWR rail; pdn.tcl joins them logically, but neither pdngen nor the router
# draws the metal.  Close the gap with a met1 special wire on VPWR over each
# strip and the gap, abutting the rail (without it LVS sees KAPWR open).

# A master box placed with the instance: row orientations only (R0, MX, MY, R180).
proc placed_box {inst box} {
  set bb [$inst getBBox]
  set m [$inst getMaster]
  set w [$m getWidth]
  set h [$m getHeight]
  set x0 [$box xMin]; set x1 [$box xMax]; set y0 [$box yMin]; set y1 [$box yMax]
  switch -- [$inst getOrient] {
    R0   { }
    MX   { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1 }
    MY   { lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
    R180 { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1
           lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
    default { error "kapwr_bridge: [$inst getName] has orientation [$inst getOrient]" }
  }
  return [list [expr {[$bb xMin] + $x0}] [expr {[$bb yMin] + $y0}] \
               [expr {[$bb xMin] + $x1}] [expr {[$bb yMin] + $y1}]]
}

proc met1_boxes {mterm} {
  set out {}
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] eq "met1"} { lappend out $box }
    }
  }
  return $out
}

set block [ord::get_db_block]
set swire [lindex [[$block findNet VPWR] getSWires] 0]
set met1 [[ord::get_db_tech] findLayer met1]
set n 0
foreach inst [$block getInsts] {
  set kap [[$inst getMaster] findMTerm KAPWR]
  if {$kap eq "NULL" || $kap eq ""} { continue }
  # The strip is KAPWR's widest met1 box; the rail is VPWR's met1 box.
  set strip [lindex [lsort -command {apply {{a b} {expr {[$b getDX] - [$a getDX]}}}} [met1_boxes $kap]] 0]
  set rail [lindex [met1_boxes [[$inst getMaster] findMTerm VPWR]] 0]
  lassign [placed_box $inst $strip] sx0 sy0 sx1 sy1
  lassign [placed_box $inst $rail] rx0 ry0 rx1 ry1
  # Strip and gap only, abutting the rail: a box overlapping the rail makes
  # OpenRCX lose that rail as a neighbour of a signal wire beside it.
  if {$sy1 <= $ry0} {
    odb::dbSBox_create $swire $met1 $sx0 $sy0 $sx1 $ry0 "FOLLOWPIN"
  } else {
    odb::dbSBox_create $swire $met1 $sx0 $ry1 $sx1 $sy1 "FOLLOWPIN"
  }
  incr n
}
puts "kapwr_bridge: $n KAPWR strips joined to VPWR"
