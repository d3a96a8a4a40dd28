Column power per pixel over a frame, with standby between frames
* ============================================================================
* power.spice  Row, wake and standby currents and power per pixel
* ============================================================================
.include frame_tb.inc
.param rate=30

* ----------------------------------------------------------------------------
* Row plan
* ----------------------------------------------------------------------------
* Run rises at once, so rows 0 and 1 follow the first wake. Run falls in row
* 1, and standby follows at its end. The clock stops 2 us into standby,
* where the sequencer needs none, and the standby current is averaged from
* 0.2 to 2 ms after it starts.
.param trun=0.1u
.param trunfall={1u + wake + 1.5*rowtime}
.param clocks={floor((1u + wake + 2*rowtime + 2u) / 200n)}
.param tend={1u + wake + 2*rowtime + 2m}
vclk  clksrc  0 pulse(0 {vdd} 0 5n 5n 95n 200n {clocks})
vfast fastsrc 0 {fast*vdd}

* The frame rate reaches the control block as a node voltage
vrate ratenode 0 {rate}
.tran 5n {tend} 0 20u

.control
save i(vcore) v(seq_read) v(seq_standby) v(vdd) v(ratenode)
run
meas tran wake_start when v(seq_standby)=0.9 fall=1
meas tran read0 when v(seq_read)=0.9 rise=1
meas tran read1 when v(seq_read)=0.9 rise=2
meas tran sleep_start when v(seq_standby)=0.9 rise=2
let row_s = read1 - read0
let row_start = read0 - 0.3 * row_s
let sleep_from = sleep_start + 200u
let sleep_to = sleep_start + 2m
meas tran row_a avg i(vcore) from=$&read0 to=$&read1
meas tran wake_a avg i(vcore) from=$&wake_start to=$&row_start
meas tran standby_a avg i(vcore) from=$&sleep_from to=$&sleep_to
let wake_s = row_start - wake_start
let row_us = row_s * 1e6
let wake_us = wake_s * 1e6
let row_ua = row_a * 1e6
let wake_ua = wake_a * 1e6
let standby_ua = standby_a * 1e6

* energy per frame, one column of 240 pixels
let busy_s = 240 * row_s + wake_s
let charge = row_a * 240 * row_s + wake_a * wake_s
let supply = v(vdd)[0]
let framerate = v(ratenode)[0]
let nw_30hz = 1e9 * supply * (charge + standby_a * (1 / 30 - busy_s)) * 30 / 240
let nw_60hz = 1e9 * supply * (charge + standby_a * (1 / 60 - busy_s)) * 60 / 240
let nw_per_pixel = 1e9 * supply * (charge + standby_a * (1 / framerate - busy_s)) * framerate / 240
print row_us wake_us
print row_ua wake_ua standby_ua
print nw_30hz nw_60hz
print nw_per_pixel
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
