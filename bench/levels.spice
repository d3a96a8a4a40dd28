Column node levels at 16 and 6 fF
* ============================================================================
* levels.spice  Gate, column and hold levels at 16 and 6 fF
* ============================================================================
.include column_tb.inc

* The gate is read just before the clamp opens (after the reset's release
* step) and at the end of the row. The column is read at the end of the row.
* The drift rates of the gate and the hold node are taken over the read
* window, where only leakage moves them.
.param tclamp={t0 + 1.95u*tscale}
.param tearly={t0 + 5u*tscale}
vtclamp tclamp 0 {tclamp}
vtearly tearly 0 {tearly}

.control
save v(out) v(bol) v(col) v(xcore.h) v(tread) v(tclamp) v(tearly)
run
let when = v(tread)[0]
let before = v(tclamp)[0]
meas tran gate_released_16 find v(bol) at=$&before
meas tran gate_read_16 find v(bol) at=$&when
meas tran column_read_16 find v(col) at=$&when
meas tran hold_read_16 find v(xcore.h) at=$&when
let early = v(tearly)[0]
meas tran gate_early_16 find v(bol) at=$&early
meas tran hold_early_16 find v(xcore.h) at=$&early
let gate_drift_16_mv_per_us = (gate_read_16 - gate_early_16) / (when - early) * 1e-3
let hold_drift_16_mv_per_us = (hold_read_16 - hold_early_16) / (when - early) * 1e-3
print gate_drift_16_mv_per_us
print hold_drift_16_mv_per_us
alterparam cs=6f
reset
run
let when = v(tread)[0]
let before = v(tclamp)[0]
meas tran gate_released_6 find v(bol) at=$&before
meas tran gate_read_6 find v(bol) at=$&when
meas tran column_read_6 find v(col) at=$&when
meas tran hold_read_6 find v(xcore.h) at=$&when
let early = v(tearly)[0]
meas tran gate_early_6 find v(bol) at=$&early
meas tran hold_early_6 find v(xcore.h) at=$&early
let gate_drift_6_mv_per_us = (gate_read_6 - gate_early_6) / (when - early) * 1e-3
let hold_drift_6_mv_per_us = (hold_read_6 - hold_early_6) / (when - early) * 1e-3
print gate_drift_6_mv_per_us
print hold_drift_6_mv_per_us
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
