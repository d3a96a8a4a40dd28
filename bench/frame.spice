Whole column over three rows read by the sequencer
* ============================================================================
* frame.spice  Three rows at 16, 11 and 6 fF through the sequencer
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cir/pixel.spice
.include ../cir/rowdrv.spice
.include ../cir/column.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param vdd=1.8 vpulse=1.2 fast=1
.include references.inc
.param rowtime={fast > 0.5 ? 20u : 40u}
.param tscale={fast > 0.5 ? 1 : 2}
.param tend={1.0u + 2*rowtime + 19.4u*tscale}

* ----------------------------------------------------------------------------
* Supplies, bench levels and timing references
* ----------------------------------------------------------------------------
vsup  vdd    0 {vdd}
vcore vdd    vddcore 0
vscale scale 0 {tscale}

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.inc

* Clock edges sit on multiples of 200 ns, away from the reset release.
vclk  clksrc  0 pulse(0 {vdd} 0 5n 5n 95n 200n)
vrstn rstnsrc 0 pwl(0 0 0.5u 0 0.505u {vdd})
vfast fastsrc 0 {fast*vdd}
vrun  runsrc  0 {vdd}
rclk  clksrc  clk      1k
rrstn rstnsrc rst_n    1k
rfast fastsrc fast_pin 1k
rrun  runsrc  run      1k

* ----------------------------------------------------------------------------
* Three rows with their drivers and estimated 320-column row lines
* ----------------------------------------------------------------------------
xdrv0 seq_rst0 seq_sel0 seq_pulse0 rst0 sel0 va0 vb0 vdd vpulse 0 rowdrv
xdrv1 seq_rst1 seq_sel1 seq_pulse1 rst1 sel1 va1 vb1 vdd vpulse 0 rowdrv
xdrv2 seq_rst2 seq_sel2 seq_pulse2 rst2 sel2 va2 vb2 vdd vpulse 0 rowdrv
crst0 rst0 0 1.3p
crst1 rst1 0 1.3p
crst2 rst2 0 1.3p
csel0 sel0 0 1.6p
csel1 sel1 0 1.6p
csel2 sel2 0 1.6p
cva0  va0  0 4.5p
cva1  va1  0 4.5p
cva2  va2  0 4.5p
cvb0  vb0  0 6.1p
cvb1  vb1  0 6.1p
cvb2  vb2  0 6.1p

xpix0 col bol0 va0 vb0 rst0 sel0 vr 0 pixel
xpix1 col bol1 va1 vb1 rst1 sel1 vr 0 pixel
xpix2 col bol2 va2 vb2 rst2 sel2 vr 0 pixel
cbol0 bol0 va0 16f
cbol1 bol1 va1 11f
cbol2 bol2 va2 6f

* ----------------------------------------------------------------------------
* Rest of the column
* ----------------------------------------------------------------------------
xidle col idle 0 vpulse vdd 0 vr 0 pixel m=237
cwire col 0 1.5p
xcore col out vc iref seq_row_fast seq_clamp seq_hold vddcore 0 column
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.tran 5n {tend}

* Each row is read 20 ns before its reset closes, located from its own
* select edge so that a slipped sequencer shows as a wrong figure.
.control
save v(out) v(scale) v(seq_sel0) v(seq_sel1) v(seq_sel2) v(bol0) v(bol1) v(bol2) v(col) v(xcore.xcds.x) v(xcore.h)
run
let s = v(scale)[0]
meas tran start0 when v(seq_sel0)=0.9 rise=1
meas tran start1 when v(seq_sel1)=0.9 rise=1
meas tran start2 when v(seq_sel2)=0.9 rise=1
let read0 = start0 + 19u*s - 20n
let read1 = start1 + 19u*s - 20n
let read2 = start2 + 19u*s - 20n
meas tran out_16ff find v(out) at=$&read0
meas tran out_11ff find v(out) at=$&read1
meas tran out_6ff find v(out) at=$&read2
let row_us = (start1 - start0) * 1e6
let swing_mv = (out_16ff - out_6ff) * 1000
print row_us
print swing_mv
.endc
.end
