Column output swing from 16 to 6 fF
* ============================================================================
* swing.spice  Column output swing from 16 to 6 fF
* ============================================================================
.include column_tb.inc

.control
save v(out) v(tread)
run
let when = v(tread)[0]
meas tran out_16ff find v(out) at=$&when
alterparam cs=6f
reset
run
let when = v(tread)[0]
meas tran out_6ff find v(out) at=$&when
let swing_mv = (tran1.out_16ff - out_6ff) * 1000
print swing_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
