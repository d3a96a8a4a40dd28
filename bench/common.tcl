# ============================================================================
# common.tcl  File and setting helpers of the bench scripts
# ============================================================================
namespace eval bench {
    namespace export read_text write_text setting number_setting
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
