# ============================================================================
# model.test  Tests of the model bench's measurement procedures
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench model_lib.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc read_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
test table-read {names and columns of a wrdata table} -body {
    set table [model::read_table [case model_table.txt]]
    list [dict get $table names] [model::column $table v(col)]
} -result {{v-sweep v(col)} {5.00000000e-01 6.00000000e-01 7.00000000e-01 7.50000000e-01}}

test table-missing {a missing table fails} -body {
    model::read_table [case model_none.txt]
} -returnCodes error -match glob -result {cannot read *}

test table-no-header {a table without vector names fails} -body {
    model::read_table [case model_noheader.txt]
} -returnCodes error -match glob -result {*no header of vector names}

test table-short {a short row fails} -body {
    model::read_table [case model_short.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields, 2 expected}

test table-nan {a field that is not a number fails} -body {
    model::read_table [case model_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test table-no-vector {asking for a vector that is not there fails} -body {
    model::column [model::read_table [case model_table.txt]] v(out)
} -returnCodes error -match glob -result {*has no vector v(out)}

test table-single {a table of four points is not a single value} -body {
    model::single [model::read_table [case model_table.txt]] v(col)
} -returnCodes error -match glob -result {*4 points, one expected}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
test at-between {interpolation between points} -body {
    format %.4f [model::at {0 1 2} {0 10 30} 1.5]
} -result 20.0000

test at-outside {a point outside the curve fails} -body {
    model::at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*does not reach 2.5}

test at-falling {a curve whose x falls fails} -body {
    model::at {0 2 1} {0 10 30} 0.5
} -returnCodes error -match glob -result {*does not rise at point 2}

test slope-line {slope of a line of known gain and sign} -body {
    set xs {0 0.1 0.2 0.3 0.4 0.5}
    set ys [lmap x $xs {expr {1.2 - 0.93 * $x}}]
    format %.4f [model::slope $xs $ys 0.1 0.4]
} -result -0.9300

test slope-window {points outside the window do not count} -body {
    format %.4f [model::slope {0 1 2 3 4} {0 1 2 30 40} 0 2]
} -result 1.0000

test slope-empty {a window with one point fails} -body {
    model::slope {0 1 2} {0 1 2} 0.5 1.5
} -returnCodes error -match glob -result {*fewer than two points*}

test mean-order {mean of a ramp, bounds in both orders} -body {
    set xs {0 1 2 3}
    set ys {0 2 4 6}
    list [format %.4f [model::mean_between $xs $ys 0.5 2.5]] [format %.4f [model::mean_between $xs $ys 2.5 0.5]]
} -result {3.0000 3.0000}

test mean-kink {mean across a kink weighs each piece by its length} -body {
    format %.4f [model::mean_between {0 1 3} {0 2 2} 0 3]
} -result 1.6667

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
test capacitance-current {16 fF from its current at 100 kHz, either sign} -body {
    set current [expr {2 * acos(-1) * 1e5 * 16e-15}]
    list [format %.3e [model::capacitance $current 1e5]] [format %.3e [model::capacitance -$current 1e5]]
} -result {1.600e-14 1.600e-14}

test capacitance-voltage {2.5 pF from its voltage under 1 A at 10 kHz} -body {
    set voltage [expr {1.0 / (2 * acos(-1) * 1e4 * 2.5e-12)}]
    format %.3e [model::capacitance_driven $voltage 1e4]
} -result 2.500e-12

test capacitance-bad {a zero or garbled voltage fails} -body {
    list [catch {model::capacitance_driven 0 1e4}] [catch {model::capacitance_driven nan 1e4}] \
        [catch {model::capacitance x 1e5}]
} -result {1 1 1}

test error-both-ways {a model 2 % high and 2 % low both read 2 %} -body {
    list [format %.3f [model::swing_error 0.357 0.350]] [format %.3f [model::swing_error 0.343 0.350]]
} -result {2.000 2.000}

test error-factor {a model at half the swing reads 50 %} -body {
    format %.1f [model::swing_error 0.175 0.350]
} -result 50.0

test error-bad {a transistor swing of zero, negative or garbled fails} -body {
    list [catch {model::swing_error 0.3 0}] [catch {model::swing_error 0.3 -0.3}] \
        [catch {model::swing_error 0.3 x}]
} -result {1 1 1}

test worst-order {the worst of unequal values in both orders} -body {
    list [model::worst {0.4 1.9}] [model::worst {1.9 0.4}]
} -result {1.9 1.9}

test worst-bad {no value or a garbled one fails} -body {
    list [catch {model::worst {}}] [catch {model::worst {0.4 x}}]
} -result {1 1}

# ----------------------------------------------------------------------------
# Model sweep output
# ----------------------------------------------------------------------------
test sweep-read {rows keyed by capacitance} -body {
    set outputs [model::sweep_outputs [read_case model_sweep.log] 2]
    list [dict get $outputs 6e-15] [dict get $outputs 1.6e-14]
} -result {0.834086 1.186000}

test sweep-short {fewer rows than asked fails} -body {
    model::sweep_outputs [read_case model_sweep.log] 11
} -returnCodes error -match glob -result {*printed 2 rows, 11 expected}

test sweep-garbled {a row whose output is not a number fails} -body {
    model::sweep_outputs [read_case model_sweep_garbled.log] 2
} -returnCodes error -match glob -result {*row 1: cs * out 'x'}

cleanupTests
