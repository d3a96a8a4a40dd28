# ============================================================================
# model_lib.tcl  Tables and figures of the model's block runs
# ============================================================================
namespace eval model {}

proc model::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {double($value)}} number] && abs($number) < 1e300}]
}

# ----------------------------------------------------------------------------
# Tables written by ngspice
# ----------------------------------------------------------------------------
# A wrdata file written with wr_singlescale and wr_vecnames: a header of
# vector names, then one row of numbers a point. A missing file, a missing
# header, a short row or a field that is not a number is an error.
proc model::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names] || [model::finite [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [regexp -all -inline {\S+} $line]
        if {[llength $line] != [llength $names]} {
            error "$path: line $number has [llength $line] fields, [llength $names] expected"
        }
        foreach field $line {
            if {![model::finite $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        lappend rows $line
    }
    if {![llength $rows]} {
        error "$path holds no point"
    }
    return [dict create path $path names $names rows $rows]
}

proc model::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "[dict get $table path] has no vector $name"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# The one point of an operating point or single-frequency table
proc model::single {table name} {
    set values [model::column $table $name]
    if {[llength $values] != 1} {
        error "[dict get $table path]: $name has [llength $values] points, one expected"
    }
    return [lindex $values 0]
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
proc model::check_rising {xs what} {
    if {[llength $xs] < 2} {
        error "$what has fewer than two points"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs [expr {$k - 1}]]} {
            error "$what does not rise at point $k"
        }
    }
}

# Linear interpolation. A point outside the curve is an error.
proc model::at {xs ys x {what curve}} {
    model::check_rising $xs $what
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$what does not reach $x"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] >= $x} {
            break
        }
    }
    set x0 [lindex $xs [expr {$k - 1}]]
    set x1 [lindex $xs $k]
    set y0 [lindex $ys [expr {$k - 1}]]
    set y1 [lindex $ys $k]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Least-squares slope of the points with low <= x <= high
proc model::slope {xs ys low high {what curve}} {
    set count 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        if {$x >= $low && $x <= $high} {
            incr count
            set sx  [expr {$sx + $x}]
            set sy  [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$count < 2 || $spread <= 0} {
        error "$what has fewer than two points from $low to $high"
    }
    return [expr {($count * $sxy - $sx * $sy) / $spread}]
}

# Mean of a piecewise-linear curve between two points, in either order
proc model::mean_between {xs ys a b {what curve}} {
    set low  [expr {min($a, $b)}]
    set high [expr {max($a, $b)}]
    if {$high == $low} {
        return [model::at $xs $ys $low $what]
    }
    set edges [list $low]
    foreach x $xs {
        if {$x > $low && $x < $high} {
            lappend edges $x
        }
    }
    lappend edges $high
    set area 0.0
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set x0 [lindex $edges [expr {$k - 1}]]
        set x1 [lindex $edges $k]
        set area [expr {$area + 0.5 * ($x1 - $x0) * ([model::at $xs $ys $x0 $what] + [model::at $xs $ys $x1 $what])}]
    }
    return [expr {$area / ($high - $low)}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Capacitance from a 1 V AC drive: the imaginary current over omega
proc model::capacitance {current_imaginary frequency} {
    if {![model::finite $current_imaginary] || ![model::finite $frequency] || $frequency <= 0} {
        error "capacitance from current $current_imaginary at $frequency Hz"
    }
    return [expr {abs($current_imaginary) / (2.0 * acos(-1) * $frequency)}]
}

# Capacitance from a 1 A AC drive: one over omega times the voltage
proc model::capacitance_driven {voltage_magnitude frequency} {
    if {![model::finite $voltage_magnitude] || $voltage_magnitude <= 0 || $frequency <= 0} {
        error "capacitance from voltage $voltage_magnitude at $frequency Hz"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $frequency * $voltage_magnitude)}]
}

# Model swing against the transistor swing, in percent of the latter
proc model::swing_error {model transistor} {
    foreach value [list $model $transistor] {
        if {![model::finite $value]} {
            error "swing '$value' is not a number"
        }
    }
    if {$transistor <= 0} {
        error "transistor swing $transistor is not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

proc model::worst {values} {
    if {![llength $values]} {
        error "no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![model::finite $value]} {
            error "'$value' is not a number"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Rows printed by model/sweep.sv, "row N cs C out V", as a dict of output
# level by capacitance. Each row must come exactly once.
proc model::sweep_outputs {text rows} {
    set outputs [dict create]
    set seen {}
    foreach line [split $text "\n"] {
        if {[regexp {^row (\d+) cs (\S+) out (\S+)$} [string trim $line] -> row cs out]} {
            if {![model::finite $cs] || ![model::finite $out]} {
                error "model sweep row $row: cs '$cs' out '$out'"
            }
            if {$row in $seen} {
                error "model sweep row $row came twice"
            }
            lappend seen $row
            dict set outputs [format %.4g $cs] $out
        }
    }
    if {[llength $seen] != $rows} {
        error "model sweep printed [llength $seen] rows, $rows expected"
    }
    return $outputs
}
