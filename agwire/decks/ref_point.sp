* point {{n}}: slew {{slew}} s, load {{load}} F
echo "@@ref point {{n}}"
alter cref_load = {{load}}
* a: the rising input edge, in a transient from the operating point with the
* input low.
alter @vref_in[pwl] = [ {{pwl_a}} ]
tran {{tmax}} {{tstop_a}} 0 {{tmax}}
* Output level before the input edge and at the window's end: sense and settling.
meas tran p{{n}}_v_start FIND v({{pin}}) AT={{t_rise}}
meas tran p{{n}}_v_mid FIND v({{pin}}) AT={{t_end_a}}
* Delay to the output's rise and fall thresholds (CROSS: either direction),
* and the output transition once between the rise and once between the fall
* slew thresholds, each positive only for an output going that way.
meas tran p{{n}}_a_dr TRIG v({{related}}) VAL={{in_rise}} RISE=1 TD={{t_rise}} TARG v({{pin}}) VAL={{out_rise}} CROSS=1 TD={{t_rise}}
meas tran p{{n}}_a_df TRIG v({{related}}) VAL={{in_rise}} RISE=1 TD={{t_rise}} TARG v({{pin}}) VAL={{out_fall}} CROSS=1 TD={{t_rise}}
meas tran p{{n}}_a_sr TRIG v({{pin}}) VAL={{lo_rise}} CROSS=1 TD={{t_rise}} TARG v({{pin}}) VAL={{hi_rise}} CROSS=1 TD={{t_rise}}
meas tran p{{n}}_a_sf TRIG v({{pin}}) VAL={{hi_fall}} CROSS=1 TD={{t_rise}} TARG v({{pin}}) VAL={{lo_fall}} CROSS=1 TD={{t_rise}}
* The input's own threshold crossing, from the edge's start: where the PWL
* puts it (checked).
meas tran p{{n}}_x_a TRIG AT={{t_rise}} TARG v({{related}}) VAL={{in_rise}} RISE=1 TD={{t_rise}}
* Charge through the input source (into its + terminal) from the edge's start
* to its input threshold, at the time the PWL crosses it,
meas tran p{{n}}_q_a INTEG i(vref_in) FROM={{t_rise}} TO={{t_rise_x}}
* and over the whole edge (the kit's like-for-like pin capacitance).
meas tran p{{n}}_qe_a INTEG i(vref_in) FROM={{t_rise}} TO={{t_rise_end}}
* Charge through every supply source over the edge's window: its energy.
{{energy_a}}
destroy all
* b: the falling input edge, in a transient from the operating point with the
* input high (no earlier edge in either run: the cell settled).
alter @vref_in[pwl] = [ {{pwl_b}} ]
tran {{tmax}} {{tstop_b}} 0 {{tmax}}
meas tran p{{n}}_v_before_b FIND v({{pin}}) AT={{t_fall}}
meas tran p{{n}}_v_end FIND v({{pin}}) AT={{t_end_b}}
meas tran p{{n}}_b_dr TRIG v({{related}}) VAL={{in_fall}} FALL=1 TD={{t_fall}} TARG v({{pin}}) VAL={{out_rise}} CROSS=1 TD={{t_fall}}
meas tran p{{n}}_b_df TRIG v({{related}}) VAL={{in_fall}} FALL=1 TD={{t_fall}} TARG v({{pin}}) VAL={{out_fall}} CROSS=1 TD={{t_fall}}
meas tran p{{n}}_b_sr TRIG v({{pin}}) VAL={{lo_rise}} CROSS=1 TD={{t_fall}} TARG v({{pin}}) VAL={{hi_rise}} CROSS=1 TD={{t_fall}}
meas tran p{{n}}_b_sf TRIG v({{pin}}) VAL={{hi_fall}} CROSS=1 TD={{t_fall}} TARG v({{pin}}) VAL={{lo_fall}} CROSS=1 TD={{t_fall}}
meas tran p{{n}}_x_b TRIG AT={{t_fall}} TARG v({{related}}) VAL={{in_fall}} FALL=1 TD={{t_fall}}
meas tran p{{n}}_q_b INTEG i(vref_in) FROM={{t_fall}} TO={{t_fall_x}}
meas tran p{{n}}_qe_b INTEG i(vref_in) FROM={{t_fall}} TO={{t_fall_end}}
{{energy_b}}
destroy all
