# Magic: connectivity-only extraction of the routed ring, for LVS.
# No capacitance, resistance or coupling (extract no all): LVS reads none of
# them, and coupling over some 21k fill cells takes minutes instead of seconds.
drc off
gds read {{gds}}
load {{top}}
select top cell
extract path {{work}}
extract no all
extract all
ext2spice lvs
ext2spice -o {{out}}
quit -noprompt
