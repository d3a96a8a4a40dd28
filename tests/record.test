# ============================================================================
# record.test  Tests of the run record tables
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench record.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
test read-values {both rows, in file order, with their fields} -body {
    set rows [record::read_values [file join [case record_good] values.csv]]
    list [llength $rows] [dict get [lindex $rows 0] value] [dict get [lindex $rows 1] value] \
        [dict get [lindex $rows 1] where] [dict get [lindex $rows 0] netlist]
} -result {2 321.5 -12.25 {ff_hot_low fast=0} extracted}

test read-missing {a missing file fails} -body {
    record::read_values [file join [case record_good] none.csv]
} -returnCodes error -match glob -result {cannot read *}

test read-header {another header fails} -body {
    record::read_values [file join [case record_header] values.csv]
} -returnCodes error -match glob -result {*starts with*}

test read-short {a line with a field missing fails} -body {
    record::read_values [file join [case record_short] values.csv]
} -returnCodes error -match glob -result {*line 2 has 4 fields*}

test read-text {a value that is not a number fails} -body {
    record::read_values [file join [case record_text] values.csv]
} -returnCodes error -match glob -result {*is not a number}

test read-empty {a file with no figure fails} -body {
    record::read_values [file join [case record_empty] values.csv]
} -returnCodes error -match glob -result {*holds no figure}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
test section-table {each figure lands in its own table row, sign kept} -body {
    set text [record::section {signoff sim bench/crossings.toml swing} [case record_good] \
                  [file join [case record_good] run.log]]
    list [regexp {\* - swing\n     - ff_hot_low fast=1\n     - 321.5\n     - mV\n     - extracted} $text] \
        [regexp {     - -12.25\n} $text] [regexp {   \| swing \| at least 250 \| -12.25 \|} $text] \
        [regexp {\n   swing ff_hot_low fast=0: swing_mv=-12.25\n} $text]
} -result {1 1 1 1}

test section-no-verdicts {a run folder without its table fails} -body {
    record::section {signoff sim x} [case record_notable] [file join [case record_good] run.log]
} -returnCodes error -match glob -result {cannot read *table.md}

test section-no-log {a run without its printed lines fails} -body {
    record::section {signoff sim x} [case record_good] [file join [case record_good] none.log]
} -returnCodes error -match glob -result {cannot read *none.log}

test main-usage {a command without its log fails} -body {
    record::main [list out.rst Title Introduction {signoff sim x} [case record_good]]
} -returnCodes error -match glob -result {usage:*}

cleanupTests
