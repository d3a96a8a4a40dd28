Column output error from a VDD step between the samples
* ============================================================================
* supply_step.spice  Output error from a 50 mV VDD step
* ============================================================================
.include column_tb.inc
.param cs=6f

* The error is the difference of two runs whose time points differ, and it
* moved by 0.02 mV at tt with a largest step of 10 to 40 ns, so it stays 5 ns.
.param tmax=5n

.control
save v(out) v(tread) v(vdd)
run
let when = v(tread)[0]
meas tran out_flat find v(out) at=$&when
alterparam stepon=1
reset
run
let when = v(tread)[0]
meas tran out_step find v(out) at=$&when
meas tran vdd_after find v(vdd) at=$&when
let error_mv = abs(out_step - tran1.out_flat) * 1000
print vdd_after error_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
