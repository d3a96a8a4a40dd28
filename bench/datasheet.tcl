#!/usr/bin/env tclsh
# ============================================================================
# datasheet.tcl  Runs of make results and the doc/results.rst they give
# ============================================================================
package require csv
source [file join [file dirname [file normalize [info script]]] record.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval datasheet {
    namespace import ::bench::*
    variable swing_figures {swing_mv}
    variable model_figures {model_swing_mv_fast model_swing_mv_slow}
}

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# Only the part of TOML that the sign-off files use is read (one-line
# values, tables and arrays of tables). Anything else is an error, so that no
# row is ever read in part.
proc datasheet::skip_space {text index} {
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
    return $index
}

# One value and the index after it
proc datasheet::parse_value {text index} {
    set index [skip_space $text $index]
    set first [string index $text $index]
    if {$first eq "\""} {
        set value ""
        incr index
        while {$index < [string length $text]} {
            set char [string index $text $index]
            if {$char eq "\""} {
                return [list $value [expr {$index + 1}]]
            }
            if {$char eq "\\"} {
                incr index
                set char [string map {n "\n" t "\t"} [string index $text $index]]
            }
            append value $char
            incr index
        }
        error "string not closed"
    }
    if {$first eq "\["} {
        set items {}
        incr index
        while 1 {
            set index [skip_space $text $index]
            if {[string index $text $index] eq "\]"} {
                return [list $items [expr {$index + 1}]]
            }
            lassign [parse_value $text $index] item index
            lappend items $item
            set index [skip_space $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\]"} {
                error "array not closed"
            }
        }
    }
    if {$first eq "\{"} {
        set table [dict create]
        incr index
        while 1 {
            set index [skip_space $text $index]
            if {[string index $text $index] eq "\}"} {
                return [list $table [expr {$index + 1}]]
            }
            if {![regexp {\A([A-Za-z0-9_-]+)\s*=} [string range $text $index end] whole key]} {
                error "inline table without a key at '[string range $text $index end]'"
            }
            lassign [parse_value $text [expr {$index + [string length $whole]}]] item index
            dict set table $key $item
            set index [skip_space $text $index]
            set char [string index $text $index]
            if {$char eq ","} {
                incr index
            } elseif {$char ne "\}"} {
                error "inline table not closed"
            }
        }
    }
    if {[regexp {\A(true|false|[-+]?[0-9][0-9_.eE+-]*)} [string range $text $index end] word]} {
        if {$word ni {true false} && ![string is double -strict [string map {_ {}} $word]]} {
            error "'$word' is not a number"
        }
        return [list [string map {_ {}} $word] [expr {$index + [string length $word]}]]
    }
    error "no value at '[string range $text $index end]'"
}

# Keys, sections and arrays of tables, the included file's first
proc datasheet::read_config {path root} {
    set lines [split [read_text $path] "\n"]

    set config [dict create]
    set arrays [dict create]
    set target top
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            dict lappend arrays $name [dict create]
            set target [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            set target [list section $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $trimmed -> key rest]} {
            error "$path line $number is not understood: $trimmed"
        }
        if {[catch {parse_value $rest 0} parsed]} {
            error "$path line $number: $parsed"
        }
        lassign $parsed value next
        set tail [string trim [string range $rest $next end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$path line $number has more after its value: $tail"
        }
        switch -- [lindex $target 0] {
            top {
                dict set config $key $value
            }
            section {
                dict set config [lindex $target 1] $key $value
            }
            array {
                set name [lindex $target 1]
                set entries [dict get $arrays $name]
                set entry [lindex $entries end]
                dict set entry $key $value
                lset entries end $entry
                dict set arrays $name $entries
            }
        }
    }

    if {[dict exists $config include]} {
        set included [read_config [file join $root [dict get $config include]] $root]
        dict for {name entries} $arrays {
            if {[dict exists $included $name]} {
                set entries [concat [dict get $included $name] $entries]
            }
            dict set included $name $entries
        }
        dict for {key value} $config {
            dict set included $key $value
        }
        return $included
    }
    dict for {name entries} $arrays {
        dict set config $name $entries
    }
    return $config
}

proc datasheet::entries {config name} {
    if {![dict exists $config $name]} {
        return {}
    }
    return [dict get $config $name]
}

proc datasheet::field {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

# Specification rows with their benches
proc datasheet::spec_rows {config} {
    set rows {}
    foreach entry [entries $config spec] {
        foreach key {name figure} {
            if {[field $entry $key] eq ""} {
                error "a \[\[spec\]\] row has no $key"
            }
        }
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $entry figure] -> bench quantity]} {
            error "row [dict get $entry name]: figure '[dict get $entry figure]' is not BENCH.NAME"
        }
        foreach key {min max} {
            set value [field $entry $key]
            if {$value ne "" && ![record::finite $value]} {
                error "row [dict get $entry name]: $key '$value' is not a number"
            }
        }
        dict set entry bench $bench
        dict set entry quantity $quantity
        lappend rows $entry
    }
    if {![llength $rows]} {
        error "the configuration has no \[\[spec\]\] row"
    }
    return $rows
}

proc datasheet::corner_names {config} {
    set names {}
    foreach entry [entries $config corner] {
        lappend names [field $entry name]
    }
    return $names
}

proc datasheet::bench_entry {config name} {
    foreach entry [entries $config bench] {
        if {[field $entry name] eq $name} {
            return $entry
        }
    }
    error "the configuration has no bench $name"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc datasheet::tree_state {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        error "git rev-parse failed: $commit"
    }
    # The optional index refresh of git status is turned off, so that this
    # look leaves the repository exactly as it was.
    set ::env(GIT_OPTIONAL_LOCKS) 0
    if {[catch {exec git status --porcelain} changes]} {
        error "git status failed: $changes"
    }
    set count [llength [split [string trim $changes] "\n"]]
    if {[string trim $changes] eq ""} {
        return [list $commit clean]
    }
    return [list $commit "not clean, $count changed or untracked files"]
}

proc datasheet::write_stamp {path stamp} {
    set channel [open $path w]
    dict for {key value} $stamp {
        puts $channel "$key $value"
    }
    close $channel
}

# Stamp of one run
proc datasheet::read_stamp {path} {
    set text [read_text $path]
    set stamp [dict create]
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        if {![regexp {^(command|commit|tree|started|status|seconds) (.+)$} $line -> key value]} {
            error "$path line $number is not understood: $line"
        }
        if {[dict exists $stamp $key]} {
            error "$path gives $key twice"
        }
        dict set stamp $key $value
    }
    foreach key {command commit tree started} {
        if {![dict exists $stamp $key]} {
            error "$path has no $key"
        }
    }
    foreach key {status seconds} {
        if {[dict exists $stamp $key] && ![string is integer -strict [dict get $stamp $key]]} {
            error "$path: $key '[dict get $stamp $key]' is not a whole number"
        }
    }
    return $stamp
}

# One bench in one view, with its log and stamp
proc datasheet::run {config results view bench arguments} {
    if {$view ni {extracted schematic}} {
        error "view '$view' is neither extracted nor schematic"
    }
    set folder [file join $results $view $bench]
    file mkdir [file dirname $folder]
    set command [list signoff sim $config $bench --out $folder {*}$arguments]
    if {$view eq "schematic"} {
        lappend command --schematic
    }
    lassign [tree_state] commit tree
    set stamp [dict create command $command commit $commit tree $tree \
                   started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S} -gmt 1]]
    write_stamp $folder.run $stamp

    set start [clock seconds]
    set status 0
    if {[catch {exec {*}$command |& tee $folder.log >@stdout 2>@stderr} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$bench ($view): $message"
        }
        set status [lindex $code 2]
    }
    dict set stamp status $status
    dict set stamp seconds [expr {[clock seconds] - $start}]
    write_stamp $folder.run $stamp
    return $status
}

# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
# Verdicts by row
proc datasheet::read_verdicts {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {![string match "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |*" [lindex $lines 0]]} {
        error "$path does not start with signoff's table header"
    }
    set verdicts [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path has a line of [llength $cells] cells: $line"
        }
        dict set verdicts [lindex $cells 0] [lindex $cells 7]
    }
    return $verdicts
}

# Model swings by corner, or the reason for none
proc datasheet::read_model_swings {folder} {
    variable model_figures
    set swings [dict create]
    foreach log [lsort [glob -nocomplain -directory [file join $folder spec model] */command.log]] {
        set corner [file tail [file dirname $log]]
        set text [read_text $log]
        set found [dict create]
        foreach line [split $text "\n"] {
            if {![regexp {^(model_swing_mv_(?:fast|slow))\s*=\s*(.*)$} [string trim $line] -> name value]} {
                continue
            }
            if {![record::finite $value]} {
                error "$log: $name is '$value', not a number"
            }
            if {[dict exists $found $name]} {
                error "$log prints $name twice"
            }
            dict set found $name $value
        }
        if {[dict size $found] == 0} {
            dict set swings $corner [dict create missing "the model bench printed no swing at $corner (see $log)"]
        } elseif {[dict size $found] != [llength $model_figures]} {
            error "$log prints [join [dict keys $found] {, }] only"
        } else {
            dict set swings $corner $found
        }
    }
    return $swings
}

# ----------------------------------------------------------------------------
# Choosing
# ----------------------------------------------------------------------------
# Distance inside the limits
proc datasheet::margin {row value} {
    set margins {}
    if {[field $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[field $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Value nearest to or furthest past the limits
proc datasheet::worst {row values} {
    set worst ""
    foreach value $values {
        if {![record::finite $value]} {
            error "'$value' is not a number"
        }
        if {$worst eq "" || [margin $row $value] < [margin $row $worst]} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no value to take the worst of"
    }
    return $worst
}

# Newer of two files
proc datasheet::newer {first second} {
    set times {}
    foreach path [list $first $second] {
        lappend times [expr {$path ne "" && [file exists $path] ? [file mtime $path] : ""}]
    }
    lassign $times one two
    if {$one eq "" && $two eq ""} {
        return ""
    }
    if {$two eq "" || ($one ne "" && $one >= $two)} {
        return $first
    }
    return $second
}

# ----------------------------------------------------------------------------
# Sources of each column
# ----------------------------------------------------------------------------
proc datasheet::rows_by_name {path netlists} {
    set rows [dict create]
    foreach entry [record::read_values $path] {
        set netlist [dict get $entry netlist]
        if {$netlist ni $netlists} {
            error "$path: row [dict get $entry row] is of the $netlist view, not [join $netlists { or }]"
        }
        set name [dict get $entry row]
        if {[dict exists $rows $name]} {
            foreach pair [dict get $rows $name] {
                if {[lindex $pair 0] eq [dict get $entry where]} {
                    error "$path gives $name at [dict get $entry where] twice"
                }
            }
        }
        dict lappend rows $name [list [dict get $entry where] [dict get $entry value]]
    }
    return $rows
}

proc datasheet::taken_corners {command} {
    set index [lsearch -exact $command --corner]
    if {$index < 0} {
        return *
    }
    return [split [lindex $command $index+1] ,]
}

proc datasheet::run_source {results view bench} {
    set folder [file join $results $view $bench]
    if {![file exists $folder.run]} {
        return ""
    }
    set stamp [read_stamp $folder.run]
    set source [dict create command [dict get $stamp command] \
        commit [dict get $stamp commit] tree [dict get $stamp tree] started [dict get $stamp started] \
        log $folder.log rows {} verdicts {} corners [taken_corners [dict get $stamp command]] \
        values "" model {}]
    if {![dict exists $stamp status]} {
        dict set source problem "the run did not finish"
        return $source
    }
    dict set source status [dict get $stamp status]
    dict set source seconds [dict get $stamp seconds]
    set values [file join $folder spec values.csv]
    if {![file exists $values]} {
        dict set source problem "the run ended with status [dict get $stamp status] and wrote no values.csv, see $folder.log"
        return $source
    }
    set netlists [expr {$view eq "schematic" ? {schematic} : {configured layout}}]
    dict set source values $values
    dict set source rows [rows_by_name $values $netlists]
    dict set source verdicts [read_verdicts [file join $folder spec table.md]]
    if {$bench eq "model" && $view eq "extracted"} {
        dict set source model [read_model_swings $folder]
    }
    return $source
}

proc datasheet::sign_off_source {folder} {
    set values [file join $folder values.csv]
    if {![file exists $values]} {
        return ""
    }
    return [dict create command "signoff run signoff/column.toml" \
        commit "" tree "" started [clock format [file mtime $values] -format {%Y-%m-%d %H:%M:%S} -gmt 1] \
        log "" status "" values $values rows [rows_by_name $values {configured layout}] \
        verdicts [read_verdicts [file join $folder table.md]] corners * model {}]
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
proc datasheet::number {value} {
    return [format %.5g $value]
}

proc datasheet::limit_text {row} {
    set low [field $row min]
    set high [field $row max]
    if {$low ne "" && $high ne ""} {
        set text "[number $low] to [number $high]"
    } elseif {$low ne ""} {
        set text "at least [number $low]"
    } elseif {$high ne ""} {
        set text "at most [number $high]"
    } else {
        set text "none"
    }
    if {[field $row stretch false] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

# A unit of punctuation alone (%) is escaped, because reST would take a
# cell of it for a section rule.
proc datasheet::unit_text {row} {
    set unit [field $row unit]
    if {$unit eq ""} {
        return "no unit"
    }
    if {[regexp {^[[:punct:]]+$} $unit]} {
        return "\\$unit"
    }
    return $unit
}

proc datasheet::where_text {where} {
    regexp {^([^ ,]+)[ ,]*(.*)$} $where -> corner rest
    if {$rest eq ""} {
        return $corner
    }
    if {[string first = $rest] < 0} {
        return "$corner, $rest"
    }
    set words [list $corner]
    foreach part [split $rest " "] {
        switch -- $part {
            ""      {}
            fast=1  { lappend words "fast row" }
            fast=0  { lappend words "slow row" }
            default { lappend words $part }
        }
    }
    return [join $words ", "]
}

proc datasheet::corner_of {where} {
    regexp {^([^ ,]+)} $where -> corner
    return $corner
}

proc datasheet::lookup {source name where} {
    if {![dict exists $source rows $name]} {
        return ""
    }
    foreach pair [dict get $source rows $name] {
        if {[lindex $pair 0] eq $where} {
            return [lindex $pair 1]
        }
    }
    return ""
}

# Figure or reason
proc datasheet::cell {source number name where bench view} {
    if {$source eq ""} {
        return "not run (no $view run of bench $bench)"
    }
    set value [lookup $source $name $where]
    if {$value ne ""} {
        return [number $value]
    }
    if {[dict exists $source problem]} {
        return "not run ([dict get $source problem], run $number)"
    }
    set corners [dict get $source corners]
    if {$corners ne "*" && [corner_of $where] ni $corners} {
        return "not run (run $number took [join $corners {, }] only)"
    }
    if {[dict get $source status] ni {"" 0}} {
        return "not run (run $number ended with status [dict get $source status], see [dict get $source log])"
    }
    return "not run (run $number gave no value here)"
}

proc datasheet::model_cell {model number row where} {
    variable swing_figures
    if {[dict get $row quantity] ni $swing_figures} {
        return "not run (the model gives the output swing only)"
    }
    if {$model eq ""} {
        return "not run (no extracted run of bench model)"
    }
    if {[dict exists $model problem]} {
        return "not run ([dict get $model problem], run $number)"
    }
    if {[string match "*fast=1*" $where]} {
        set name model_swing_mv_fast
    } elseif {[string match "*fast=0*" $where]} {
        set name model_swing_mv_slow
    } else {
        return "not run (the row names no row mode)"
    }
    set corner [corner_of $where]
    set swings [dict get $model model]
    if {![dict exists $swings $corner]} {
        set corners [dict get $model corners]
        if {$corners ne "*" && $corner ni $corners} {
            return "not run (run $number took [join $corners {, }] only)"
        }
        return "not run (run $number has no log at $corner)"
    }
    if {[dict exists $swings $corner missing]} {
        return "not run ([dict get $swings $corner missing], run $number)"
    }
    return [number [dict get $swings $corner $name]]
}

proc datasheet::list_table {header lines} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach item $line {
            append text [expr {$first ? "   * - " : "     - "}] $item "\n"
            set first 0
        }
    }
    return $text
}

proc datasheet::underline {title character} {
    return "$title\n[string repeat $character [string length $title]]\n"
}

# Worst of a column
proc datasheet::worst_cell {row cells} {
    set numbers {}
    foreach cell $cells {
        if {[record::finite $cell]} {
            lappend numbers $cell
        }
    }
    if {![llength $numbers]} {
        return "not run (no figure in this column)"
    }
    return [number [worst $row $numbers]]
}

proc datasheet::verdict {source number row} {
    set about [field $row about [dict get $row name]]
    if {$source eq "" || ![dict exists $source rows [dict get $row name]]} {
        return ""
    }
    if {![dict exists $source verdicts $about]} {
        error "[dict get $source values]: table.md has no line for row [dict get $row name]"
    }
    return "[dict get $source verdicts $about] in run $number"
}

# Run number, given on first use
proc datasheet::enrol {runs_name numbers_name source} {
    upvar $runs_name runs $numbers_name numbers
    if {$source eq ""} {
        return ""
    }
    set key [list [dict get $source command] [dict get $source started]]
    if {![dict exists $numbers $key]} {
        lappend runs $source
        dict set numbers $key [llength $runs]
    }
    return [dict get $numbers $key]
}

proc datasheet::write {output config_path results sign_off_folder {root ""}} {
    variable swing_figures
    if {$root eq ""} {
        set root [pwd]
    }
    set config [read_config $config_path $root]
    set rows [spec_rows $config]
    set corners [corner_names $config]

    # sources
    set runs {}
    set numbers [dict create]
    set sources [dict create]
    set sign_off [sign_off_source $sign_off_folder]
    set benches {}
    foreach row $rows {
        if {[dict get $row bench] ni $benches} {
            lappend benches [dict get $row bench]
        }
    }
    if {"model" ni $benches} {
        lappend benches model
    }
    foreach bench $benches {
        foreach view {extracted schematic} {
            set source [run_source $results $view $bench]
            dict set sources $view $bench $source
        }
    }

    # The newer of a row's own run and the sign-off run gives its extracted
    # figures, where both hold the row.
    set chosen [dict create]
    foreach row $rows {
        set name [dict get $row name]
        set own [dict get $sources extracted [dict get $row bench]]
        set candidates {}
        foreach source [list $own $sign_off] {
            if {$source ne "" && [dict exists $source rows $name]} {
                lappend candidates $source
            }
        }
        if {[llength $candidates] == 2} {
            set path [newer [dict get $own values] [dict get $sign_off values]]
            set pick [expr {$path eq [dict get $own values] ? $own : $sign_off}]
        } elseif {[llength $candidates] == 1} {
            set pick [lindex $candidates 0]
        } else {
            set pick $own
        }
        dict set chosen $name $pick
    }

    set model [dict get $sources extracted model]
    set text ""
    foreach row $rows {
        set name [dict get $row name]
        set bench [dict get $row bench]
        set extracted [dict get $chosen $name]
        set schematic [dict get $sources schematic $bench]
        set entry [bench_entry $config $bench]
        set extracted_number [enrol runs numbers $extracted]
        set schematic_number [enrol runs numbers $schematic]
        set model_number ""
        if {[dict get $row quantity] in $swing_figures} {
            set model_number [enrol runs numbers $model]
        }

        # table lines, with a line for each corner that no run reached
        set row_corners [field $row corners $corners]
        set wheres {}
        foreach corner $row_corners {
            set found 0
            foreach source [list $extracted $schematic] {
                if {$source eq "" || ![dict exists $source rows $name]} {
                    continue
                }
                foreach pair [dict get $source rows $name] {
                    if {[corner_of [lindex $pair 0]] eq $corner} {
                        set found 1
                        if {[lindex $pair 0] ni $wheres} {
                            lappend wheres [lindex $pair 0]
                        }
                    }
                }
            }
            if {!$found} {
                lappend wheres $corner
            }
        }

        set lines {}
        set columns {{} {} {}}
        foreach where $wheres {
            if {[field $entry no_corners] ne ""} {
                set schematic_cell "not run (bench $bench takes no netlist: [dict get $entry no_corners])"
            } else {
                set schematic_cell [cell $schematic $schematic_number $name $where $bench schematic]
            }
            set extracted_cell [cell $extracted $extracted_number $name $where $bench extracted]
            set model_cell [model_cell $model $model_number $row $where]
            lappend lines [list [where_text $where] $schematic_cell $extracted_cell $model_cell \
                               [limit_text $row] [unit_text $row]]
            foreach index {0 1 2} value [list $schematic_cell $extracted_cell $model_cell] {
                lset columns $index [concat [lindex $columns $index] [list $value]]
            }
        }
        lappend lines [list "Worst" {*}[lmap values $columns {worst_cell $row $values}] \
                           [limit_text $row] [unit_text $row]]

        append text [underline "[field $row about $name] ($name)" ~] "\n"
        set parts {}
        foreach {label number} [list schematic $schematic_number extracted $extracted_number model $model_number] {
            if {$number ne ""} {
                lappend parts "its $label figures from run $number"
            }
        }
        if {[llength $parts] > 1} {
            set parts [concat [lrange $parts 0 end-2] [list "[lindex $parts end-1] and [lindex $parts end]"]]
        }
        if {[llength $parts]} {
            append text "Row $name takes [join $parts {, }].\n\n"
        } else {
            append text "No run of row $name was found, so each figure below gives the reason.\n\n"
        }
        append text [list_table {Where Schematic Extracted Model Limit Unit} $lines] "\n"
        set judged {}
        foreach {source number} [list $extracted $extracted_number $schematic $schematic_number] {
            set verdict [verdict $source $number $row]
            if {$verdict ne ""} {
                lappend judged $verdict
            }
        }
        if {[llength $judged]} {
            append text "The sign-off tool judged the row [join $judged { and }].\n\n"
        }
    }

    # run list
    set list [underline "Runs" ~]
    append list "\nEvery figure above comes from one of these runs.\n\n"
    set index 0
    foreach source $runs {
        incr index
        set line "$index. ``[join [dict get $source command] { }]``"
        if {[dict get $source commit] eq ""} {
            append line ", whose [dict get $source values] was written [dict get $source started] UTC. That run records no commit"
        } else {
            append line ", started [dict get $source started] UTC at commit [dict get $source commit], tree [dict get $source tree]"
        }
        if {[dict exists $source problem]} {
            append line ", [dict get $source problem]"
        } elseif {[dict get $source status] ni {""}} {
            append line ", exit status [dict get $source status] after [dict get $source seconds] s"
        }
        append list "$line.\n"
    }
    if {!$index} {
        append list "No run was found.\n"
    }

    set head ".. ===========================================================================\n"
    append head ".. results.rst  Generated by bench/datasheet.tcl (make results)\n"
    append head ".. ===========================================================================\n\n"
    append head "Each row of $config_path is listed with its figures on the schematic, on the extracted pixel and column core, and from the real-number model, at every corner that the row names. "
    append head "The model gives the output swing from 16 to 6 fF, so it fills the model column of the swing and function rows only. "
    append head "Worst is the value closest to or furthest past the limit. The runs are listed at the end.\n\n"
    write_text $output "$head$text$list"
    return [llength $runs]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# datasheet.tcl run CONFIG RESULTS VIEW BENCH [SIGNOFF ARGUMENTS]
# datasheet.tcl write OUTPUT CONFIG RESULTS SIGNOFF_SPEC_FOLDER
proc datasheet::main {arguments} {
    switch -- [lindex $arguments 0] {
        run {
            if {[llength $arguments] < 5} {
                error "usage: datasheet.tcl run CONFIG RESULTS VIEW BENCH \[SIGNOFF ARGUMENTS\]"
            }
            lassign $arguments - config results view bench
            return [run $config $results $view $bench [lrange $arguments 5 end]]
        }
        write {
            if {[llength $arguments] != 5} {
                error "usage: datasheet.tcl write OUTPUT CONFIG RESULTS SIGNOFF_SPEC_FOLDER"
            }
            lassign $arguments - output config results sign_off
            set count [write $output $config $results $sign_off]
            puts "runs = $count"
            return 0
        }
        default {
            error "usage: datasheet.tcl run|write ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} status]} {
        puts stderr "datasheet: $status"
        exit 1
    }
    exit $status
}
