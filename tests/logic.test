# ============================================================================
# logic.test  Tests of the logic bench's runs and result lines
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench logic.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc case_text {name} {
    return [bench::read_text [case $name]]
}

# Small testbenches are compiled into a folder of their own.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_test_[pid]]
file delete -force -- $scratch
file mkdir $scratch

proc testbench {name body} {
    set path [file join $::scratch $name.sv]
    bench::write_text $path "module $name;\n$body\nendmodule\n"
    return [logic::compile $::scratch $name [list $path]]
}

# ----------------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------------
test figure-known {a run ending in failures = 3 reads as 3} -body {
    logic::figure [case_text logic_known.log] failures
} -result 3

test figure-reset {the reset testbench's line reads as its count} -body {
    logic::figure [case_text logic_reset.log] unknown_outputs
} -result 0

test figure-missing {a run that stops before its last line fails} -body {
    logic::figure [case_text logic_missing.log] failures
} -returnCodes error -match glob -result {last line is 'check select  0 failed', not 'failures = N'}

test figure-garbled {a last line that is not a count fails} -body {
    logic::figure [case_text logic_garbled.log] failures
} -returnCodes error -match glob -result {last line is 'failures = 0x'*}

test figure-fatal {a run stopped by a fatal error fails} -body {
    logic::figure [case_text logic_fatal.log] failures
} -returnCodes error -match glob -result {last line is 'Time: 0*}

test figure-other {another testbench's figure fails} -body {
    logic::figure [case_text logic_known.log] unknown_outputs
} -returnCodes error -match glob -result {*not 'unknown_outputs = N'}

test figure-empty {no output fails} -body {
    logic::figure "\n\n" failures
} -returnCodes error -result {no output}

test figure-negative {a signed count fails} -body {
    logic::figure "failures = -1\n" failures
} -returnCodes error -match glob -result {last line is 'failures = -1'*}

# ----------------------------------------------------------------------------
# Printed summary
# ----------------------------------------------------------------------------
test summary-lines {summary lines come first, then the failures, without the figure} -body {
    set lines [logic::summary [case_text logic_known.log]]
    list [llength $lines] [lindex $lines 0] [string match {FAIL output:*} [lindex $lines end]] \
        [lsearch -glob $lines {failures =*}]
} -result {27 {rows 694 (fast 347, slow 347, after a mode flip 4), wraps 2, outputs 694} 1 -1}

test summary-limit {failures past the limit are counted, not listed} -setup {
    set saved $logic::shown
    set logic::shown 1
} -body {
    set lines [logic::summary [case_text logic_known.log]]
    list [llength [lsearch -all -glob $lines {FAIL *}]] [lindex $lines end]
} -cleanup {
    set logic::shown $saved
} -result {1 {2 more failure lines}}

# ----------------------------------------------------------------------------
# Compiling and running
# ----------------------------------------------------------------------------
test run-good {a finished run returns its output} -body {
    set image [testbench finished {initial begin $display("failures = 0"); $finish(0); end}]
    logic::figure [logic::simulate $::scratch finished $image {}] failures
} -result 0

test run-fatal {a run that ends in a fatal error fails} -body {
    set image [testbench fatal {initial $fatal(1, "no figures");}]
    logic::simulate $::scratch fatal $image {}
} -returnCodes error -match glob -result {fatal ended with status 1*no figures*}

test run-missing {a missing image fails} -body {
    logic::simulate $::scratch missing [file join $::scratch missing.vvp] {}
} -returnCodes error -match glob -result {missing ended with status*}

test compile-error {a source that does not compile fails} -body {
    testbench broken {initial begin $display("x") end}
} -returnCodes error -match glob -result {iverilog failed on broken:*}

file delete -force -- $scratch
cleanupTests
