#!/usr/bin/env tclsh
# ============================================================================
# cost.tcl  CPU seconds of each bench from sign-off run folders
# ============================================================================
# Usage: tclsh bench/cost.tcl [build/signoff]
# A deck run is a folder with run.sp and a command run a folder with
# command.log. A planted fault's runs sit in FAULT/run/ below faults/.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval cost {}

# The one CPU line of a run's log, as bench::print_cpu writes it
proc cost::seconds {log} {
    set label $::bench::cpu_label
    set found [lsearch -all -inline -glob [split [bench::read_text $log] "\n"] "$label*"]
    if {[llength $found] == 0} {
        error "$log has no CPU time"
    }
    if {[llength $found] > 1} {
        error "$log has [llength $found] CPU times"
    }
    set line [lindex $found 0]
    if {![regexp {^ (\S+) s$} [string range $line [string length $label] end] -> seconds]
        || ![string is double -strict $seconds] || $seconds < 0} {
        error "$log has a garbled CPU time: $line"
    }
    return $seconds
}

# Configuration and part of a run folder below the root
proc cost::part {relative} {
    set parts [file split $relative]
    set config [lindex $parts 0]
    set rest [lrange $parts 1 end-1]
    if {[lindex $rest 0] eq "spec" && [llength $rest] == 2} {
        return [list $config [lindex $rest 1]]
    }
    if {[lindex $rest 0] eq "faults" && [lindex $rest 2] eq "run" && [lindex $rest 3] eq "spec" && [llength $rest] == 5} {
        return [list $config "fault [lindex $rest 1] ([lindex $rest 4])"]
    }
    error "$relative is no bench run folder that the table knows"
}

proc cost::folders {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        if {[file exists [file join $path run.sp]] || [file exists [file join $path command.log]]} {
            lappend found $path
        } else {
            lappend found {*}[cost::folders $path]
        }
    }
    return $found
}

# Runs and CPU seconds of each part, largest first
proc cost::collect {root} {
    if {![file isdirectory $root]} {
        error "no run folders at $root"
    }
    set root [file normalize $root]
    set totals [dict create]
    foreach folder [cost::folders $root] {
        set log [file join $folder run.log]
        if {![file exists [file join $folder run.sp]]} {
            set log [file join $folder command.log]
        }
        set seconds [cost::seconds $log]
        set key [cost::part [string range $folder [expr {[string length $root] + 1}] end]]
        dict update totals $key entry {
            if {![info exists entry]} {
                set entry {0 0.0}
            }
            lassign $entry runs sum
            set entry [list [expr {$runs + 1}] [expr {$sum + $seconds}]]
        }
    }
    if {![dict size $totals]} {
        error "no bench run under $root"
    }
    set rows {}
    dict for {key entry} $totals {
        lappend rows [list {*}$key {*}$entry]
    }
    return [lsort -real -decreasing -index 3 [lsort -index 1 [lsort -index 0 $rows]]]
}

# The table as reStructuredText, with the total last
proc cost::table {rows} {
    set widths {13 40 4 8}
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set text "$rule\n"
    append text [format "%-13s %-40s %4s %8s\n" Configuration Bench Runs "CPU s"]
    append text "$rule\n"
    set runs 0
    set sum 0.0
    foreach row $rows {
        lassign $row config part count seconds
        append text [format "%-13s %-40s %4d %8.1f\n" $config $part $count $seconds]
        incr runs $count
        set sum [expr {$sum + $seconds}]
    }
    append text "$rule\n"
    append text [format "%-13s %-40s %4d %8.1f\n" Total "" $runs $sum]
    append text "$rule\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]
    if {[catch {puts -nonewline [cost::table [cost::collect $root]]} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
