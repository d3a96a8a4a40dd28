# ============================================================================
# figures.test  Tests of the side-by-side figure table
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench figures.tcl]
cd [file join $here ..]

proc case {name} {
    return [file join $::here cases $name]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] figures_test_[pid]]
set config tests/cases/figures_config.toml

# A run's values.csv under NAME/figures_config/spec/, as signoff leaves it.
# The repository ignores spec/, so the files are kept flat in cases/.
proc lay_out {name values} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder figures_config spec]
    file copy [case $values] [file join $folder figures_config spec values.csv]
    return $folder
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
test limits-included {rows of the configuration and of its include} -body {
    set rows [figures::limits $config]
    list [lsort [dict keys $rows]] [dict get $rows swing min] [dict get $rows settle max] \
        [dict get $rows settle figure]
} -result {{settle swing} 250 1 settle.error_mv}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
test compare-known {changes, allowances and verdicts of a known pair} -body {
    figures::compare [lay_out before figures_before.csv] [lay_out after figures_after.csv] [list $config]
} -result {{figures_config swing {tt fast=1} 350 359 9 10.0 within} {figures_config swing {tt fast=0} 300 306 6 5.0 over} {figures_config settle {tt fast=1} 0.5 0.53 0.030000000000000027 0.02 over} {figures_config settle {tt fast=0} - 0.1 - - new}}

test compare-bands {a row's bands fold into their worst} -body {
    lindex [figures::compare [lay_out bands figures_bands.csv] [lay_out after figures_after.csv] [list $config]] 2
} -result {figures_config settle {tt fast=1} 0.51 0.53 0.020000000000000018 0.02 over}

test compare-missing {a figure of the run before that the run after lacks fails} -body {
    figures::compare [lay_out before figures_before.csv] [lay_out short figures_short.csv] [list $config]
} -returnCodes error -match glob -result {*is missing from the run after}

test compare-unknown {a figure of no row in the configuration fails} -body {
    figures::compare [lay_out before figures_before.csv] [lay_out unknown figures_unknown.csv] [list $config]
} -returnCodes error -match glob -result {*no row noise in*}

test compare-absent {an absent run folder fails} -body {
    figures::compare [file join $scratch none] [lay_out after figures_after.csv] [list $config]
} -returnCodes error -match glob -result {cannot read *values.csv}

file delete -force $scratch
cleanupTests
