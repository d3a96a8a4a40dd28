Column supply rejection in the read window, small signal
* ============================================================================
* psrr.spice  Output ripple per VDD ripple, read window
* ============================================================================
.include ../cir/pixel.spice
.include ../cir/column.spice
.include array.inc

.param vdd=1.8 vpulse=1.2 fast=1
.include references.inc
.param cs=6f holdlevel=0.83

* ----------------------------------------------------------------------------
* Supply with its ripple
* ----------------------------------------------------------------------------
* 20 mV amplitude, the 40 mV pp of the ripple rows
vdd    vdd    0 dc {vdd} ac 20m

* ----------------------------------------------------------------------------
* Read window controls
* ----------------------------------------------------------------------------
* The select line follows VDD, as the row driver holds it high from VDD.
vrst   rst    0 0
vva    va     0 {vpulse}
vvb    vb     0 0
vclamp clamp  0 0
vhold  hold   0 0
vfast  fasts  0 {fast*vdd}
rfast  fasts  fast 1k

* ----------------------------------------------------------------------------
* Pixel and column line
* ----------------------------------------------------------------------------
xpix   col bol va vb rst vdd vr 0 pixel
cbol   bol va {cs}
xcol   col vpulse vdd vr columnload idle=239

* ----------------------------------------------------------------------------
* Column core and its load
* ----------------------------------------------------------------------------
xiref  iref 0 irefsource
xcore  col out vc iref fast 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------------
* DC paths of the floating nodes
* ----------------------------------------------------------------------------
* H and X float with both switches open, so each is tied to the 6 fF read
* level by a 1e15 H inductor. It fixes the operating point exactly against
* the switches' leakage and is open at every frequency of the sweep, where a
* resistor would trade a leakage offset against loading CH. The gate is
* moved from VR by the same step, so the column line sits at its read level.
vlevel level  0 {holdlevel}
vgate  gate   0 {vrlevel + holdlevel - vclevel}
lh     xcore.h      level 1e15
lx     xcore.xcds.x level 1e15
lbol   bol          gate  1e15

.control
set num_threads=1
save out col

* operating point
op
let out_v = v(out)
let col_v = v(col)
echo "out_v = $&out_v"
echo "col_v = $&col_v"

* worst output ripple in each band
ac lin 116 10k 125k
let low_pp_mv = 2000 * vecmax(mag(v(out)))
echo "low_pp_mv = $&low_pp_mv"
ac lin 76 250k 1meg
let mid_pp_mv = 2000 * vecmax(mag(v(out)))
echo "mid_pp_mv = $&mid_pp_mv"
ac lin 84 1.7meg 10meg
let high_pp_mv = 2000 * vecmax(mag(v(out)))
echo "high_pp_mv = $&high_pp_mv"
shell tclsh $ROOT/bench/cputime.tcl
.endc

.end
