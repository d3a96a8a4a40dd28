Column output ripple and read shift from a 40 mV pp sine on VDD
* ============================================================================
* ripple.spice  Output ripple from supply sines, 6 fF
* ============================================================================
.include column_tb.inc
.param cs=6f

* ----------------------------------------------------------------------------
* Supply sine
* ----------------------------------------------------------------------------
* khz = 0 is the quiet run, which every frequency's shift is taken against.
.param khz=0 turn=0
.param ripple={khz > 0 ? 20m : 0}
.param ripplefreq={max(khz, 1)*1k}
.param rippleoffset={min(max(vdd, 1.64), 1.96) - vdd}

* The shift is the difference of two runs whose time points differ, and it
* moved by 0.02 mV at tt when the step grew past 5 ns, so it stays there.
.param tmax=5n

* The sine crosses zero halfway between the clamp and hold openings, which
* gives the largest difference between the two samples at any frequency.
* At 179 kHz in a fast row and 89 kHz in a slow one its extremes fall on
* the samples, so the sweep holds 90 kHz in the low band and 180 kHz, which
* lies between the low and mid bands and counts in the shift and the whole
* sweep's ripple, and runs both with each sign. turn = 180 reverses the sign.
.param ripplephase={turn - 360*ripplefreq*(at(2.0) + at(holdopen))/2}

.control
save v(out) v(vdd) v(topen) v(tread)

* Every figure comes from linearized vectors and no measure, because a
* failed measure would keep the previous run's value.

* quiet run
run
linearize v(out) v(vdd) v(topen) v(tread)
let step  = time[1] - time[0]
let first = ceil((v(topen)[0] - time[0]) / step)
let last  = floor((v(tread)[0] - time[0]) / step)
let window = v(out)[first, last]
let quiet_pp_mv = (vecmax(window) - vecmin(window)) * 1000
let quiet_mean = mean(window)
let vdd_low  = vecmin(v(vdd))
let vdd_high = vecmax(v(vdd))
let ripple_pp_mv = 0
let shift_mv = 0
set summary = $curplot

* frequencies in kHz
set frequencies = ( 10 33 90 100 125 180 250 420 1000 1700 3300 7700 10000 )

* ripple runs
foreach khz $frequencies
  let pp_mv_{$khz}khz = 0
  let shift_mv_{$khz}khz = 0
  let both = ($khz eq 90) or ($khz eq 180)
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

* worst of each band
let low_pp_mv = 0
foreach khz 10 33 90 100 125
  let low_pp_mv = (low_pp_mv + pp_mv_{$khz}khz + abs(low_pp_mv - pp_mv_{$khz}khz)) / 2
end
let mid_pp_mv = 0
foreach khz 250 420 1000
  let mid_pp_mv = (mid_pp_mv + pp_mv_{$khz}khz + abs(mid_pp_mv - pp_mv_{$khz}khz)) / 2
end
let high_pp_mv = 0
foreach khz 1700 3300 7700 10000
  let high_pp_mv = (high_pp_mv + pp_mv_{$khz}khz + abs(high_pp_mv - pp_mv_{$khz}khz)) / 2
end

print quiet_pp_mv vdd_low vdd_high
print low_pp_mv mid_pp_mv high_pp_mv
print ripple_pp_mv shift_mv
shell tclsh $ROOT/bench/cputime.tcl
.endc
.end
