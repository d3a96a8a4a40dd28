Buffer loop stability
* ============================================================================
* stability.spice  Loop gain and phase margin of the output buffer
* ============================================================================

.param fast=1 vdd=1.8 vpulse=1.2
.include ../cir/colbias.spice
.include ../cir/buffer.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd   vdd   0     {vdd}
iref  iref  0     1u
rref  iref  0     10meg
vfast fasts 0     {fast*vdd}
rfast fasts fast  1k
xbias iref  fast  0 0 col   nbias out vdd 0 colbias

* The column line is held by a source, which stands in for the selected pixel.
vcol  col   0     1.1

* ----------------------------------------------------------------------------
* Input through the hold capacitor, moved over the buffer's range below
* ----------------------------------------------------------------------------
vin   src   0     1.0
rsrc  src   h     10k
xhold h     0     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ----------------------------------------------------------------------------
* Amplifier with its loop broken at inn
* ----------------------------------------------------------------------------
xdut  h     fb    out   nbias vdd 0 amp

* The loop stays closed at DC through lbreak, so the operating point is the
* buffer's own, and cinject carries the test signal above a millihertz.
lbreak out   fb    1G
cinject inj  fb    1
vinj  inj   0     dc 0 ac 1

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
xload out   0     sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cwire out   0     100f

.control
set num_threads=1
save out fb
let worst = 360

* ends and middle of the input range
let index = 0
foreach level 0.72 1.0 1.32
  set name = low
  if index = 1
    set name = mid
  end
  if index = 2
    set name = high
  end
  alter vin dc = $level

  * Each level gets a fresh plot, so a measure that fails leaves no old
  * value behind and voids the run.
  destroy all
  ac dec 40 1 1g

  * loop gain T = -out/fb
  let loop       = -v(out)/v(fb)
  let loop_db    = db(loop)
  let loop_phase = cph(loop)*180/pi

  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_phase when loop_db=0
  meas ac gain_1hz find loop_db at=1

  * The continuous phase can climb past zero when a fault leaves the second
  * stage uncompensated, so it is taken into (-360, 0] first.
  let phase_wrapped = phase_ugf - 360*ceil(phase_ugf/360)
  let phase_margin  = 180 + phase_wrapped
  echo "phase_margin_{$name}_deg = $&phase_margin"
  echo "unity_gain_{$name}_hz = $&ugf"
  echo "dc_gain_{$name}_db = $&gain_1hz"
  if phase_margin < worst
    let worst = phase_margin
  end
  let index = index + 1
end

echo "phase_margin_deg = $&worst"
shell tclsh $ROOT/bench/cputime.tcl
.endc

.end
