# Magic, first of two runs: RC extraction of one kit cell: the resistor network
# of every net (extresist) with the same per-net capacitance as the C-only deck
# extract.tcl (the repair is in ext2spice_rc.tcl).  Like extract.tcl it leaves
# the layout and the scale for agwire.char.lod.
# On lpflow_isobufsrc_8 this closes most of the C-only gap to the kit's tables
# (the missing R is in the wide output stage); on isobufsrc_1 it widens it.
{{read}}
load {{cell}}
select top cell
# Every net, not only those extresist's tolerance flags: the internal gate net
# (a_*#) that drives all the output fingers is not a port.
extresist all
# No resistance in the wells (VPB n-well, VNB p-substrate): their networks
# hang the junction caps behind kilo-ohms (time constants to 2 ns), which
# parasitic extraction for characterisation leaves out; on isobufsrc_8 the
# A->X fall_transition median error goes from 15.7 % to 5.4 % without them.
extresist ignore VPB
extresist ignore VNB
# extresist inside "extract all" (this Magic): no ext2sim / .sim step needed.
extract do resistance
extract all
writeall force {{cell}}
set f [open {{scale}} w]; puts $f [cif scale out]; close $f
quit -noprompt
