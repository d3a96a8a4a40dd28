#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl  Readout logic and reset testbenches in Icarus
# ============================================================================
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval logic {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ------------------------------------------------------------------------
    # Settings
    # ------------------------------------------------------------------------
    variable rtl      {rtl/readout.sv rtl/sequencer.sv rtl/rowdecoder.sv}
    variable figures  tests/cases/model_figures_tt.txt
    variable shown    20

    # testbench, its figure, its own sources and its run arguments
    variable benches {
        logic_tb failures        {model/column_model.sv tb/logic_tb.sv} {+figures=@FIGURES@}
        reset_tb unknown_outputs {tb/reset_tb.sv}                       {}
    }
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# The figure is the testbench's last line, so output that stops early, as
# after a crash, never reads as a count.
proc logic::figure {text name} {
    set last [string trim [lindex [split [string trimright $text] "\n"] end]]
    if {$last eq ""} {
        error "no output"
    }
    if {![regexp "^[string map {. \\.} $name] = (\\d{1,9})\$" $last -> value]} {
        error "last line is '$last', not '$name = N'"
    }
    return [scan $value %d]
}

# Summary lines of a run and its first failures, the figure left out
proc logic::summary {text} {
    variable shown
    set lines [lrange [split [string trimright $text] "\n"] 0 end-1]
    set failures [lsearch -all -inline -glob $lines {FAIL *}]
    set result [lsearch -all -inline -not -glob $lines {FAIL *}]
    if {[llength $failures]} {
        lappend result {*}[lrange $failures 0 [expr {$shown - 1}]]
    }
    if {[llength $failures] > $shown} {
        lappend result "[expr {[llength $failures] - $shown}] more failure lines"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc logic::compile {folder top sources} {
    variable root
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set image [file join $folder $top.vvp]
    file delete -- $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths 2>@1} message]} {
        write_text [file join $folder $top.compile.log] $message
        error "iverilog failed on $top:\n$message"
    }
    return $image
}

# Each testbench stops itself at a simulated-time limit, so a run is bounded
# by its own clock count and never by wall time.
proc logic::simulate {folder top image arguments} {
    set log [file join $folder $top.log]
    file delete -- $log
    set failed [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    write_text $log $output
    if {$failed} {
        set code [lindex $::errorCode 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex $::errorCode 2]
        } else {
            set status $code
        }
        error "$top ended with status $status, see $log:\n[join [lrange [split $output \n] end-9 end] \n]"
    }
    return $output
}

proc logic::main {} {
    variable root
    variable rtl
    variable figures
    variable benches

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set figure_path [file join $root $figures]
    if {![file readable $figure_path]} {
        error "cannot read the model figures $figure_path"
    }

    set status 0
    set results {}
    foreach {top name sources arguments} $benches {
        set arguments [string map [list @FIGURES@ $figure_path] $arguments]
        if {[catch {
            set image [compile $folder $top [concat $rtl $sources]]
            set output [simulate $folder $top $image $arguments]
            set value [figure $output $name]
            foreach line [summary $output] {
                puts "$top: $line"
            }
            lappend results $name $value
        } message]} {
            puts stderr "logic: $top: $message"
            set status 1
        }
    }
    foreach {name value} $results {
        puts "$name = $value"
    }
    print_cpu [cpu_seconds [pid]]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} status]} {
        puts stderr "logic: $status"
        exit 1
    }
    exit $status
}
