Buffer input range at ss, 1.62 V, -20 C
* ============================================================================
* buffer_range.spice  Buffer follower error over its input range
* ============================================================================
* Run by hand with ngspice from bench/. This deck is not a sign-off bench, so
* it sets its own corner (ss, resistors and capacitors low, -20 C, 1.62 V) to
* match ss_cold. It covers design-review finding R8.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include ../cir/buffer.spice
.temp -20

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd    vdd   0     1.62
ibias  vdd   nbias 0.5u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Input through the hold capacitor
* ----------------------------------------------------------------------------
vin    src   0     1.0
rsrc   src   h     10k
xhold  h     0     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Buffer and load
* ----------------------------------------------------------------------------
xdut   h     out   nbias vdd 0 buffer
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
.endc

.end
