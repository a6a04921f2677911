# Netgen: the layout (Magic's extraction) against the flow's power-aware
# Verilog, the kit's transistor netlists below the Verilog's cells.  The kit's
# setup ignores fill and tap cells (no devices) on both sides.
set layout [readnet spice {{layout}}]
set source [readnet verilog {{verilog}}]
readnet spice {{cells}} $source
lvs "$layout {{top}}" "$source {{top}}" {{setup}} {{report}} -json
quit
