* Agwire waveform check: {{what}}
* Each source is one index_1 row of a normalized_driver_waveform, rising then
* falling, exactly the PWL the characterisation deck is given (Drive.points);
* ngspice's own meas times it at the Liberty file's slew thresholds.  No
* device: the PWL corners are the run's breakpoints, so meas reads the
* source's own corners and only printing and interpolation remain.
.option num_threads=1
{{sources}}
.tran {{tstep}} {{tstop}}
.end
