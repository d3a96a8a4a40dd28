# ============================================================================
# cost.test  Tests of the cost table's reader
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench cost.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cost_test_[pid]]

# A sign-off folder as signoff leaves it. The repository ignores spec/, so
# the logs are kept flat in cases/ and laid out here. Each entry names a
# file below the folder and the case it copies, or "-" for a short text.
proc lay_out {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach {path source} $files {
        file mkdir [file dirname [file join $folder $path]]
        if {$source eq "-"} {
            set channel [open [file join $folder $path] w]
            puts $channel "deck"
            close $channel
        } else {
            file copy [case $source] [file join $folder $path]
        }
    }
    return $folder
}

set known {
    column/spec/frame/tt_fast_1/run.sp                             -
    column/spec/frame/tt_fast_1/run.log                            cost_frame_fast.log
    column/spec/frame/tt_fast_0/run.sp                             -
    column/spec/frame/tt_fast_0/run.log                            cost_frame_slow.log
    column/spec/logic/tt/command.log                               cost_logic.log
    column/faults/hold_to_vdd/run.log                              cost_fault_verdict.log
    column/faults/hold_to_vdd/run/spec/supply_step/tt_fast_1/run.sp  -
    column/faults/hold_to_vdd/run/spec/supply_step/tt_fast_1/run.log cost_fault_step.log
    column/cells/column/extract.log                                cost_fault_verdict.log
    core/spec/settle/ff_hot_fast_1/run.sp                          -
    core/spec/settle/ff_hot_fast_1/run.log                         cost_settle.log
    core/drc/main.log                                              cost_fault_verdict.log
}

# ----------------------------------------------------------------------------
# Known folder
# ----------------------------------------------------------------------------
test collect-known {each bench's runs and CPU seconds, largest first} -body {
    cost::collect [lay_out known $known]
} -result {{core settle 1 40.0} {column logic 1 33.6} {column frame 2 26.25} {column {fault hold_to_vdd (supply_step)} 1 4.5}}

test table-known {the table of the known folder, total last} -body {
    cost::table [cost::collect [lay_out known $known]]
} -result {============= ======================================== ==== ========
Configuration Bench                                    Runs    CPU s
============= ======================================== ==== ========
core          settle                                      1     40.0
column        logic                                       1     33.6
column        frame                                       2     26.2
column        fault hold_to_vdd (supply_step)             1      4.5
============= ======================================== ==== ========
Total                                                     5    104.3
============= ======================================== ==== ========
}

# ----------------------------------------------------------------------------
# Faulty folders
# ----------------------------------------------------------------------------
test missing-log {a deck run without its log fails} -body {
    cost::collect [lay_out nolog {core/spec/settle/tt_fast_1/run.sp -}]
} -returnCodes error -match glob -result {cannot read */run.log}

test missing-line {a log without its CPU line fails} -body {
    cost::collect [lay_out nocpu {core/spec/settle/tt_fast_1/run.sp - core/spec/settle/tt_fast_1/run.log cost_nocpu.log}]
} -returnCodes error -match glob -result {*has no CPU time}

test garbled-line {a CPU line that is not a number fails} -body {
    cost::collect [lay_out garbled {core/spec/settle/tt_fast_1/run.sp - core/spec/settle/tt_fast_1/run.log cost_garbled.log}]
} -returnCodes error -match glob -result {*has a garbled CPU time*}

test twice-line {a log with two CPU lines fails} -body {
    cost::collect [lay_out twice {core/spec/settle/tt_fast_1/run.sp - core/spec/settle/tt_fast_1/run.log cost_twice.log}]
} -returnCodes error -match glob -result {*has 2 CPU times}

test stray-folder {a run folder at an unknown depth fails} -body {
    cost::collect [lay_out stray {core/spec/settle/extra/tt_fast_1/run.sp - core/spec/settle/extra/tt_fast_1/run.log cost_settle.log}]
} -returnCodes error -match glob -result {*is no bench run folder*}

test empty-folder {a folder with no bench run fails} -body {
    cost::collect [lay_out empty {core/drc/main.log cost_settle.log}]
} -returnCodes error -match glob -result {no bench run under *}

test absent-folder {an absent folder fails} -body {
    cost::collect [file join $scratch none]
} -returnCodes error -match glob -result {no run folders at *}

file delete -force $scratch
cleanupTests
