# Magic, first of two runs: the routed ring flattened and extracted with every
# wire's resistance (extresist) for the closed-ring run in ngspice.
# Fill, tap, decap and via cells are flattened as they are read (15 s where a
# hierarchical read takes minutes, agwire/decks/ro_magic_cap.tcl).  The ring is
# then flattened without its cells' pin labels (kept, ext2spice would merge
# every label of a net into one node and short a routed wire between its
# pins), and one label per net names its node: at its driver's pin, on the
# supplies at a cell's supply pin.
drc off
gds flatglob *__fill_*
gds flatglob *__tapvpwrvgnd_*
gds flatglob *__decap_*
gds flatglob VIA_*
gds read {{gds}}
load {{top}}
flatten -nolabels {{flat}}
load {{flat}}
foreach {name x y layer} {{{labels}}} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
select top cell
# No resistance on the supplies (ideal sources in the deck), nor in the wells
# and substrate (as the cells' own RC extraction, extract_rc.tcl): one run
# that resists the substrate makes some 432,000 resistors.
extresist all
{{ignore}}
extract do resistance
extract all
writeall force {{flat}}
set f [open {{scale}} w]; puts $f [cif scale out]; close $f
puts agwire-extract-done
quit -noprompt
