# Fixed placement of the ring: the seven stages on the perimeter of a square,
# centred in the core, one after another counterclockwise from the middle of
# the bottom side.  Adjacent stages are on the same or adjacent sides, so the
# Manhattan length of each stage net is the perimeter arc between its cells.
# RING_ARCS_UM gives those arcs, net n0 first; n0 is short because its driver
# (isobufsrc_1) has the smallest max_capacitance.  The router adds pin access
# and detours; reports/ro_layout.md gives the routed lengths.
# Detailed placement then only legalises (snaps to rows and clears taps).
set ring_arcs {120 200 200 200 200 200 200}
set tap_before_s0 14.0 ;# the tap sits on n6 just before s0
set tie_inward 8.0     ;# the tie cell sits inside the ring beside s4


proc ring_point {s side cx cy} {
  # Counterclockwise from the middle of the bottom side.
  set h [expr {$side / 2.0}]
  set walk [list [list 1 0 $h] [list 0 1 $side] [list -1 0 $side] [list 0 -1 $side] [list 1 0 $h]]
  set x $cx
  set y [expr {$cy - $h}]
  foreach leg $walk {
    lassign $leg dx dy len
    set d [expr {min($s, $len)}]
    set x [expr {$x + $dx * $d}]
    set y [expr {$y + $dy * $d}]
    set s [expr {$s - $d}]
    if {$s <= 0} { break }
  }
  return [list $x $y]
}

proc place_at {name x y} {
  set inst [[ord::get_db_block] findInst $name]
  set m [$inst getMaster]
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  set w [expr {[$m getWidth] / double($dbu)}]
  set h [expr {[$m getHeight] / double($dbu)}]
  place_inst -name $name -location [list [expr {$x - $w / 2}] [expr {$y - $h / 2}]] \
    -orientation R0 -status PLACED
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cx [expr {([$core xMin] + [$core xMax]) / 2.0 / $dbu}]
set cy [expr {([$core yMin] + [$core yMax]) / 2.0 / $dbu}]
set perimeter [tcl::mathop::+ {*}$ring_arcs]
set side [expr {$perimeter / 4.0}]

set s 0.0
set k 0
foreach arc $ring_arcs {
  lassign [ring_point $s $side $cx $cy] x y
  place_at s$k $x $y
  if {$k == 4} {
    # inward: toward the centre along the larger offset
    set tx [expr {$x + ($cx - $x) / max(abs($cx - $x), abs($cy - $y), 1e-9) * $tie_inward}]
    set ty [expr {$y + ($cy - $y) / max(abs($cx - $x), abs($cy - $y), 1e-9) * $tie_inward}]
    place_at tie $tx $ty
  }
  set s [expr {$s + $arc}]
  incr k
}
lassign [ring_point [expr {$perimeter - $tap_before_s0}] $side $cx $cy] x y
place_at tap $x $y
