# ============================================================================
# flow_lib.tcl  Figures read from the stock flow's reports
# ============================================================================
namespace eval flow {}

proc flow::read_report {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {text where} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The detailed router writes one record of three lines for each violation,
# and leaves the file empty when the route is clean.
proc flow::drc_count {path} {
    set count 0
    set number 0
    foreach line [split [read_report $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "$path: line $number is no violation record"
        }
    }
    return $count
}

# Antenna violations are counted by net, from the last check in the route
# log, which is the one run on the final route.
proc flow::antenna_count {path} {
    set found [regexp -all -inline -line {\[INFO ANT-0002\] Found (\S+) net violations\.} [read_report $path]]
    if {![llength $found]} {
        error "$path holds no antenna check"
    }
    set count [number [lindex $found end] "$path antenna count"]
    if {$count != int($count) || $count < 0} {
        error "$path: antenna count $count is not a count"
    }
    return [expr {int($count)}]
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
# side is max for setup and min for hold.
proc flow::slack {path side} {
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*\$" [read_report $path]]
    if {[llength $found] != 2} {
        error "$path holds [expr {[llength $found] / 2}] worst $side slack lines, not one"
    }
    return [number [lindex $found 1] "$path worst $side slack"]
}

proc flow::worst {values} {
    if {![llength $values]} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}$values]
}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
# Placed cells without the fill and tap cells, from the final cell type
# report.
proc flow::cell_count {path} {
    set text [read_report $path]
    if {![regexp {Cell type report:[^\n]*\n(.*?)\n\s*Total\s+(\S+)} $text -> rows total]} {
        error "$path holds no cell type report"
    }
    set count [number $total "$path total cells"]
    foreach kind {{Fill cell} {Tap cell}} {
        if {[regexp -line "^\\s*$kind\\s+(\\S+)\\s" $rows -> value]} {
            set count [expr {$count - [number $value "$path $kind"]}]
        }
    }
    return [expr {int($count)}]
}

proc flow::design_area {path} {
    set found [regexp -all -inline -line {^Design area (\S+) um\^2} [read_report $path]]
    if {![llength $found]} {
        error "$path holds no design area"
    }
    return [number [lindex $found end] "$path design area"]
}
