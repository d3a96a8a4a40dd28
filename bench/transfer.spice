Column output level at the read time for one bolometer value
* ============================================================================
* transfer.spice  Output level at the read time for one CS
* ============================================================================
.include column_tb.inc

* The rest of the row carries the same CS, as in the swing bench.
.control
save v(out) v(tread)
run
let when = v(tread)[0]
meas tran out_v find v(out) at=$&when
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
