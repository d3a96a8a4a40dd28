#!/usr/bin/env tclsh
# ============================================================================
# ripple_plot.tcl  Output ripple against supply sine frequency
# ============================================================================
namespace eval ripple {
    variable folder [file dirname [file normalize [info script]]]
}
source [file join $ripple::folder noise_lib.tcl]
source [file join $ripple::folder datasheet.tcl]
source [file join $ripple::folder common.tcl]

namespace eval ripple {
    namespace import ::bench::*
    variable deck    [file join $folder ripple.spice]
    variable columns {khz fast_pp_mv slow_pp_mv fast_shift_mv slow_shift_mv}
    variable goal_mv 2
}

# ----------------------------------------------------------------------------
# Ripple bench runs
# ----------------------------------------------------------------------------
# Frequencies in kHz that the deck sweeps when no band is chosen
proc ripple::deck_frequencies {path} {
    set text [read_text $path]
    if {![regexp -line {^set frequencies = \(([0-9 ]+)\)$} $text -> list]} {
        error "$path sets no frequency list"
    }
    return [lsort -integer [regexp -all -inline {\d+} $list]]
}

# Per-frequency ripple and shift of one run log, as a dict from kHz to
# {pp shift}. The run's worst figures must be there too, because ngspice
# prints them last and a log without them stopped early.
proc ripple::read_log {path} {
    set text [read_text $path]
    set faults [noise::log_faults $text]
    if {[llength $faults]} {
        error "$path: [lindex $faults 0]"
    }
    set figures [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {![regexp {^(pp_mv_|shift_mv|ripple_pp_mv)} $line]} {
            continue
        }
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] || ![noise::finite $value]} {
            error "$path line $number is not a figure: $line"
        }
        if {[dict exists $figures $name]} {
            error "$path prints $name twice"
        }
        dict set figures $name $value
    }
    foreach name {ripple_pp_mv shift_mv} {
        if {![dict exists $figures $name]} {
            error "$path prints no $name"
        }
    }

    set result [dict create]
    dict for {name value} $figures {
        if {![regexp {^pp_mv_(\d+)khz$} $name -> khz]} {
            continue
        }
        if {![dict exists $figures shift_mv_${khz}khz]} {
            error "$path prints no shift_mv_${khz}khz"
        }
        dict set result [expr {$khz + 0}] [list $value [dict get $figures shift_mv_${khz}khz]]
    }
    dict for {name value} $figures {
        if {[regexp {^shift_mv_(\d+)khz$} $name -> khz] && ![dict exists $result [expr {$khz + 0}]]} {
            error "$path prints no pp_mv_${khz}khz"
        }
    }
    if {![dict size $result]} {
        error "$path prints no frequency"
    }
    return $result
}

# Every frequency of one corner in both modes, merged over the bands, as a
# dict from mode (fast, slow) to kHz to {pp shift}. Each frequency must come
# exactly once in each mode.
proc ripple::read_runs {folder corner frequencies} {
    set runs [dict create fast {} slow {}]
    set found 0
    foreach path [lsort [glob -nocomplain -directory [file join $folder ripple] -type d *]] {
        set name [file tail $path]
        if {![regexp {^(.+?)(?:_band_\d+)?_fast_([01])(?:\.0)?$} $name -> where level] || $where ne $corner} {
            continue
        }
        incr found
        set mode [expr {$level ? "fast" : "slow"}]
        dict for {khz values} [read_log [file join $path run.log]] {
            if {[dict exists $runs $mode $khz]} {
                error "$name gives $khz kHz again"
            }
            dict set runs $mode $khz $values
        }
    }
    if {!$found} {
        error "[file join $folder ripple] holds no run at $corner"
    }
    foreach mode {fast slow} {
        set missing {}
        foreach khz $frequencies {
            if {![dict exists $runs $mode $khz]} {
                lappend missing $khz
            }
        }
        if {[llength $missing]} {
            error "the $mode runs at $corner give no figure at [join $missing {, }] kHz"
        }
        foreach khz [dict keys [dict get $runs $mode]] {
            if {$khz ni $frequencies} {
                error "the $mode runs at $corner give $khz kHz, which the deck does not sweep"
            }
        }
    }
    return $runs
}

# ----------------------------------------------------------------------------
# Recorded figures
# ----------------------------------------------------------------------------
# Reads a file that write_data made. Comment lines start with #, the first
# other line names the columns, and every row gives all of them.
proc ripple::read_data {path} {
    variable columns
    set runs [dict create fast {} slow {}]
    set header 0
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path line $number names the columns '$line', not '$columns'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number has [llength $fields] fields: $line"
        }
        lassign $fields khz fast_pp slow_pp fast_shift slow_shift
        if {![string is integer -strict $khz] || $khz <= 0} {
            error "$path line $number: '$khz' is not a frequency in kHz"
        }
        foreach value [lrange $fields 1 end] {
            if {![noise::finite $value] || $value < 0} {
                error "$path line $number: '$value' is not a figure"
            }
        }
        set khz [expr {$khz + 0}]
        if {[dict exists $runs fast $khz]} {
            error "$path line $number gives $khz kHz again"
        }
        dict set runs fast $khz [list $fast_pp $fast_shift]
        dict set runs slow $khz [list $slow_pp $slow_shift]
    }
    if {!$header} {
        error "$path has no column line"
    }
    if {![dict size [dict get $runs fast]]} {
        error "$path holds no frequency"
    }
    return $runs
}

proc ripple::write_data {path runs notes} {
    variable columns
    set name [file tail $path]
    set text "# [string repeat = 76]\n"
    append text "# $name  Generated by bench/ripple_plot.tcl record\n"
    append text "# [string repeat = 76]\n"
    foreach note $notes {
        append text "# $note\n"
    }
    append text "\n[format {%-8s %-11s %-11s %-14s %s} {*}$columns]\n"
    foreach khz [lsort -integer [dict keys [dict get $runs fast]]] {
        lassign [dict get $runs fast $khz] fast_pp fast_shift
        lassign [dict get $runs slow $khz] slow_pp slow_shift
        append text [format "%-8d %-11.4f %-11.4f %-14.4f %.4f\n" $khz $fast_pp $slow_pp $fast_shift $slow_shift]
    }
    write_text $path $text
}

proc ripple::worst {runs mode index} {
    set values [lmap khz [dict keys [dict get $runs $mode]] {lindex [dict get $runs $mode $khz] $index}]
    return [tcl::mathfunc::max {*}$values]
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
proc ripple::plot {before after picture folder title} {
    variable goal_mv
    file mkdir $folder
    set curves {}
    foreach {label runs} [list before $before after $after] {
        foreach mode {fast slow} {
            set text ""
            foreach khz [lsort -integer [dict keys [dict get $runs $mode]]] {
                append text "[expr {$khz * 1e3}] [lindex [dict get $runs $mode $khz] 0]\n"
            }
            set data [file join $folder ${label}_$mode.dat]
            write_text $data $text
            lappend curves $data "$label, $mode row" [expr {$label eq "before" ? 2 : 1}] \
                [expr {$mode eq "fast" ? 7 : 5}]
        }
    }
    set script "set terminal pngcairo size 640,400 font ',9'
set output '$picture'
set title \"$title\" noenhanced
set logscale xy
set format x '10^{%T}'
set xrange \[5e3:2e7\]
set xlabel 'supply sine frequency (Hz)'
set ylabel 'output ripple in the read window (mV pp)'
set grid
set key top left
plot $goal_mv with lines linewidth 2 dashtype 3 linecolor rgb 'gray40' title 'goal, $goal_mv mV pp'"
    set colour 0
    foreach {data label dash point} $curves {
        incr colour
        append script ", \\\n     '$data' using 1:2 with linespoints linewidth 2 dashtype $dash pointtype $point linecolor $colour title '$label'"
    }
    append script "\n"
    set path [file join $folder ripple.gnuplot]
    write_text $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# ripple_plot.tcl record SIM_COMMAND SPEC_FOLDER OUTPUT
# ripple_plot.tcl plot SPEC_FOLDER BEFORE PICTURE
proc ripple::main {arguments} {
    variable deck
    set usage "usage: ripple_plot.tcl record SIM_COMMAND SPEC_FOLDER OUTPUT | plot SPEC_FOLDER BEFORE PICTURE"
    if {[llength $arguments] != 4} {
        error $usage
    }
    set frequencies [deck_frequencies $deck]
    switch -- [lindex $arguments 0] {
        record {
            lassign $arguments - command folder output
            set runs [read_runs $folder tt $frequencies]
            lassign [datasheet::tree_state] commit tree
            set notes [list \
                "Command: tclsh bench/ripple_plot.tcl record \"$command\" $folder $output" \
                "Runs: $command, at commit $commit (tree $tree)" \
                "Output ripple pp in the read window and read shift in mV, 6 fF, tt"]
            write_data $output $runs $notes
            puts "record: $output"
        }
        plot {
            lassign $arguments - folder path picture
            set after  [read_runs $folder tt $frequencies]
            set before [read_data $path]
            set title "Output ripple from a 40 mV pp sine on VDD, 6 fF, tt (make ripple)"
            plot $before $after $picture [file join [file dirname $folder] plot] $title
            foreach {label runs} [list before $before after $after] {
                foreach mode {fast slow} {
                    puts "${label}_${mode}_pp_mv = [format %.4g [worst $runs $mode 0]]"
                    puts "${label}_${mode}_shift_mv = [format %.4g [worst $runs $mode 1]]"
                }
            }
            puts "plot: $picture"
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr "ripple_plot: $message"
        exit 1
    }
}
