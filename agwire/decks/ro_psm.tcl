# OpenROAD: the power grid check of the routed ring, and a count of its KAPWR
# bridges (ro/kapwr_bridge.tcl): a bridge is a met1 VPWR special box lying
# within a kapwr cell's width and overlapping its row.
read_db {{odb}}
set block [ord::get_db_block]
set vpwr [$block findNet VPWR]
set n 0
foreach inst [$block getInsts] {
  set kap [[$inst getMaster] findMTerm KAPWR]
  if {$kap eq "NULL" || $kap eq ""} { continue }
  set ib [$inst getBBox]
  foreach sw [$vpwr getSWires] {
    foreach box [$sw getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "met1"} { continue }
      if {[$box xMin] >= [$ib xMin] && [$box xMax] <= [$ib xMax]
          && [$box yMin] < [$ib yMax] && [$box yMax] > [$ib yMin]} {
        puts "bridge [$inst getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        incr n
      }
    }
  }
}
puts "bridges $n"
if {[catch {check_power_grid -net VPWR} err]} {
  puts "check failed: $err"
} else {
  puts "check passed"
}
