# Magic, second run: the netlist of the .ext that extract.tcl left and
# agwire.char.lod annotated (its device parameters are copied onto the X lines).
load {{cell}}
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{out}}
quit -noprompt
