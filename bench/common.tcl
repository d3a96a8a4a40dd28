# ============================================================================
# common.tcl  File and setting helpers of the bench scripts
# ============================================================================
namespace eval bench {
    namespace export read_text write_text setting number_setting stat_line cpu_seconds print_cpu
    variable cpu_label "CPU time of this run:"
}

proc bench::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A variable that the sign-off tool sets for a command bench
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::number_setting {name} {
    set value [bench::setting $name]
    if {![string is double -strict $value] || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
        error "$name is '$value', not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------
# User and system seconds of a process and of the children that it has
# waited for, from fields 14 to 17 of its stat line. The name in brackets
# may hold spaces, so the fields are counted from its closing bracket.
proc bench::stat_line {pid} {
    set text [bench::read_text /proc/$pid/stat]
    set close [string last ")" $text]
    set open [string first "(" $text]
    if {$open < 0 || $close < $open} {
        error "cannot read the stat line of process $pid"
    }
    set name [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    return [list $name {*}[string range $text [expr {$close + 2}] end]]
}

proc bench::cpu_seconds {pid} {
    set fields [bench::stat_line $pid]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {12 13 14 15} {
        set total [expr {$total + [lindex $fields $index]}]
    }
    return [expr {$total / double($ticks)}]
}

# The line that the cost table reads from every run's log
proc bench::print_cpu {seconds} {
    variable cpu_label
    puts [format "%s %.2f s" $cpu_label $seconds]
}
