Whole column over three rows read by the sequencer
* ============================================================================
* frame.spice  Three rows at 16, 11 and 6 fF through the sequencer
* ============================================================================
.include frame_tb.inc
* The clock is a sine, because a pulse's edges would put a breakpoint every
* 100 ns into the whole transient. Its rising crossings fall 50 ns after each
* multiple of 200 ns, and each edge reaches the sequencer at the first time
* point past the crossing, so the phases move by up to one largest step.
vclk  clksrc  0 sin({vdd/2} {vdd/2} 5meg 0 0 -90)
vfast fastsrc 0 {fast*vdd}

.param tend={1.0u + wake + 3*rowtime}
* A largest step of 40 ns moves the swing by under 0.02 mV.
.tran 5n {tend} 0 40n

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
