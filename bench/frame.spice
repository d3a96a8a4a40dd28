Whole column over three rows read by the sequencer
* ============================================================================
* frame.spice  Three rows at 16, 11 and 6 fF through the sequencer
* ============================================================================
.include frame_tb.inc
vclk  clksrc  0 pulse(0 {vdd} 0 5n 5n 95n 200n)
vfast fastsrc 0 {fast*vdd}

.param tend={1.0u + 2*(fast > 0.5 ? 20u : 40u) + (fast > 0.5 ? 20u : 40u)}
.tran 5n {tend}

* Each row is read 20 ns before its read window closes, and the highest X
* over VDD is taken across the two row boundaries.
.control
save v(out) v(vdd) v(seq_read) v(seq_sel0) v(xcore.xcds.x)
run
meas tran start0 when v(seq_sel0)=0.9 rise=1
meas tran close0 when v(seq_read)=0.9 fall=1
meas tran close1 when v(seq_read)=0.9 fall=2
meas tran close2 when v(seq_read)=0.9 fall=3
let read0 = close0 - 20n
let read1 = close1 - 20n
let read2 = close2 - 20n
meas tran out_16ff find v(out) at=$&read0
meas tran out_11ff find v(out) at=$&read1
meas tran out_6ff find v(out) at=$&read2
let over = v(xcore.xcds.x) - v(vdd)
meas tran x_over_vdd max over from=$&close0 to=$&close2
let row_us = (close1 - close0) * 1e6
let swing_mv = (out_16ff - out_6ff) * 1000
let x_over_vdd_mv = x_over_vdd * 1000
print row_us
print swing_mv
print x_over_vdd_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
