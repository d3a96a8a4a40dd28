# ============================================================================
# flow.test  Tests of the flow report readers
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow_lib.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
test drc-clean {an empty report is a clean route} -body {
    flow::drc_count [case flow_drc_clean.rpt]
} -result 0

test drc-three {three records read as 3} -body {
    flow::drc_count [case flow_drc_three.rpt]
} -result 3

test drc-missing {a missing report fails} -body {
    flow::drc_count [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {cannot read *}

test drc-garbled {a line that is no record fails} -body {
    flow::drc_count [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*line 3 is no violation record}

test antenna-last {the last check counts, 3 nets read as 3} -body {
    flow::antenna_count [case flow_route.log]
} -result 3

test antenna-unchecked {a log without the check fails} -body {
    flow::antenna_count [case flow_route_unchecked.log]
} -returnCodes error -match glob -result {*holds no antenna check}

test antenna-missing {a missing log fails} -body {
    flow::antenna_count [case flow_route_none.log]
} -returnCodes error -match glob -result {cannot read *}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
test slack-negative {a negative setup slack keeps its sign} -body {
    flow::slack [case flow_timing_slow.log] max
} -result -0.1234

test slack-hold {the hold line is read, not the setup line} -body {
    list [flow::slack [case flow_timing_slow.log] min] [flow::slack [case flow_timing_fast.log] min]
} -result {0.6207 -0.0312}

test slack-truncated {a log cut before the hold line fails} -body {
    flow::slack [case flow_timing_truncated.log] min
} -returnCodes error -match glob -result {*holds 0 worst min slack lines, not one}

test slack-garbled {a slack that is not a finite number fails} -body {
    flow::slack [case flow_timing_garbled.log] max
} -returnCodes error -match glob -result {*'INF' is not a number}

test slack-missing {a missing log fails} -body {
    flow::slack [case flow_timing_none.log] max
} -returnCodes error -match glob -result {cannot read *}

test worst-orders {the worst corner wins in either order} -body {
    set slow [case flow_timing_slow.log]
    set fast [case flow_timing_fast.log]
    list [flow::worst [list [flow::slack $slow max] [flow::slack $fast max]]] \
        [flow::worst [list [flow::slack $fast max] [flow::slack $slow max]]] \
        [flow::worst [list [flow::slack $slow min] [flow::slack $fast min]]] \
        [flow::worst [list [flow::slack $fast min] [flow::slack $slow min]]]
} -result {-0.1234 -0.1234 -0.0312 -0.0312}

test worst-empty {no slack at all fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------
test cells-known {fill and tap cells are left out} -body {
    flow::cell_count [case flow_report.log]
} -result 2693

test area-known {the design area is read in um^2} -body {
    flow::design_area [case flow_report.log]
} -result 36779.0

test cells-garbled {a total that is not a number fails} -body {
    flow::cell_count [case flow_report_garbled.log]
} -returnCodes error -match glob -result {*'many' is not a number}

test cells-missing {a log without the report fails} -body {
    flow::cell_count [case flow_route.log]
} -returnCodes error -match glob -result {*holds no cell type report}

cleanupTests
