* w{{n}}: {{label}}
Vw{{n}} w{{n}} 0 pwl({{pwl}})
Rw{{n}} w{{n}} 0 1k
.meas tran w{{n}}_r TRIG v(w{{n}}) VAL={{lo_rise}} RISE=1 TARG v(w{{n}}) VAL={{hi_rise}} RISE=1
.meas tran w{{n}}_f TRIG v(w{{n}}) VAL={{hi_fall}} FALL=1 TARG v(w{{n}}) VAL={{lo_fall}} FALL=1
