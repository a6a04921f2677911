# Keep every instance and signal net of the ring as the netlist has them: the
# flow's resizer, buffering and repair steps must not touch a stage.  (Supply
# nets stay touchable: global_connect skips dont-touch ones, ODB-0379.)
set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {POWER GROUND}} { $net setDoNotTouch 1 }
}
