Row line edges with a whole row of pixels
* ============================================================================
* rowlines.spice  Edge times of the row lines under 320 pixels
* ============================================================================
.include ../cir/pixel.spice
.include ../cir/rowdrv.spice
.include array.inc
.param vdd=1.8 vpulse=1.2 cs=16f
.include references.inc
.param edge=5n

* ----------------------------------------------------------------------------
* Supply and row phases through 1 kOhm drivers
* ----------------------------------------------------------------------------
vsup   vdd    0 {vdd}
vrst   rsts   0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0 19u 0 {19u+edge} {vdd})
vsel   sels   0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd})
vpulse pulses 0 pwl(0 0 2.2u 0 {2.2u+edge} {vdd} 19u {vdd} {19u+edge} 0)
rrst   rsts   rst_in   1k
rsel   sels   sel_in   1k
rpulse pulses pulse_in 1k

* ----------------------------------------------------------------------------
* Driver, selected pixel on a held column, rest of the row
* ----------------------------------------------------------------------------
xdrv  rst_in sel_in pulse_in rst sel va vb vdd vpulse 0 rowdrv
xpix  col bol va vb rst sel vr 0 pixel
cbol  bol va {cs}
vcol  col 0 1.1
xrow  rst sel va vb vr rowload cs={cs}

.tran 2n 22u

* Each edge is timed from the driver input's edge to the line's arrival
* within 1 percent of its swing. Each search starts at its own input edge,
* because the other lines' edges kick an idle line across the same level.
.control
save v(rst) v(sel) v(va) v(vb) v(vdd) v(vpulse)
run
let high = v(vdd)[0]
let pulse = v(vpulse)[0]
meas tran sel_end when v(sel)=$&high*0.99 rise=1 td=0.2u
meas tran rst_fall_end when v(rst)=$&high*0.01 fall=1 td=1u
meas tran rst_rise_end when v(rst)=$&high*0.99 rise=1 td=19u
meas tran va_rise_end when v(va)=$&pulse*0.99 rise=1 td=2.2u
meas tran vb_fall_end when v(vb)=$&pulse*0.01 fall=1 td=2.2u
meas tran va_fall_end when v(va)=$&pulse*0.01 fall=1 td=19u
meas tran vb_rise_end when v(vb)=$&pulse*0.99 rise=1 td=19u
let sel_rise_ns = (sel_end - 0.2u) * 1e9
let rst_fall_ns = (rst_fall_end - 1u) * 1e9
let rst_rise_ns = (rst_rise_end - 19u) * 1e9
let va_rise_ns = (va_rise_end - 2.2u) * 1e9
let vb_fall_ns = (vb_fall_end - 2.2u) * 1e9
let va_fall_ns = (va_fall_end - 19u) * 1e9
let vb_rise_ns = (vb_rise_end - 19u) * 1e9
print sel_rise_ns rst_fall_ns rst_rise_ns va_rise_ns vb_fall_ns va_fall_ns vb_rise_ns
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
