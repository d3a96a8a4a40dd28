* ============================================================================
* column_tb.inc  One selected pixel on a loaded column, driven by PWL phases
* ============================================================================
.include ../cir/pixel.spice
.include ../cir/rowdrv.spice
.include ../cir/column.spice
.include array.inc

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
.param vdd=1.8 vpulse=1.2 fast=1
.param cs=16f stretch=1 stepon=0
.include references.inc
.param tscale={(fast > 0.5 ? 1 : 2) * stretch}
.param t0=1u edge=5n tmax=40n
* The step rises between the samples and keeps VDD inside 1.62 to 1.98 V.
.param step={stepon * (vdd > 1.9 ? -0.05 : 0.05)}
.param tstep={t0 + 3.0u*tscale}
.param topen={t0 + 6.0u*tscale}
.param tread={t0 + 19.0u*tscale - 20n}
.param tend={t0 + 19.2u*tscale}
* The ripple sine is off unless a bench sets its amplitude (V) and its
* offset from vdd, which must keep the supply inside 1.62 to 1.98 V.
.param ripple=0 ripplefreq=1meg ripplephase=0 rippleoffset=0
.func at(x) {t0 + x*1u*tscale}
* The hold opens at clock 24 of a fast row, as in rtl/sequencer.sv, and the
* benches that include this file read its time from here.
.param holdopen=4.8

* ----------------------------------------------------------------------------
* Supplies, bench levels and read window
* ----------------------------------------------------------------------------
vsup  vsupply 0       pwl(0 {vdd} {tstep} {vdd} {tstep+100n} {vdd+step})
vsine vdd     vsupply sin({rippleoffset} {ripple} {ripplefreq} 0 0 {ripplephase})
vtopen topen 0 {topen}
vtread tread 0 {tread}
vcore vdd    vddcore 0

* ----------------------------------------------------------------------------
* Row and column phases through 1 kOhm drivers
* ----------------------------------------------------------------------------
* Select is high from the start, because the previous row's pixel holds the
* column at the same level up to this row's start and the bias is settled.
vrst   rsts  0 pwl(0 {vdd} {at(1.0)} {vdd} {at(1.0)+edge} 0 {at(19.0)} 0 {at(19.0)+edge} {vdd})
vsel   sels  0 {vdd}
vpulse pulses 0 pwl(0 0 {at(2.2)} 0 {at(2.2)+edge} {vdd} {at(19.0)} {vdd} {at(19.0)+edge} 0)
vclamp clamps 0 pwl(0 {vdd} {at(2.0)} {vdd} {at(2.0)+edge} 0 {at(19.0)} 0 {at(19.0)+edge} {vdd})
vhold  holds  0 pwl(0 {vdd} {at(holdopen)} {vdd} {at(holdopen)+edge} 0)
vfast  fasts  0 {fast*vdd}
vsby   sbys   0 0
vbyp   byps   0 0
rrst   rsts   rst_in   1k
rsel   sels   sel_in   1k
rpulse pulses pulse_in 1k
rclamp clamps clamp    1k
rhold  holds  hold     1k
rfast  fasts  fastpin  1k
rsby   sbys   standby  1k
rbyp   byps   bypass   1k

* ----------------------------------------------------------------------------
* Row driver and the rest of its row
* ----------------------------------------------------------------------------
xdrv  rst_in sel_in pulse_in rst sel va vb vdd vpulse 0 rowdrv
xrow  rst sel va vb vr rowload cs={cs}

* ----------------------------------------------------------------------------
* Pixel and column line
* ----------------------------------------------------------------------------
xpix  col bol va vb rst sel vr 0 pixel
cbol  bol va {cs}
xcol  col vpulse vdd vr columnload idle=239

* ----------------------------------------------------------------------------
* Column core and its load
* ----------------------------------------------------------------------------
xiref iref standby irefsource
xcore col out vc iref fastpin standby bypass clamp hold vddcore 0 column
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* The phases' edges are breakpoints, so the step is cut where they move the
* circuit, and the quiet stretches between take up to tmax.
.tran 5n {tend} 0 {tmax}
