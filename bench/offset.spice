Column output offset at 16 fF
* ============================================================================
* offset.spice  Output offset at 16 fF, one mismatch sample
* ============================================================================
.include column_tb.inc
.param cs=16f

* With CS equal to CR the pulses cancel on the gate, so the output sits at VC
* and what remains is offset. The hold switch's step on H, taken from just
* before hold opens to the opening of the read window, is part of it.
.param thold={at(holdopen) - 20n}
vthold thold 0 {thold}

.control
save v(out) v(tread) v(vc) v(xcore.h) v(thold) v(topen)
run
let when = v(tread)[0]
meas tran out_read find v(out) at=$&when
meas tran vc_read find v(vc) at=$&when
let before = v(thold)[0]
let after = v(topen)[0]
meas tran h_before find v(xcore.h) at=$&before
meas tran h_after find v(xcore.h) at=$&after
let offset_mv = (out_read - vc_read) * 1000
let hold_step_mv = (h_after - h_before) * 1000
print hold_step_mv
print offset_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
