Column output offset at 16 fF
* ============================================================================
* offset.spice  Output offset at 16 fF, one mismatch sample
* ============================================================================
.include column_tb.inc
.param cs=16f

* With CS equal to CR the pulses cancel on the gate, so the output sits at VC
* and what remains is offset.
.control
save v(out) v(tread) v(vc)
run
let when = v(tread)[0]
meas tran out_read find v(out) at=$&when
meas tran vc_read find v(vc) at=$&when
let offset_mv = (out_read - vc_read) * 1000
print offset_mv
.endc
.end
