#!/usr/bin/env tclsh
# ============================================================================
# all.tcl  Runs every tests/*.test file and totals the results
# ============================================================================
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Each file runs in its own tclsh, so that one file's state or crash cannot
# reach another, and its cleanupTests line is read back for the totals.
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "tests: no test file found in $here"
    exit 1
}
foreach path $files {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr skipped $skip
        incr failed $fail
    } else {
        puts "$name did not finish"
        incr failed
    }
}

if {$skipped} {
    puts "$skipped skipped"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
