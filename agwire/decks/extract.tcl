# Magic, first of two runs: C-only extraction of one kit cell (no resistance;
# coupling caps kept).  Measured on the six lpflow cells, C-only lands closest
# to the kit's tables for the small ones (arcs.CELLS).  It leaves the .ext,
# the layout as a flat .mag and Magic's um per internal unit for
# agwire.char.lod, which writes sa/sb onto the .ext device lines before
# ext2spice.tcl makes the netlist.
{{read}}
load {{cell}}
select top cell
extract all
writeall force {{cell}}
set f [open {{scale}} w]; puts $f [cif scale out]; close $f
quit -noprompt
