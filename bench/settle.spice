Column output settling against a row with doubled intervals
* ============================================================================
* settle.spice  Output settling against a row of doubled intervals
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_tb.inc
.param cs=6f

* The reference row doubles every interval, so a drift that grows with time
* (gate leakage, hold droop) counts once and any settling residue in full.
.control
save v(out) v(tread)
run
let when = v(tread)[0]
meas tran out_row find v(out) at=$&when
alterparam stretch=2
reset
run
let when = v(tread)[0]
meas tran out_long find v(out) at=$&when
let error_mv = abs(tran1.out_row - out_long) * 1000
print error_mv
.endc
.end
