* Agwire: the ring's lap as an open chain at {{corner}}: the extracted cells
* and the stage nets' R and C read from the lap's SPEF.  Input edge up, then
* down (the library's driver waveform as a PWL); each half settles before the
* next edge.
.lib {{models}} {{process}}
.temp {{temperature}}
.option num_threads=1 reltol={{reltol}}

{{subckts}}

* Supplies: every power pin at the corner's voltage, grounds at 0.
{{supplies}}
* Side inputs: the sleep port at its case value, the tie cell's output.
{{sides}}
Vin {{lap_in}} 0 pwl({{pwl}})

{{cells}}

{{wires}}

* Loads: the out port's, and at lap_out a copy of stage 0 (its input pin is
* the load that stood there in the ring).
{{loads}}

.control
set rawfmt=binary
tran {{tstep}} {{tstop}} 0 {{tmax}}
* Each lap by ngspice's own meas (lap_out crosses once per input edge):
* the figures held against OpenSTA, apart from the per-pin crossings.
meas tran lap_rise TRIG v({{lap_in}}) VAL={{in_rise}} RISE=1 TD={{t_rise}} TARG v({{lap_out}}) VAL={{out_th}} CROSS=1 TD={{t_rise}}
meas tran lap_fall TRIG v({{lap_in}}) VAL={{in_fall}} FALL=1 TD={{t_fall}} TARG v({{lap_out}}) VAL={{out_th}} CROSS=1 TD={{t_fall}}
echo "@@lap lap_rise=$&lap_rise lap_fall=$&lap_fall"
write {{raw}} {{vectors}}
quit
.endc
.end
