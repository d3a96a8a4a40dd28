Shorted and open bolometer in the first of three rows
* ============================================================================
* out_of_range.spice  Shorted and open bolometer, and the row after it
* ============================================================================
.include ../cir/pixel.spice
.include ../cir/rowdrv.spice
.include ../cir/column.spice
.include array.inc

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param vdd=1.8 vpulse=1.2 fast=1 rowcs=11f
.include references.inc
.param wake=20u
.param tend={1.0u + wake + 2*(fast > 0.5 ? 20u : 40u) + 2u}

vsup  vdd    0 {vdd}
vcore vdd    vddcore 0

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.inc
vclk  clksrc  0 pulse(0 {vdd} 0 5n 5n 95n 200n)
vrstn rstnsrc 0 pwl(0 0 0.5u 0 0.505u {vdd})
vrun  runsrc  0 {vdd}
vfast fastsrc 0 {fast*vdd}
rclk  clksrc  clk      1k
rrstn rstnsrc rst_n    1k
rfast fastsrc fast_pin 1k
rrun  runsrc  run      1k

* ----------------------------------------------------------------------------
* Two rows of one column, with their drivers
* ----------------------------------------------------------------------------
* Row 0 holds the pixel under test, row 1 a normal 11 fF pixel.
.subckt testrows rst0in sel0in pulse0in rst1in sel1in pulse1in col vdd vpulse vr cs0=16f
xdrv0 rst0in sel0in pulse0in rst0 sel0 va0 vb0 vdd vpulse 0 rowdrv
xdrv1 rst1in sel1in pulse1in rst1 sel1 va1 vb1 vdd vpulse 0 rowdrv
xrow0 rst0 sel0 va0 vb0 vr rowload cs={rowcs}
xrow1 rst1 sel1 va1 vb1 vr rowload cs={rowcs}
xpix0 col bol0 va0 vb0 rst0 sel0 vr 0 pixel
xpix1 col bol1 va1 vb1 rst1 sel1 vr 0 pixel
cbol0 bol0 va0 {cs0}
cbol1 bol1 va1 11f
xcol  col vpulse vdd vr columnload idle=238
.ends testrows

* Three columns share the sequencer, each with its own bias reference: a
* normal pixel, a shorted bolometer (30 fF) and an open one. The cores stand
* at the top level, where their inner nets can be probed.
xireffn irefn seq_standby irefsource
xireffs irefs seq_standby irefsource
xireffo irefo seq_standby irefsource
xnormal seq_rst0 seq_sel0 seq_pulse0 seq_rst1 seq_sel1 seq_pulse1 coln vdd vpulse vr testrows cs0=16f
xshort  seq_rst0 seq_sel0 seq_pulse0 seq_rst1 seq_sel1 seq_pulse1 cols vdd vpulse vr testrows cs0=30f
xopen   seq_rst0 seq_sel0 seq_pulse0 seq_rst1 seq_sel1 seq_pulse1 colo vdd vpulse vr testrows cs0=0
xcoren  coln outn vc irefn seq_row_fast seq_standby seq_bypass seq_clamp seq_hold vddcore 0 column
xcores  cols outs vc irefs seq_row_fast seq_standby seq_bypass seq_clamp seq_hold vddcore 0 column
xcoreo  colo outo vc irefo seq_row_fast seq_standby seq_bypass seq_clamp seq_hold vddcore 0 column
xloadn  outn 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloads  outs 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xloado  outo 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.tran 5n {tend}

* Each row is read 20 ns before its read window closes. The extremes cover
* the gate, the column, the switch and hold nodes and the follower's drain.
.control
save v(outn) v(outs) v(outo) v(vdd) v(seq_read)
+    v(xshort.bol0) v(xopen.bol0) v(cols) v(colo)
+    v(xcores.xcds.x) v(xcoreo.xcds.x) v(xcores.h) v(xcoreo.h)
+    v(xshort.xpix0.drain) v(xopen.xpix0.drain)
run
meas tran close0 when v(seq_read)=0.9 fall=1
meas tran close1 when v(seq_read)=0.9 fall=2
let read0 = close0 - 20n
let read1 = close1 - 20n
let vdd_now = v(vdd)[0]
meas tran normal_row0 find v(outn) at=$&read0
meas tran normal_row1 find v(outn) at=$&read1
meas tran short_row0 find v(outs) at=$&read0
meas tran short_row1 find v(outs) at=$&read1
meas tran open_row0 find v(outo) at=$&read0
meas tran open_row1 find v(outo) at=$&read1
let short_next_error_mv = abs(short_row1 - normal_row1) * 1000
let open_next_error_mv = abs(open_row1 - normal_row1) * 1000

meas tran short_gate_low min v(xshort.bol0)
meas tran short_gate_high max v(xshort.bol0)
meas tran open_gate_low min v(xopen.bol0)
meas tran open_gate_high max v(xopen.bol0)
let high = max(max(vecmax(v(cols)), vecmax(v(colo))), max(vecmax(v(xcores.xcds.x)), vecmax(v(xcoreo.xcds.x))))
let high = max(high, max(vecmax(v(xcores.h)), vecmax(v(xcoreo.h))))
let low = min(min(vecmin(v(xcores.xcds.x)), vecmin(v(xcoreo.xcds.x))), min(vecmin(v(xcores.h)), vecmin(v(xcoreo.h))))
let low = min(low, min(vecmin(v(xshort.xpix0.drain)), vecmin(v(xopen.xpix0.drain))))
let low = min(low, min(short_gate_low, open_gate_low))
let highest_over_vdd_mv = (high - vdd_now) * 1000
let lowest_v = low
let above_vdd_mv = max(0, highest_over_vdd_mv)
let below_ground_mv = max(0, -low * 1000)
print normal_row0 short_row0 open_row0 normal_row1 short_row1 open_row1
print short_next_error_mv open_next_error_mv
print highest_over_vdd_mv lowest_v
print above_vdd_mv below_ground_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
