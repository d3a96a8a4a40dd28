# ============================================================================
# datasheet.test  Tests of the results generator
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench datasheet.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# signoff's run folders hold a spec/ folder, which the repository ignores,
# so the known answer is kept flat and laid out as run folders here.
proc lay_out {target} {
    set known [case datasheet_known]
    file delete -force $target
    file mkdir $target
    foreach path [glob -directory $known *] {
        set name [file tail $path]
        if {[regexp {^(extracted|schematic)_([a-z_]+?)\.(run|log)$} $name -> view bench kind]} {
            file mkdir [file join $target $view]
            file copy $path [file join $target $view $bench.$kind]
        } elseif {[regexp {^(extracted|schematic)_([a-z_]+?)_(values\.csv|table\.md)$} $name -> view bench file]} {
            file mkdir [file join $target $view $bench spec]
            file copy $path [file join $target $view $bench spec $file]
        } elseif {[regexp {^model_([a-z_]+)_command\.log$} $name -> corner]} {
            file mkdir [file join $target extracted model spec model $corner]
            file copy $path [file join $target extracted model spec model $corner command.log]
        }
    }
    return $target
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The cells of the list-table line that starts with this where
proc table_line {text title where} {
    set start [string first "\n$title\n" $text]
    if {$start < 0} {
        error "no section $title"
    }
    set section [string range $text $start end]
    if {![regexp "\\n   \\* - [string map {( \\( ) \\)} $where]\\n((?:     - \[^\\n\]*\\n)+)" $section -> cells]} {
        error "no line $where under $title"
    }
    return [lmap line [split [string trimright $cells] "\n"] {string range $line 7 end}]
}

# Scratch files go to the system's temporary folder, not the working one
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch
set results [file join $scratch results]
set output  [file join $scratch results.rst]
set config  [case datasheet_known/column.toml]
set root    [case datasheet_known]
set swing_title "Output swing as CS falls from 16 to 6 fF (swing)"

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
test config-rows {rows of the included file, in order, with their benches} -body {
    set rows [datasheet::spec_rows [datasheet::read_config $config $root]]
    lmap row $rows {list [dict get $row name] [dict get $row bench] [datasheet::field $row at]}
} -result {{swing swing {fast {1 0}}} {settle settle {fast {1 0}}} {model model {}} {logic_bench logic {}}}

test config-corners {corners and a bench's own reason} -body {
    set loaded [datasheet::read_config $config $root]
    list [datasheet::corner_names $loaded] [dict get [datasheet::bench_entry $loaded logic] no_corners]
} -result {{tt ss} {logic simulation has no corner}}

test config-garbled {a key without its value fails} -body {
    datasheet::read_config [case datasheet_garbled.toml] $root
} -returnCodes error -match glob -result {*line 9: no value at*}

test config-unclosed {an array left open in an inline table fails} -body {
    datasheet::read_config [case datasheet_unclosed.toml] $root
} -returnCodes error -match glob -result {*line 7: array not closed}

test config-missing {a missing configuration fails} -body {
    datasheet::read_config [case datasheet_none.toml] $root
} -returnCodes error -match glob -result {cannot read *}

# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------
test stamp-read {a finished run's stamp} -body {
    set stamp [datasheet::read_stamp [case datasheet_known/extracted_swing.run]]
    list [dict get $stamp commit] [dict get $stamp status] [datasheet::taken_corners [dict get $stamp command]]
} -result {abc1234 0 tt}

test stamp-no-commit {a stamp without its commit fails} -body {
    datasheet::read_stamp [case datasheet_nocommit.run]
} -returnCodes error -match glob -result {*has no commit}

test stamp-missing {a missing stamp fails} -body {
    datasheet::read_stamp [case datasheet_none.run]
} -returnCodes error -match glob -result {cannot read *}

test values-text {a value that is not a number fails} -body {
    datasheet::rows_by_name [case datasheet_text_values.csv] {configured}
} -returnCodes error -match glob -result {*is not a number}

test values-view {extracted figures read as a schematic run fail} -body {
    datasheet::rows_by_name [case datasheet_wrong_view.csv] {schematic}
} -returnCodes error -match glob -result {*of the configured view, not schematic}

test verdicts-read {signoff's status of each row} -body {
    dict get [datasheet::read_verdicts [case datasheet_sign_off_table.md]] "Output settling error"
} -result {not measured}

# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
proc model_folder {log} {
    set folder [file join $::scratch datasheet_model]
    file delete -force $folder
    file mkdir [file join $folder spec model tt]
    file copy $log [file join $folder spec model tt command.log]
    return $folder
}

test model-known {both swings of a corner} -body {
    datasheet::read_model_swings [model_folder [case datasheet_known/model_tt_command.log]]
} -result {tt {model_swing_mv_fast 350.12 model_swing_mv_slow 352.40}}

test model-nan {a swing that is not a number fails} -body {
    datasheet::read_model_swings [model_folder [case datasheet_model_nan.log]]
} -returnCodes error -match glob -result {*model_swing_mv_fast is 'nan', not a number}

test model-half {a log with one mode's swing only fails} -body {
    datasheet::read_model_swings [model_folder [case datasheet_model_half.log]]
} -returnCodes error -match glob -result {*prints model_swing_mv_fast only}

test model-failed {a corner whose bench printed no swing is named, not dropped} -body {
    dict get [datasheet::read_model_swings [model_folder [case datasheet_model_failed.log]]] tt missing
} -match glob -result {the model bench printed no swing at tt (see *command.log)}

# ----------------------------------------------------------------------------
# Worst and newer
# ----------------------------------------------------------------------------
set floor   {name swing min 250}
set ceiling {name settle max 1}
set window  {name level min 1 max 2}

test worst-min-rising {the lower of two values under a minimum} -body {
    datasheet::worst $floor {300 260}
} -result 260

test worst-min-falling {the lower of two values under a minimum, other order} -body {
    datasheet::worst $floor {260 300}
} -result 260

test worst-max-rising {the higher of two values under a maximum} -body {
    datasheet::worst $ceiling {0.5 0.9}
} -result 0.9

test worst-max-falling {the higher of two values under a maximum, other order} -body {
    datasheet::worst $ceiling {0.9 0.5}
} -result 0.9

test worst-window {the value nearest either end of a window, both orders} -body {
    list [datasheet::worst $window {1.2 1.9}] [datasheet::worst $window {1.9 1.2}]
} -result {1.9 1.9}

test worst-text {a value that is not a number fails} -body {
    datasheet::worst $floor {300 none}
} -returnCodes error -result {'none' is not a number}

test worst-none {no value fails} -body {
    datasheet::worst $floor {}
} -returnCodes error -result {no value to take the worst of}

test newer-both-orders {the newer file, whichever comes first} -body {
    set folder [file join $::scratch datasheet_newer]
    file mkdir $folder
    set old [file join $folder old.csv]
    set new [file join $folder new.csv]
    foreach path [list $old $new] {
        close [open $path w]
    }
    file mtime $old 1700000000
    file mtime $new 1700000100
    list [file tail [datasheet::newer $old $new]] [file tail [datasheet::newer $new $old]] \
        [file tail [datasheet::newer $old [file join $folder none.csv]]] [datasheet::newer "" ""]
} -result {new.csv new.csv old.csv {}}

# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
test write-known {figures, reasons and runs of the known answer} -body {
    lay_out $results
    set count [datasheet::write $output $config $results [file join $::scratch no_sign_off] $root]
    set text [read_text $output]
    list $count \
        [table_line $text $swing_title "tt, fast row"] \
        [table_line $text $swing_title "ss, slow row"] \
        [table_line $text $swing_title "Worst"]
} -result {4 {388.01 351.93 350.12 {at least 250} mV} {360.5 {not run (run 1 took tt only)} {not run (run 3 took tt only)} {at least 250} mV} {360.5 351.93 350.12 {at least 250} mV}}

test write-reasons {every missing figure says why} -body {
    set text [read_text $output]
    list [table_line $text "Output settling error (settle)" "tt"] \
        [lindex [table_line $text "Sequencer self-checking bench (logic_bench)" "tt"] 0] \
        [table_line $text "Real-number model swing against the transistors (model)" "ss"]
} -match glob -result {{{not run (no schematic run of bench settle)} {not run (the run ended with status 1 and wrote no values.csv, see *settle.log, run 4)} {not run (the model gives the output swing only)} {at most 1} mV} {not run (bench logic takes no netlist: logic simulation has no corner)} {{not run (no schematic run of bench model)} {not run (run 3 took tt only)} {not run (the model gives the output swing only)} {at most 3} {\\%}}}

test write-runs {each run with its command, commit and tree} -body {
    set text [read_text $output]
    list [regexp {\n1\. ``signoff sim column.toml swing --out results/extracted/swing -j 2 --corner tt``, started 2026-01-05 10:00:00 UTC at commit abc1234, tree clean, exit status 0 after 40 s\.\n} $text] \
        [regexp {\n2\. ``[^`]*--schematic``, [^\n]*tree not clean, 2 changed or untracked files, exit status 0 after 75 s\.\n} $text] \
        [regexp {\nThe sign-off tool judged the row met in run 1 and met on the schematic in run 2\.\n} $text] \
        [regexp {\nRow swing takes its schematic figures from run 2, its extracted figures from run 1 and its model figures from run 3\.\n} $text] \
        [string match ".. ===*\n.. results.rst  Generated by bench/datasheet.tcl*" $text]
} -result {1 1 1 1 1}

test write-no-blank {no figure is left blank} -body {
    regexp -line {^     - $} [read_text $output]
} -result 0

# ----------------------------------------------------------------------------
# Sign-off run against a row's own run
# ----------------------------------------------------------------------------
proc sign_off_folder {} {
    set folder [file join $::scratch datasheet_sign_off]
    file delete -force $folder
    file mkdir $folder
    file copy [case datasheet_sign_off_values.csv] [file join $folder values.csv]
    file copy [case datasheet_sign_off_table.md] [file join $folder table.md]
    return $folder
}

test sign-off-newer {a newer sign-off run gives the extracted figures} -body {
    lay_out $results
    set folder [sign_off_folder]
    file mtime [file join $results extracted swing spec values.csv] 1700000000
    file mtime [file join $folder values.csv] 1700000100
    datasheet::write $output $config $results $folder $root
    set text [read_text $output]
    list [lindex [table_line $text $swing_title "ss, fast row"] 1] \
        [regexp {``signoff run signoff/column.toml``, whose [^\n]*values.csv was written [^\n]* UTC\. That run records no commit\.\n} $text]
} -result {330.75 1}

test sign-off-older {an older sign-off run gives way to the row's own run} -body {
    lay_out $results
    set folder [sign_off_folder]
    file mtime [file join $results extracted swing spec values.csv] 1700000100
    file mtime [file join $folder values.csv] 1700000000
    datasheet::write $output $config $results $folder $root
    set text [read_text $output]
    list [lindex [table_line $text $swing_title "tt, fast row"] 1] [regexp {signoff run signoff/column.toml} $text]
} -result {351.93 0}

# ----------------------------------------------------------------------------
# Garbled inputs of a whole write
# ----------------------------------------------------------------------------
test write-garbled-values {a garbled values.csv stops the write} -body {
    lay_out $results
    file copy -force [case datasheet_text_values.csv] [file join $results extracted swing spec values.csv]
    datasheet::write $output $config $results [file join $::scratch no_sign_off] $root
} -returnCodes error -match glob -result {*is not a number}

test write-garbled-model {a garbled model log stops the write} -body {
    lay_out $results
    file copy -force [case datasheet_model_nan.log] [file join $results extracted model spec model tt command.log]
    datasheet::write $output $config $results [file join $::scratch no_sign_off] $root
} -returnCodes error -match glob -result {*not a number}

test write-no-verdict {figures whose table.md lacks the row stop the write} -body {
    lay_out $results
    file copy -force [case datasheet_other_table.md] [file join $results extracted swing spec table.md]
    datasheet::write $output $config $results [file join $::scratch no_sign_off] $root
} -returnCodes error -match glob -result {*table.md has no line for row swing}

test write-garbled-config {a garbled configuration stops the write} -body {
    datasheet::write $output [case datasheet_garbled.toml] $results [file join $::scratch no_sign_off] $root
} -returnCodes error -match glob -result {*no value at*}

test main-usage {a write without its folders fails} -body {
    datasheet::main [list write $output]
} -returnCodes error -match glob -result {usage:*}

file delete -force $scratch
cleanupTests
