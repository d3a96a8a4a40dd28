Buffer follower error over its input range
* ============================================================================
* buffer_range.spice  Buffer follower error over its input range
* ============================================================================
* The range that binds is at ss_cold, where it is run with
* signoff sim signoff/column.toml buffer_range --corner ss_cold
.include ../cir/colbias.spice
.include ../cir/buffer.spice
.param vdd=1.8 fast=1

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     {vdd}
iref   iref  0     1u
rref   iref  0     10meg
vfast  fast  0     {fast*vdd}
vcol   col   0     1.1
xbias  iref  fast  0 0 col nbias out vdd 0 colbias

* ----------------------------------------------------------------------------
* Input through the hold capacitor
* ----------------------------------------------------------------------------
vin    src   0     1.0
rsrc   src   h     10k
xhold  h     0     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------------
xdut   h     out   out   nbias vdd 0 amp
xload  out   0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
save h out
dc vin 0.72 1.32 0.005

* follower error over the sweep
let error_mv = (v(out) - v(h))*1000
let last     = length(error_mv) - 1
let low_mv   = error_mv[0]
let high_mv  = error_mv[last]
let worst_mv = vecmax(abs(error_mv))

echo "range_error_mv = $&worst_mv"
echo "error_low_mv = $&low_mv"
echo "error_high_mv = $&high_mv"
shell tclsh $ROOT/bench/cputime.tcl
.endc

.end
