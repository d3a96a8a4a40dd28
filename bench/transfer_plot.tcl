#!/usr/bin/env tclsh
# ============================================================================
# transfer_plot.tcl  Writes doc/transfer.png and doc/transfer.rst
# ============================================================================
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here datasheet.tcl]
source [file join $here model_lib.tcl]
source [file join $here common.tcl]
namespace import ::bench::*

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set transfer_config [file join $root bench transfer.toml]
set transfer_spec   [file join $root build signoff transfer.sim.transfer spec]
set transfer_log    [file join $root build runs transfer.log]
set model_folder    [file join $root build signoff column.sim.model spec model tt]
set model_log       [file join $root build runs transfer_model.log]
set folder          [file join $root build runs transfer]
set picture         [file join $root doc transfer.png]
set record          [file join $root doc transfer.rst]
set sources         {model/sweep.sv model/column_model.sv rtl/readout.sv rtl/sequencer.sv rtl/rowdecoder.sv}

# Model curve from 0 to 30 fF in 0.5 fF steps, one sequencer row each
set sweep_rows 61
set sweep_step 0.5
set markers    {6 16}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A SPICE value such as 3f or 0, in fF
proc femtofarads {text} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "'$text' is not a SPICE value"
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "'$text' has the unknown suffix '$suffix'"
    }
    return [format %.6g [expr {$mantissa * [dict get $scales $suffix] / 1e-15}]]
}

proc printed_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![record::finite $value]} {
                error "the model bench printed $name = $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
proc main {arguments} {
    global transfer_config transfer_spec transfer_log model_folder model_log folder picture record
    global sources sweep_rows sweep_step markers root

    if {[llength $arguments] != 2} {
        error "usage: transfer_plot.tcl TRANSFER_COMMAND MODEL_COMMAND"
    }
    lassign $arguments transfer_command model_command
    file mkdir $folder

    # transistor points
    set config [datasheet::read_config $transfer_config $root]
    set row [lindex [datasheet::spec_rows $config] 0]
    set wanted [lmap value [dict get $row at cs] {femtofarads $value}]
    set points [dict create]
    foreach entry [record::read_values [file join $transfer_spec values.csv]] {
        if {![regexp {(?:^| )cs=(\S+)} [dict get $entry where] -> cs]} {
            error "values.csv: '[dict get $entry where]' names no cs"
        }
        dict set points [femtofarads $cs] [dict get $entry value]
    }
    set printed [read_text $transfer_log]
    set failures {}
    foreach cs $wanted {
        if {![dict exists $points $cs]} {
            set line "no value and no line printed"
            foreach text [split $printed "\n"] {
                if {[regexp {^transfer (\S+) (.*): (.*)$} $text -> corner where said]
                        && [regexp {(?:^| )cs=(\S+)} $where -> given] && [femtofarads $given] == $cs} {
                    set line $said
                }
            }
            lappend failures [list $cs $line]
        }
    }
    if {[dict size $points] < 2} {
        error "the transfer run gave [dict size $points] points"
    }

    # model curve
    set figures [file join $model_folder figures_fast.txt]
    if {![file readable $figures]} {
        error "cannot read $figures"
    }
    set vvp [file join $folder sweep.vvp]
    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -Wall -Psweep.ROWS=$sweep_rows -s sweep -o $vvp {*}$paths 2>@1} message]} {
        error "iverilog: $message"
    }
    set bolometers ""
    for {set index 0} {$index < $sweep_rows} {incr index} {
        append bolometers [format "%.1fe-15\n" [expr {$index * $sweep_step}]]
    }
    write_text [file join $folder bolometers.txt] $bolometers
    if {[catch {exec vvp -n $vvp +figures=$figures +bolometers=[file join $folder bolometers.txt] 2>@1} output]} {
        error "model sweep failed: $output"
    }
    write_text [file join $folder sweep.log] $output
    set curve [model::sweep_outputs $output $sweep_rows]
    set model_at [dict create]
    set text ""
    for {set index 0} {$index < $sweep_rows} {incr index} {
        set cs [format %.6g [expr {$index * $sweep_step}]]
        set key [format %.4g [expr {$cs * 1e-15}]]
        if {![dict exists $curve $key]} {
            error "model sweep has no row at $cs fF"
        }
        dict set model_at $cs [dict get $curve $key]
        append text "$cs [dict get $curve $key]\n"
    }
    write_text [file join $folder model.dat] $text

    set text ""
    foreach cs [lsort -real [dict keys $points]] {
        append text "$cs [dict get $points $cs]\n"
    }
    write_text [file join $folder points.dat] $text

    # plot
    set script "set terminal pngcairo size 640,400 font ',9'
set output '$picture'
set title 'Output at the read time, tt, fast row (make transfer)'
set xlabel 'CS (fF)'
set ylabel 'output (V)'
set xrange \[0:30\]
set grid
set key bottom right
"
    foreach marker $markers {
        append script "set arrow from $marker, graph 0 to $marker, graph 1 nohead dashtype 2 linecolor rgb 'gray40'\n"
        append script "set label '$marker fF' at $marker, graph 0.95 offset 0.5,0 textcolor rgb 'gray40'\n"
    }
    append script "plot '[file join $folder model.dat]' using 1:2 with lines linewidth 2 title 'model, extracted block figures', \\
     '[file join $folder points.dat]' using 1:2 with points pointtype 7 pointsize 1.2 title 'transistors, extracted'
"
    write_text [file join $folder transfer.gnuplot] $script
    if {[catch {exec gnuplot [file join $folder transfer.gnuplot] 2>@1} message]} {
        error "gnuplot failed: $message"
    }

    # record
    set lines {}
    foreach cs [lsort -real [dict keys $points]] {
        if {![dict exists $model_at $cs]} {
            error "the model curve has no point at $cs fF"
        }
        set transistor [dict get $points $cs]
        set model [dict get $model_at $cs]
        set difference [format %.1f [expr {($model - $transistor) * 1e3}]]
        if {$difference == 0} {
            set difference 0.0
        }
        lappend lines [list [format %g $cs] [format %.4f $transistor] [format %.4f $model] $difference]
    }
    set swings {}
    foreach source [list $points $model_at] {
        foreach cs $markers {
            if {![dict exists $source $cs]} {
                error "no point at $cs fF for the swing"
            }
        }
        lappend swings [format %.1f [expr {([dict get $source 16] - [dict get $source 6]) * 1e3}]]
    }
    set bench [printed_figures [read_text [file join $model_folder command.log]]]
    foreach name {model_swing_mv_fast transistor_swing_mv_fast swing_error_pct_fast} {
        if {![dict exists $bench $name]} {
            error "the model bench printed no $name"
        }
    }
    lassign [datasheet::tree_state] commit tree

    set doc ".. ===========================================================================\n"
    append doc ".. transfer.rst  Generated by bench/transfer_plot.tcl (make transfer)\n"
    append doc ".. ===========================================================================\n\n"
    append doc [datasheet::underline "Transfer at the Typical Corner" =] "\n"
    append doc "The output level at the read time was simulated at the typical corner (tt, 1.8 V, 27 C) in a fast row for [llength $wanted] bolometer values from 0 to 30 fF, with the pixel and the column core extracted, by ``$transfer_command``. "
    append doc "The rest of the row carries the same CS, as in the swing bench. "
    append doc "The model curve is model/sweep.sv in Icarus over 0 to 30 fF in $sweep_step fF steps, with the figures_fast.txt that ``$model_command`` wrote from its block runs on the extracted cells. "
    append doc "The record was written at commit $commit (tree $tree).\n\n"
    append doc ".. image:: transfer.png\n\n"
    append doc "Each transistor point is compared below with the model at the same CS.\n\n"
    append doc [datasheet::list_table {{CS (fF)} {Transistors (V)} {Model (V)} {Model less transistors (mV)}} $lines] "\n"
    append doc "From 16 to 6 fF the transistor points swing [lindex $swings 0] mV and the model curve [lindex $swings 1] mV. "
    append doc "In its own runs the model bench printed a model swing of [dict get $bench model_swing_mv_fast] mV against [dict get $bench transistor_swing_mv_fast] mV on the transistors, an error of [dict get $bench swing_error_pct_fast] percent (fast row).\n\n"
    if {[llength $failures]} {
        append doc "These points gave no value.\n\n"
        foreach failure $failures {
            append doc "- [lindex $failure 0] fF: [lindex $failure 1]\n"
        }
        append doc "\n"
    } else {
        append doc "Every point of the transfer run gave a value.\n\n"
    }
    append doc "The transfer run printed these lines.\n\n[record::literal $printed]\n"
    append doc "The model run printed these lines.\n\n[record::literal [read_text $model_log]]"
    write_text $record $doc

    puts "points = [dict size $points]"
    puts "failures = [llength $failures]"
    puts "transistor_swing_mv = [lindex $swings 0]"
    puts "model_swing_mv = [lindex $swings 1]"
    puts "plot: [file tail $picture], record: [file tail $record]"
    if {[llength $failures]} {
        error "[llength $failures] transfer points failed"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "transfer_plot: $message"
    exit 1
}
