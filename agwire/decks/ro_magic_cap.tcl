# Magic: C-only extraction of the routed ring (coupling caps kept, no R), to
# cross-check OpenRCX's capacitance of the stage nets.
# Fill, tap and via cells are flattened as they are read: kept as some 25k
# subcells their overlaps take Magic ~5 min and move stage-net totals by up
# to 4 fF against a flat extraction; flattened, the logic cells' nets agree
# with a fully flat run to 0.1 aF, in ~15 s.
drc off
gds flatglob *__fill_*
gds flatglob *__tapvpwrvgnd_*
gds flatglob *__decap_*
gds flatglob VIA_*
gds read {{gds}}
load {{top}}
# A label on each stage net's wire names its node in the netlist.
foreach {name x y layer} {{{labels}}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
select top cell
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o {{out}}
# Each logic cell on its own (its .ext was made above): the capacitance of
# its pins inside the cell, taken off the in-place net totals.
foreach cell {{{cells}}} {
    load $cell
    ext2spice -o $cell.spice
}
puts agwire-magic-done
quit -noprompt
