* Agwire: the closed ring at {{corner}}, from Magic's flat RC extraction of the
* routed layout (every transistor with sa/sb from the layout).  sleep is held
* high while the ring's DC state settles, then released; the period is
* measured by ngspice's own meas over {{periods}} periods at the tap's output,
* after {{skip}} periods of start-up, and VPWR's average current over them.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{body}}

* Supplies: VPWR (KAPWR is joined to it in metal) at the corner's voltage, VGND
* (the substrate's and the p-wells' node through the taps) at 0.
VVPWR VPWR 0 {{vdd}}
VVGND VGND 0 0
Vsleep sleep 0 pwl(0 {{vdd}} {{t_release}} {{vdd}} {{t_released}} 0)
* The probe pad's input on the tap's output.
Cout out 0 {{out_load}}

.control
set rawfmt=binary
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran ring_start WHEN v(out)={{half}} RISE={{first}}
meas tran ring_span TRIG v(out) VAL={{half}} RISE={{first}} TARG v(out) VAL={{half}} RISE={{last}}
meas tran ring_span_n6 TRIG v(n6) VAL={{half}} RISE={{first}} TARG v(n6) VAL={{half}} RISE={{last}}
* VPWR's average current over the same whole periods (its power, times VPWR)
let ring_stop = ring_start + ring_span
meas tran ring_ivpwr AVG i(vvpwr) FROM=$&ring_start TO=$&ring_stop
echo "@@ring ring_start=$&ring_start ring_span=$&ring_span ring_span_n6=$&ring_span_n6 ring_ivpwr=$&ring_ivpwr"
write {{raw}} v(out) v(n6) v(sleep)
quit
.endc
.end
