* ============================================================================
* frame_tb.inc  Column of three pixel rows driven by the sequencer
* ============================================================================
.include ../cir/pixel.spice
.include ../cir/rowdrv.spice
.include ../cir/column.spice
.include array.inc

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param vdd=1.8 vpulse=1.2 fast=1
.param cs0=16f cs1=11f cs2=6f rowcs=11f
.param trun=0.1u trunfall=1 trunrise=2
* The sequencer wakes the column for 100 clocks before the first row
.param wake=20u
.param rowtime={fast > 0.5 ? 20u : 40u}
.include references.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsup  vdd    0 {vdd}
vcore vdd    vddcore 0

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.inc

* Clock edges sit near multiples of 200 ns, away from the reset release. The
* including deck drives clksrc and fastsrc.
vrstn rstnsrc 0 pwl(0 0 0.5u 0 0.505u {vdd})
vrun  runsrc  0 pwl(0 0 {trun} 0 {trun+5n} {vdd} {trunfall} {vdd} {trunfall+5n} 0
+                   {trunrise} 0 {trunrise+5n} {vdd})
rclk  clksrc  clk      1k
rrstn rstnsrc rst_n    1k
rfast fastsrc fast_pin 1k
rrun  runsrc  run      1k

* ----------------------------------------------------------------------------
* Three rows with their drivers and the rest of each row
* ----------------------------------------------------------------------------
xdrv0 seq_rst0 seq_sel0 seq_pulse0 rst0 sel0 va0 vb0 vdd vpulse 0 rowdrv
xdrv1 seq_rst1 seq_sel1 seq_pulse1 rst1 sel1 va1 vb1 vdd vpulse 0 rowdrv
xdrv2 seq_rst2 seq_sel2 seq_pulse2 rst2 sel2 va2 vb2 vdd vpulse 0 rowdrv
* The rest of each row sits at mid-scale (rowcs).
xrow0 rst0 sel0 va0 vb0 vr rowload cs={rowcs}
xrow1 rst1 sel1 va1 vb1 vr rowload cs={rowcs}
xrow2 rst2 sel2 va2 vb2 vr rowload cs={rowcs}

xpix0 col bol0 va0 vb0 rst0 sel0 vr 0 pixel
xpix1 col bol1 va1 vb1 rst1 sel1 vr 0 pixel
xpix2 col bol2 va2 vb2 rst2 sel2 vr 0 pixel
cbol0 bol0 va0 {cs0}
cbol1 bol1 va1 {cs1}
cbol2 bol2 va2 {cs2}

* ----------------------------------------------------------------------------
* Rest of the column, core and load
* ----------------------------------------------------------------------------
xcol  col vpulse vdd vr columnload idle=237
xiref iref seq_standby irefsource
xcore col out vc iref seq_row_fast seq_standby seq_bypass seq_clamp seq_hold vddcore 0 column
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
