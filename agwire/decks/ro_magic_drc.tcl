# Magic: full-rule DRC of the routed ring, read from GDS (a sign-off gate).
# The kit's default style is drc(fast); drc(full) is asked for and written
# out, so the caller can refuse any other.  Every cell is expanded so that
# `drc listall why` walks the whole hierarchy, not the top cell alone.
drc off
gds read {{gds}}
load {{top}}
select top cell
expand
drc style drc(full)
drc euclidean on
drc check
drc catchup
set f [open {{out}} w]
puts $f "style\t[drc list style]"
puts $f "cells\t[llength [cellname list allcells]]"
puts $f "tiles\t[drc list count total]"
foreach {why boxes} [drc listall why] {
  puts $f "rule\t$why\t[llength $boxes]"
}
# Written last: a script that stopped early (Magic exits 0 on a Tcl error)
# leaves no "end".
puts $f "end"
close $f
quit -noprompt
