Column supply current in each mode
* ============================================================================
* current.spice  Column supply current over one row, each mode
* ============================================================================
.include column_tb.inc

* The row driver and bench levels are fed apart, so only the column core and
* its follower draw from vcore.
.control
save v(tread) i(vcore)
alterparam fast=1
reset
run
meas tran fast_avg avg i(vcore) from=1u to=21u
alterparam fast=0
reset
run
meas tran slow_avg avg i(vcore) from=1u to=41u
let fast_ua = tran1.fast_avg * 1e6
let slow_ua = slow_avg * 1e6
print fast_ua
print slow_ua
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
