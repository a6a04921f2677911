# global_connect skips dont-touch instances (ODB-0383), so the supply pins
# (KAPWR among them) would stay unconnected: lift it for the PDN step;
# POST_PDN_TCL sets it again.
unset_dont_touch [get_cells *]
unset_dont_touch [get_nets *]
