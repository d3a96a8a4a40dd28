Swing of both columns of the array corner, neighbours at opposite extremes
* ============================================================================
* corner_swing.spice  Swing of both columns of the array corner
* ============================================================================
.include ../cir/corner.spice
.include array.inc

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------
* Column 0 reads 16 fF while column 1 reads 6 fF, then the two swap, so each
* column swings with its neighbour moving the other way.
.param vdd=1.8 vpulse=1.2 fast=1
.param cs0=16f cs1=6f
.include references.inc
.param tscale={fast > 0.5 ? 1 : 2}
.param t0=1u edge=5n
.param tread={t0 + 19.0u*tscale - 20n}
.param tend={t0 + 19.2u*tscale}
.func at(x) {t0 + x*1u*tscale}

* The cores' iref lines join at the seam, so the bench draws one reference
* current for each column into the shared line.
xiref0 iref 0 irefsource
xiref1 iref 0 irefsource

* ----------------------------------------------------------------------------
* Supply and read time
* ----------------------------------------------------------------------------
vsup   vdd   0 {vdd}
vtread tread 0 {tread}

* ----------------------------------------------------------------------------
* Row and column phases through 1 kOhm drivers
* ----------------------------------------------------------------------------
vrst   rsts   0 pwl(0 {vdd} {at(1.0)} {vdd} {at(1.0)+edge} 0 {at(19.0)} 0 {at(19.0)+edge} {vdd})
vsel   sels   0 {vdd}
vpulse pulses 0 pwl(0 0 {at(2.2)} 0 {at(2.2)+edge} {vdd} {at(19.0)} {vdd} {at(19.0)+edge} 0)
vclamp clamps 0 pwl(0 {vdd} {at(2.0)} {vdd} {at(2.0)+edge} 0 {at(19.0)} 0 {at(19.0)+edge} {vdd})
vhold  holds  0 pwl(0 {vdd} {at(4.8)} {vdd} {at(4.8)+edge} 0)
vfast  fasts  0 {fast*vdd}
rrst   rsts   rst_in   1k
rsel   sels   sel_in   1k
rpulse pulses pulse_in 1k
rclamp clamps clamp    1k
rhold  holds  hold     1k
rfast  fasts  fastpin  1k

* ----------------------------------------------------------------------------
* Rest of the selected row
* ----------------------------------------------------------------------------
xrest  colrest bolrest va0 vb0 rst0 sel0 vr 0 pixel m=318
crest  bolrest va0 {159*(cs0 + cs1)}
vrest  colrest 0 1.1

* ----------------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------------
* Row 0 is selected through its drawn driver. Row 1's driver holds its reset
* closed, its select open and its va line at ground, where row 1's
* bolometers return.
xdut   col0 col1 out0 out1 bol00 bol01 bol10 bol11
+      rst_in sel_in pulse_in vdd 0 0 va0 vb0 rst0 sel0 vr vr
+      vc iref fastpin 0 0 clamp hold vdd vdd vpulse 0 corner
cbol00 bol00 va0 {cs0}
cbol01 bol01 va0 {cs1}
cbol10 bol10 0 {cs0}
cbol11 bol11 0 {cs1}

* ----------------------------------------------------------------------------
* Rest of each column and the output loads
* ----------------------------------------------------------------------------
xcol0  col0 vpulse vdd vr columnload idle=238
xcol1  col1 vpulse vdd vr columnload idle=238
xload0 out0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xload1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.tran 5n {tend} 0 40n

.control
save v(out0) v(out1) v(tread)
run
let when = v(tread)[0]
meas tran first0 find v(out0) at=$&when
meas tran first1 find v(out1) at=$&when
alterparam cs0=6f
alterparam cs1=16f
reset
run
let when = v(tread)[0]
meas tran second0 find v(out0) at=$&when
meas tran second1 find v(out1) at=$&when
let swing0_mv = (tran1.first0 - second0) * 1000
let swing1_mv = (second1 - tran1.first1) * 1000
print swing0_mv
print swing1_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
