# ============================================================================
# noise.test  Tests of the noise measurement procedures
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench noise_lib.tcl]
set cases [file join $here cases]

proc case {name} {
    return [file join $::cases $name]
}

# Relative agreement, for results that must hold to a few digits.
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc log_grid {start stop per_decade} {
    set decades [expr {log10($stop / double($start))}]
    set count [expr {int(round($decades * $per_decade))}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$start * pow(10.0, $decades * $index / $count)}]
    }
    return $grid
}

proc one_pole {frequencies level corner} {
    set densities {}
    foreach frequency $frequencies {
        lappend densities [expr {$level / (1.0 + pow($frequency / $corner, 2))}]
    }
    return $densities
}

set pi [expr {acos(-1)}]
set kt300 [expr {1.380649e-23 * 300.15}]

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------
test raw-1 {a noise plot is read with its names, types and points} -body {
    set raw [noise::read_raw [case noise_spectra.txt]]
    list [dict get $raw points] [llength [dict get $raw names]] [dict get $raw complex] \
        [lindex [dict get $raw names] 0] [noise::scale $raw]
} -result {4 12 0 frequency {1.000000000000000e+00 1.000000000000000e+01 1.000000000000000e+02 1.000000000000000e+03}}

test raw-2 {values land in their own vector} -body {
    set raw [noise::read_raw [case noise_spectra.txt]]
    set values [noise::vector $raw onoise.m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id]
    list [llength $values] [expr {[lindex $values 2] == 2e-15}] \
        [expr {[lindex [noise::vector $raw onoise_rref_thermal] 3] == 1e-16}]
} -result {4 1 1}

test raw-3 {a complex plot keeps real and imaginary parts} -body {
    set raw [noise::read_raw [case probe_ac.txt]]
    set value [lindex [noise::vector $raw v(xcore.h)] 0]
    list [dict get $raw complex] [llength $value] [expr {[lindex $value 1] < 0}]
} -result {1 2 1}

test raw-4 {a missing file fails} -body {
    noise::read_raw [case no_such_file.txt]
} -returnCodes error -match glob -result {*no such file}

test raw-5 {a truncated file fails} -body {
    noise::read_raw [case noise_truncated.txt]
} -returnCodes error -match glob -result {*truncated, 2 of 4 points}

test raw-6 {a garbled value fails} -body {
    noise::read_raw [case noise_garbled.txt]
} -returnCodes error -match glob -result {*'1.000000000000000e-1x3' at point 1 is not a number}

test raw-7 {a variable count that disagrees with the listing fails} -body {
    noise::read_raw [case noise_count.txt]
} -returnCodes error -match glob -result {*13 variables announced, 12 listed}

test raw-8 {a missing vector fails} -body {
    noise::vector [noise::read_raw [case noise_spectra.txt]] onoise.m.xpix.xmsel.msky130_fd_pr__nfet_01v8
} -returnCodes error -match glob -result {*no vector onoise.m.xpix.xmsel.msky130_fd_pr__nfet_01v8}

test raw-9 {a nan is kept so that its term can be named} -body {
    set raw [noise::read_raw [case noise_nan.txt]]
    lindex [noise::vector $raw onoise.m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id] 2
} -result nan

test raw-10 {a file with no Values section fails} -body {
    noise::read_raw [case ngspice_clean.log]
} -returnCodes error -match glob -result {*no Values section}

# ----------------------------------------------------------------------------
# Sources and devices
# ----------------------------------------------------------------------------
test sources-1 {every output spectrum but the total is a source} -body {
    lsort [dict keys [noise::sources [noise::read_raw [case noise_spectra.txt]]]]
} -result {m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.1overf m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id r.xcore.xbias.xrf1.rbody r.xcore.xbias.xrf1.rbody_1overf r.xcore.xbias.xrf1.rbody_thermal rref rref_1overf rref_thermal}

test sources-2 {root densities are squared} -body {
    set sources [noise::sources [noise::read_raw [case noise_root.txt]]]
    set values [dict get $sources rref]
    list [near [lindex $values 0] 1e-16 1e-12] [near [lindex $values 1] 4e-16 1e-12]
} -result {1 1}

test sources-3 {a plot without device spectra fails} -body {
    noise::sources [noise::read_raw [case probe_ac.txt]]
} -returnCodes error -match glob -result {*no device spectra*}

test devices-1 {parts are gathered under their device} -body {
    noise::devices {
        m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt
        m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.1overf
        m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id
        r.xcore.xbias.xrf1.rbody
        r.xcore.xbias.xrf1.rbody_thermal
        r.xcore.xbias.xrf1.rhead
        rref
        rref_thermal
    }
} -result {m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt {m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.1overf m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id} r.xcore.xbias.xrf1.rbody r.xcore.xbias.xrf1.rbody_thermal r.xcore.xbias.xrf1.rhead {} rref rref_thermal}

test devices-2 {instance paths lose the type prefix only} -body {
    list [noise::instance m.xcore.xbuf.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt] \
        [noise::instance r.xcore.xbias.xrf1.rbody] [noise::instance rref] [noise::instance rva]
} -result {xcore.xbuf.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt xcore.xbias.xrf1.rbody rref rva}

test devices-3 {the first matching rule names the group} -body {
    set rules {xcore.xcds.* cds xcore.xbuf.* buffer xcore.* core}
    list [noise::group xcore.xcds.xth1.xp.msky130_fd_pr__pfet_01v8_lvt $rules bench] \
        [noise::group xcore.xbuf.xamp.xm7.msky130_fd_pr__nfet_01v8 $rules bench] \
        [noise::group xcore.xbias.xmpr.msky130_fd_pr__pfet_01v8 $rules bench] \
        [noise::group rref $rules bench]
} -result {cds buffer core bench}

# ----------------------------------------------------------------------------
# Plain integral
# ----------------------------------------------------------------------------
test integrate-1 {a white density integrates to level times bandwidth} -body {
    set grid [log_grid 10 1e6 20]
    set value [noise::integrate $grid [lrepeat [llength $grid] 3e-16]]
    near $value [expr {3e-16 * (1e6 - 10)}] 1e-12
} -result 1

test integrate-2 {a one-pole density integrates to its arctangent} -body {
    set grid [log_grid 1 1e9 50]
    set value [noise::integrate $grid [one_pole $grid 1e-15 1e5]]
    set expected [expr {1e-15 * 1e5 * (atan(1e9 / 1e5) - atan(1 / 1e5))}]
    near $value $expected 1e-3
} -result 1

test integrate-3 {trapezoid weights on a small grid} -body {
    noise::weights {1 10 100 1000}
} -result {4.5 49.5 495.0 450.0}

test integrate-4 {a negative density keeps its sign} -body {
    noise::integrate {0 1 2} {-1e-15 -1e-15 -1e-15}
} -result -2e-15

test integrate-5 {falling frequencies fail} -body {
    noise::integrate {1 100 10} {1e-15 1e-15 1e-15}
} -returnCodes error -match glob -result {*frequencies do not rise at 10 Hz}

test integrate-6 {a length mismatch fails} -body {
    noise::integrate {1 10 100} {1e-15 1e-15}
} -returnCodes error -match glob -result {*2 values against 3 frequencies}

test integrate-7 {a non-number fails} -body {
    noise::integrate {1 10 100} {1e-15 abc 1e-15} rref
} -returnCodes error -match glob -result {rref: point 1 is 'abc', not a finite number}

test integrate-8 {a nan fails} -body {
    noise::integrate {1 10 100} {1e-15 nan 1e-15} rref
} -returnCodes error -match glob -result {rref: point 1 is 'nan', not a finite number}

test integrate-9 {a single point fails} -body {
    noise::integrate {10} {1e-15}
} -returnCodes error -match glob -result {*fewer than two points}

# ----------------------------------------------------------------------------
# CDS-weighted integral
# ----------------------------------------------------------------------------
test cds-1 {a one-pole density sampled twice gives 2 sigma^2 (1 - exp(-T/tau))} -body {
    set corner 1e5
    set interval 2e-6
    set grid [log_grid 1 1e9 50]
    set sigma2 [expr {1e-15 * $corner * $pi / 2}]
    set tau [expr {1 / (2 * $pi * $corner)}]
    set expected [expr {2 * $sigma2 * (1 - exp(-$interval / $tau))}]
    near [noise::integrate_cds $grid [one_pole $grid 1e-15 $corner] $interval] $expected 2e-3
} -result 1

test cds-2 {the same density at twice the interval gives its own answer} -body {
    set corner 1e5
    set interval 4e-6
    set grid [log_grid 1 1e9 50]
    set sigma2 [expr {1e-15 * $corner * $pi / 2}]
    set tau [expr {1 / (2 * $pi * $corner)}]
    set expected [expr {2 * $sigma2 * (1 - exp(-$interval / $tau))}]
    near [noise::integrate_cds $grid [one_pole $grid 1e-15 $corner] $interval] $expected 2e-3
} -result 1

test cds-3 {a white density matches the closed form between coarse points} -body {
    set interval 2e-6
    set top 1.234567e6
    set value [noise::integrate_cds [list 10 1e3 $top] {5e-16 5e-16 5e-16} $interval]
    set expected [expr {5e-16 * (2 * ($top - 10)
        - (sin(2 * $pi * $interval * $top) - sin(2 * $pi * $interval * 10)) / ($pi * $interval))}]
    near $value $expected 1e-9
} -result 1

test cds-4 {a density rising with frequency matches the closed form} -body {
    set interval 3e-6
    set top 7.654321e5
    set omega [expr {2 * $pi * $interval}]
    set value [noise::integrate_cds [list 0 $top] [list 0 [expr {1e-21 * $top}]] $interval]
    set expected [expr {2e-21 * ($top * $top / 2 - $top * sin($omega * $top) / $omega
        - (cos($omega * $top) - 1) / ($omega * $omega))}]
    near $value $expected 1e-9
} -result 1

test cds-5 {low frequencies are cancelled as (2 pi f T)^2} -body {
    set value [noise::integrate_cds {0 1} {1e-12 1e-12} 2e-6]
    set expected [expr {1e-12 * 4 * pow($pi * 2e-6, 2) / 3}]
    near $value $expected 1e-6
} -result 1

test cds-6 {a zero interval fails} -body {
    noise::integrate_cds {1 10} {1e-15 1e-15} 0
} -returnCodes error -match glob -result {*must be positive}

# ----------------------------------------------------------------------------
# Device terms
# ----------------------------------------------------------------------------
test terms-1 {device and part integrals on a small plot} -body {
    set raw [noise::read_raw [case noise_spectra.txt]]
    set result [noise::device_integrals $raw [list plain [noise::weights [noise::scale $raw]]]]
    set integrals [dict get $result integrals]
    list [lsort [dict keys $integrals]] [dict get $result problems] \
        [near [dict get $integrals m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt plain] [expr {1.485e-11 + 1.998e-12}] 1e-12] \
        [near [dict get $integrals rref plain] 9.99e-14 1e-12]
} -result {{m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt r.xcore.xbias.xrf1.rbody rref} {} 1 1}

test terms-2 {a negative thermal part is reported with its device} -body {
    set raw [noise::read_raw [case noise_negative.txt]]
    set result [noise::device_integrals $raw [list plain [noise::weights [noise::scale $raw]]]]
    dict get $result problems
} -match glob -result {{plain m.xidle.xmrst.msky130_fd_pr__nfet_g5v0d10v5 is negative*} {plain m.xidle.xmrst.msky130_fd_pr__nfet_g5v0d10v5.id is negative*}}

test terms-3 {a nan part is reported with its device} -body {
    set raw [noise::read_raw [case noise_nan.txt]]
    set result [noise::device_integrals $raw [list plain [noise::weights [noise::scale $raw]]]]
    dict get $result problems
} -result {{plain m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt: point 2 is 'nan', not a finite number} {plain m.xpix.xmp.msky130_fd_pr__pfet_01v8_lvt.id: point 2 is 'nan', not a finite number}}

test terms-4 {check_terms passes usable terms} -body {
    noise::check_terms {clamp_ktc_uv 40.2 hold_ktc_uv 78.8 buffer_uv 0.0}
} -result {}

test terms-5 {check_terms fails on a negative term} -body {
    noise::check_terms {clamp_ktc_uv 40.2 follower_uv -1e-3}
} -returnCodes error -match glob -result {*follower_uv is negative*}

test terms-6 {check_terms fails on a nan term} -body {
    noise::check_terms {follower_uv nan clamp_ktc_uv 40.2}
} -returnCodes error -match glob -result {*follower_uv is nan*}

test terms-7 {every bad term is listed} -body {
    noise::bad_terms {a -1 b 2 c nan d abc}
} -result {{a is negative (-1)} {c is nan} {d is abc}}

test largest-1 {the largest term, larger one first} -body {
    noise::largest {buffer_uv 80 follower_uv 60}
} -result buffer_uv

test largest-2 {the largest term, larger one last} -body {
    noise::largest {follower_uv 60 buffer_uv 80}
} -result buffer_uv

test largest-3 {the largest term refuses a nan} -body {
    noise::largest {follower_uv nan buffer_uv 80}
} -returnCodes error -match glob -result {*follower_uv is nan*}

test largest-4 {the largest of no terms fails} -body {
    noise::largest {}
} -returnCodes error -result {largest: no terms}

# ----------------------------------------------------------------------------
# kT/C
# ----------------------------------------------------------------------------
test ktc-1 {kT/C of 1 pF at 27 C} -body {
    near [noise::ktc 1e-12 27] 4.14402e-9 1e-5
} -result 1

test ktc-2 {kT/C follows the temperature} -body {
    near [noise::ktc 1e-12 -20] [expr {1.380649e-23 * 253.15 / 1e-12}] 1e-12
} -result 1

test ktc-3 {hold kT/C with CCL 2 pF and CH 0.5 pF} -body {
    near [noise::hold_ktc 2e-12 0.5e-12 27] [expr {$kt300 / 0.5e-12 * 0.8}] 1e-12
} -result 1

test ktc-4 {hold kT/C with the capacitors swapped gives its own answer} -body {
    near [noise::hold_ktc 0.5e-12 2e-12 27] [expr {$kt300 / 2e-12 * 0.2}] 1e-12
} -result 1

test ktc-5 {a zero capacitance fails} -body {
    noise::ktc 0 27
} -returnCodes error -match glob -result {*must be positive}

test ktc-6 {a temperature below absolute zero fails} -body {
    noise::ktc 1e-12 -300
} -returnCodes error -match glob -result {*is not a temperature}

test ktc-7 {a nan clamp capacitance fails} -body {
    noise::hold_ktc nan 0.5e-12 27
} -returnCodes error -match glob -result {*must be positive}

# ----------------------------------------------------------------------------
# Capacitance probes
# ----------------------------------------------------------------------------
test probe-1 {capacitance from 1 A into a node} -body {
    set raw [noise::read_raw [case probe_ac.txt]]
    set frequency [lindex [noise::vector $raw frequency] 0 0]
    near [noise::capacitance $frequency [lindex [noise::vector $raw v(xcore.h)] 0]] 2.5e-12 1e-9
} -result 1

test probe-2 {an inductive response fails} -body {
    noise::capacitance 1e4 {0 6.366e6}
} -returnCodes error -match glob -result {*not capacitive*}

test probe-3 {no response fails} -body {
    noise::capacitance 1e4 {0 0}
} -returnCodes error -match glob -result {*no response*}

test probe-4 {a magnitude ratio of complex values} -body {
    list [noise::ratio {3 4} {0 5}] [noise::ratio {0 5} {3 4}] [noise::ratio {0 1} {0 2}]
} -result {1.0 1.0 0.5}

test probe-5 {a zero denominator fails} -body {
    noise::ratio {1 0} {0 0}
} -returnCodes error -result {ratio: zero denominator}

# ----------------------------------------------------------------------------
# Root sum of squares
# ----------------------------------------------------------------------------
test rss-1 {three and four make five} -body {
    noise::rss {3 4}
} -result 5.0

test rss-2 {order does not matter} -body {
    noise::rss {4 3}
} -result 5.0

test rss-3 {the planned terms} -body {
    near [noise::rss {40 81 60 80}] [expr {sqrt(1600 + 6561 + 3600 + 6400)}] 1e-12
} -result 1

test rss-4 {a negative term fails} -body {
    noise::rss {3 -4}
} -returnCodes error -match glob -result {*'-4' is not a non-negative number}

test rss-5 {a nan term fails} -body {
    noise::rss {3 nan}
} -returnCodes error -match glob -result {*'nan' is not a non-negative number}

# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------
proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-1 {a clean run has no faults} -body {
    noise::log_faults [read_case ngspice_clean.log]
} -result {}

test log-2 {a failed operating point is a fault} -body {
    set faults [noise::log_faults [read_case ngspice_no_op.log]]
    list [expr {"Warning: source stepping failed" in $faults}] \
        [llength [lsearch -all -glob $faults {*Transient op*}]]
} -result {1 2}

test log-3 {an aborted analysis is a fault} -body {
    noise::log_faults [read_case ngspice_aborted.log]
} -result {{doAnalyses: Too many iterations without convergence} {noise simulation(s) aborted} {Error: no such plot named noise2}}

# ----------------------------------------------------------------------------
# Flat extracted core
# ----------------------------------------------------------------------------
proc read_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

test flat-1 {instance nets of one subcircuit, continuation lines joined} -body {
    set nets [noise::subckt_nets [read_case netlist_flat.spice] column]
    list [dict keys $nets] [dict get $nets x8] [dict get $nets x27]
} -result {{x0 x8 x27} {xbuf_xamp_d1 out xbuf_xamp_tail vss} {out xcds_clampb xcds_mc vss}}

test flat-2 {a subcircuit that is not defined fails} -body {
    noise::subckt_nets [read_case netlist_flat.spice] buffer
} -returnCodes error -match glob -result {*defines subcircuit buffer 0 times}

test flat-3 {an instance line with no nets fails} -body {
    noise::subckt_nets ".subckt column a\nX1 w=1\n.ends\n" column
} -returnCodes error -match glob -result {*has no nets}

test flat-4 {the first rule in order wins, whichever net comes first} -body {
    set rules {xcds_ cds xbuf_ buffer}
    list [noise::net_group {out xcds_clampb xbuf_n1} $rules core] \
        [noise::net_group {xbuf_n1 out xcds_clampb} $rules core] \
        [noise::net_group {xbuf_n1 out} $rules core] \
        [noise::net_group {vdd vdd} $rules core]
} -result {cds cds buffer core}

test read-plot-name {a raw file of another plot fails} -body {
    noise::read_plot [case probe_ac.txt] "Noise Spectral Density*"
} -returnCodes error -match glob -result {*holds the plot 'AC Analysis'}

test point-single {the one point of a single-frequency run} -body {
    set raw [noise::read_plot [case probe_ac.txt] "AC Analysis*"]
    lindex [noise::point $raw frequency] 0
} -result 1.000000000000000e+04

test point-many {a vector of many points is not a single value} -body {
    noise::point [noise::read_raw [case noise_spectra.txt]] frequency
} -returnCodes error -match glob -result {*points, one expected}

cleanupTests
