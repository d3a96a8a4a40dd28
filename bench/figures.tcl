#!/usr/bin/env tclsh
# ============================================================================
# figures.tcl  Every row's figure of two sign-offs side by side
# ============================================================================
# Usage: tclsh bench/figures.tcl BEFORE AFTER CONFIG...
# BEFORE and AFTER are build/signoff folders of two runs, and each CONFIG a
# sign-off configuration whose rows and limits are read. A figure may move
# by a tenth of its margin to the limit, and a settling, ripple or supply
# step figure by 0.02 mV.
source [file join [file dirname [file normalize [info script]]] record.tcl]

namespace eval figures {
    variable absolute_benches {settle ripple supply_step}
    variable absolute_allowance 0.02
}

# Name, figure and limits of each [[spec]] of a configuration and its include
proc figures::limits {config} {
    set text [bench::read_text $config]
    set rows [dict create]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> include]} {
        set rows [figures::limits $include]
    }
    set current {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {[dict exists $current name]} {
                dict set rows [dict get $current name] $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create kind spec] : {}}]
            continue
        }
        if {![dict size $current] || ![regexp {^(name|figure|min|max)\s*=\s*("[^"]*"|[-0-9.eE+]+)} $line -> key value]} {
            continue
        }
        dict set current $key [string trim $value {"}]
    }
    if {[dict exists $current name]} {
        dict set rows [dict get $current name] $current
    }
    return $rows
}

# Allowed move of one figure, from its row and its value before
proc figures::allowance {row before} {
    variable absolute_benches
    variable absolute_allowance
    set bench [lindex [split [dict get $row figure] .] 0]
    if {$bench in $absolute_benches} {
        return $absolute_allowance
    }
    set limit [expr {[dict exists $row max] ? [dict get $row max] : [dict get $row min]}]
    return [expr {abs($before - $limit) / 10.0}]
}

# Figures of one run by row and place. The ripple rows once ran each band
# of the sweep apart (band=N in the place), and one run now sweeps them all,
# so a row's bands fold into the worst of them, which is the row's figure.
proc figures::values {folder config rows} {
    set path [file join $folder $config spec values.csv]
    set values [dict create]
    foreach entry [record::read_values $path] {
        set row [dict get $entry row]
        set where [regsub -all { band=\d+} [dict get $entry where] {}]
        set value [dict get $entry value]
        set key [list $row $where]
        if {[dict exists $values $key]} {
            if {![dict exists $rows $row]} {
                error "$config: no row $row to fold its places"
            }
            set old [dict get $values $key]
            set value [expr {[dict exists $rows $row max] ? max($old, $value) : min($old, $value)}]
        }
        dict set values $key $value
    }
    return $values
}

# One line for each row and place, in the after run's order
proc figures::compare {before_folder after_folder configs} {
    set lines {}
    foreach config $configs {
        set name [file rootname [file tail $config]]
        set rows [figures::limits $config]
        set before [figures::values $before_folder $name $rows]
        set after [figures::values $after_folder $name $rows]
        dict for {key value} $before {
            if {![dict exists $after $key]} {
                error "$name: [join $key { at }] is missing from the run after"
            }
        }
        dict for {key value} $after {
            lassign $key row where
            if {![dict exists $rows $row]} {
                error "$name: no row $row in $config"
            }
            if {![dict exists $before $key]} {
                lappend lines [list $name $row $where - $value - - new]
                continue
            }
            set old [dict get $before $key]
            set change [expr {$value - $old}]
            set allowed [figures::allowance [dict get $rows $row] $old]
            set verdict [expr {abs($change) <= $allowed ? "within" : "over"}]
            lappend lines [list $name $row $where $old $value $change $allowed $verdict]
        }
    }
    return $lines
}

proc figures::number {value {digits 4}} {
    if {$value eq "-"} {
        return -
    }
    return [format %.${digits}g $value]
}

proc figures::table {lines} {
    set widths {8 20 28 10 10 10 10 6}
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set form "%-8s %-20s %-28s %10s %10s %10s %10s %-6s\n"
    set text "$rule\n[format $form Config Row Where Before After Change Allowed Verdict]$rule\n"
    foreach line $lines {
        lassign $line config row where old new change allowed verdict
        append text [format $form $config $row $where [figures::number $old 6] [figures::number $new 6] \
                         [figures::number $change] [figures::number $allowed] $verdict]
    }
    return "$text$rule\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh bench/figures.tcl BEFORE AFTER CONFIG..."
        exit 2
    }
    if {[catch {
        set lines [figures::compare [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]]
        puts -nonewline [figures::table $lines]
        set over [llength [lsearch -all -index 7 $lines over]]
        puts "$over of [llength $lines] figures moved by more than allowed"
    } message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
