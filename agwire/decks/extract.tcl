# Magic: C-only extraction of one kit cell (no resistance; coupling caps kept).
# Measured on the six lpflow cells, C-only lands closest to the kit's tables.
gds read {{gds}}
load {{cell}}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {{out}}
quit -noprompt
