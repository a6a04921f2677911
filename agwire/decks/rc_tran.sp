* {{title}}
* agwire wire deck: linear RC networks driven by PWL sources, only probed
* nodes saved.  Filled by agwire/wire/sim.py; element lines come from
* rc_res.sp, rc_cap.sp, rc_pwl.sp, rc_save.sp, rc_twopole.sp, accuracy
* options from rc_opts_tight.sp or rc_opts_default.sp.  SI units throughout.
{{netlist}}
{{options}}
.control
set filetype=binary
tran {{tran}}
write {{raw}}
quit
.endc
.end
