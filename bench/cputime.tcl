#!/usr/bin/env tclsh
# ============================================================================
# cputime.tcl  CPU time of the ngspice run that calls it
# ============================================================================
# A deck ends with "shell tclsh $ROOT/bench/cputime.tcl". The shell between
# them may or may not stay, so the script climbs to the first ngspice above.
source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::bench::*

set process [pid]
while {[lindex [set fields [stat_line $process]] 0] ne "ngspice"} {
    set process [lindex $fields 2]
    if {$process <= 1} {
        puts stderr "cputime.tcl: no ngspice above process [pid]"
        exit 1
    }
}
print_cpu [cpu_seconds $process]
