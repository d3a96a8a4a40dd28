Column output in the first row after a full standby between frames
* ============================================================================
* wake.spice  First row after a 28.5 ms standby against a settled row
* ============================================================================
.include frame_tb.inc
.param cs0=6f cs1=6f cs2=6f
.param sleeptime=28.5m tmax=20u

* ----------------------------------------------------------------------------
* Row plan
* ----------------------------------------------------------------------------
* Rows 0 and 1 follow the first wake, run falls in row 1, and standby starts
* at its end. A 30 Hz frame of fast rows leaves 28.5 ms of standby. The
* clock stops 2 us into standby and starts again 2 us before run rises, and
* row 2 is then the first row after standby.
.param tsleep={1u + wake + 2*rowtime}
.param trunfall={tsleep - 0.5*rowtime}
.param trunrise={tsleep + sleeptime}
.param awake={floor((tsleep + 2u) / 200n)}
.param restart={floor((trunrise - 2u) / 200n) * 200n}
.param tend={trunrise + 1u + wake + rowtime}
vclk0 clksrc clka pulse(0 {vdd} 0 5n 5n 95n 200n {awake})
vclka clka   0    pulse(0 {vdd} {restart} 5n 5n 95n 200n)
vfast fastsrc 0 {fast*vdd}
.tran 5n {tend} 0 {tmax}

* ----------------------------------------------------------------------------
* Error
* ----------------------------------------------------------------------------
* Every pixel sits at 6 fF, so the first row after standby should read as
* row 1, the last before it.
.control
save v(out) v(seq_read) v(seq_standby)
run
meas tran sleep_start when v(seq_standby)=0.9 rise=2
meas tran sleep_end when v(seq_standby)=0.9 fall=2
meas tran close_before when v(seq_read)=0.9 fall=2
meas tran close_after when v(seq_read)=0.9 fall=3
let late_before = close_before - 20n
let late_after = close_after - 20n
meas tran out_before find v(out) at=$&late_before
meas tran out_after find v(out) at=$&late_after
let standby_ms = (sleep_end - sleep_start) * 1e3
let error_mv = abs(out_after - out_before) * 1000
print standby_ms
print error_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
