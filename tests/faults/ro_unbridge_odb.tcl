# deliberate test bug: a COPY of the routed ring's database without its KAPWR
# bridges, for the power grid test (tests/test_ro_signoff.py) to catch.  A
# bridge is a met1 VPWR special box lying within a kapwr cell's width and
# overlapping its row (ro/kapwr_bridge.tcl draws one per instance).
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
        odb::dbSBox_destroy $box
        incr n
      }
    }
  }
}
write_db {{dst}}
puts "bridges $n"
