# OpenROAD-flow-scripts configuration of the reference ring oscillator.
# Run with `make ro` from the repository root (build/ro/, ignored by git).
export DESIGN_NAME     = agwire_ro
export DESIGN_NICKNAME = agwire_ro
export PLATFORM        = sky130hd

RO_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# The netlist is taken as written (agwire.ro.design, from the spec): no
# synthesis, no resizing, no buffering of the ring or its ports.
export SYNTH_NETLIST_FILES = $(RO_DIR)agwire_ro.v
export SDC_FILE            = $(RO_DIR)agwire_ro.sdc

# A square ring: the core is a little larger than the ring (place.tcl), and
# at least 40 um, which the platform's PDN needs.
export DIE_AREA  = 0 0 420 420
export CORE_AREA = 10.12 10.88 409.86 408.32

# Our own PDN: the nets carry the cells' pin names (VPWR/VGND), and KAPWR
# joins VPWR logically; kapwr_bridge.tcl draws the metal.
export PDN_TCL            = $(RO_DIR)pdn.tcl
export PWR_NETS_VOLTAGES  = VPWR 1.8
export GND_NETS_VOLTAGES  = VGND 0.0

export PRE_FLOORPLAN_TCL     = $(RO_DIR)dont_touch.tcl
export PRE_PDN_TCL           = $(RO_DIR)touch_lift.tcl
export POST_PDN_TCL          = $(RO_DIR)dont_touch.tcl
export POST_GLOBAL_PLACE_TCL = $(RO_DIR)place.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(RO_DIR)kapwr_bridge.tcl

export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export ENABLE_DPO             = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PLACE_DENSITY          = 0.60
