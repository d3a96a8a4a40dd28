Column output ripple and read shift from a 40 mV pp sine on VDD
* ============================================================================
* ripple.spice  Output ripple from supply sines, 6 fF
* ============================================================================
.include column_tb.inc
.param cs=6f

* ----------------------------------------------------------------------------
* Supply sine
* ----------------------------------------------------------------------------
* khz = 0 is the quiet run. band picks a share of the frequencies, so that
* the sign-off runs the shares side by side, and band = 0 runs them all.
.param khz=0 turn=0 band=0
.param ripple={khz > 0 ? 20m : 0}
.param ripplefreq={max(khz, 1)*1k}
.param rippleoffset={min(max(vdd, 1.64), 1.96) - vdd}

* The sine crosses zero halfway between the clamp and hold openings, which
* gives the largest difference between the two samples at any frequency.
* At 250 kHz in a fast row and 125 kHz in a slow one its extremes fall on
* the samples. turn = 180 reverses the sign.
.param ripplephase={turn - 360*ripplefreq*(at(2.0) + at(4.0))/2}
vband bandnum 0 {band}

.control
save v(out) v(vdd) v(topen) v(tread) v(bandnum)

* Every figure comes from linearized vectors and no measure, because a
* failed measure would keep the previous run's value.

* quiet run
run
linearize v(out) v(vdd) v(topen) v(tread) v(bandnum)
let step  = time[1] - time[0]
let first = ceil((v(topen)[0] - time[0]) / step)
let last  = floor((v(tread)[0] - time[0]) / step)
let window = v(out)[first, last]
let quiet_pp_mv = (vecmax(window) - vecmin(window)) * 1000
let quiet_mean = mean(window)
let vdd_low  = vecmin(v(vdd))
let vdd_high = vecmax(v(vdd))
* The band node is not exactly a whole number, so it is rounded.
let band = floor(v(bandnum)[0] + 0.5)
let ripple_pp_mv = 0
let shift_mv = 0
set summary = $curplot

* frequencies in kHz
set frequencies = ( 10 33 100 125 250 420 1000 1700 3300 7700 10000 )
if band eq 1
  set frequencies = ( 10 33 100 125 )
end
if band eq 2
  set frequencies = ( 250 420 1000 )
end
if band eq 3
  set frequencies = ( 1700 3300 7700 10000 )
end

* ripple runs
foreach khz $frequencies
  let pp_mv_{$khz}khz = 0
  let shift_mv_{$khz}khz = 0
  let both = ($khz eq 125) or ($khz eq 250)
  foreach turn 0 180
    if ($turn gt 0) and (both eq 0)
      break
    end
    alterparam khz=$khz
    alterparam turn=$turn
    reset
    run
    linearize v(out) v(vdd) v(topen) v(tread)
    set latest = $curplot
    let step  = time[1] - time[0]
    let first = ceil((v(topen)[0] - time[0]) / step)
    let last  = floor((v(tread)[0] - time[0]) / step)
    let window = v(out)[first, last]
    let pp_mv = (vecmax(window) - vecmin(window)) * 1000
    let mean_v = mean(window)
    let low  = vecmin(v(vdd))
    let high = vecmax(v(vdd))

    * worst values, as (a + b +- |a - b|) / 2 since ">" redirects output here
    setplot $summary
    let pp = {$latest}.pp_mv
    let shift = abs({$latest}.mean_v - quiet_mean) * 1000
    let pp_mv_{$khz}khz = (pp_mv_{$khz}khz + pp + abs(pp_mv_{$khz}khz - pp)) / 2
    let shift_mv_{$khz}khz = (shift_mv_{$khz}khz + shift + abs(shift_mv_{$khz}khz - shift)) / 2
    let ripple_pp_mv = (ripple_pp_mv + pp + abs(ripple_pp_mv - pp)) / 2
    let shift_mv = (shift_mv + shift + abs(shift_mv - shift)) / 2
    let vdd_low  = (vdd_low + {$latest}.low - abs(vdd_low - {$latest}.low)) / 2
    let vdd_high = (vdd_high + {$latest}.high + abs(vdd_high - {$latest}.high)) / 2
  end
  print pp_mv_{$khz}khz shift_mv_{$khz}khz
end

print quiet_pp_mv vdd_low vdd_high
print ripple_pp_mv shift_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
