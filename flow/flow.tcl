#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl  Stock flow and routed figures of the readout logic
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here flow_lib.tcl]
source [file join [file dirname $here] bench common.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc figure {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
# A sign-off run keeps the whole flow in its own run folder.
set root [file dirname $here]
set work [file join $root build flow]
set logs $work
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set logs [file normalize $env(SIGNOFF_DIR)]
    set work [file join $logs orfs]
}
if {![info exists env(FLOW_HOME)]} {
    set env(FLOW_HOME) /opt/orfs/flow
}
set make [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
              DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work]
set stage [file join sky130hd readout base]
set reports [file join $work reports $stage]
set flow_logs [file join $work logs $stage]

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Every run starts from synthesis, because make does not see a changed
# setting in config.mk or the SDC.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work $logs

set start [clock milliseconds]
if {[catch {exec {*}$make >& [file join $logs flow.log]}]} {
    fail "the stock flow stopped, see [file join $logs flow.log]"
}

# ----------------------------------------------------------------------------
# Routed timing, one corner loaded at a time
# ----------------------------------------------------------------------------
set setup {}
set hold {}
foreach corner {slow fast} {
    set log [file join $logs timing_$corner.log]
    set env(READOUT_CORNER) $corner
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $here timing.tcl] \
                    RUN_LOG_NAME_STEM=timing_$corner >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    lappend setup [figure {flow::slack $log max}]
    lappend hold [figure {flow::slack $log min}]
}
set runtime [expr {([clock milliseconds] - $start) / 1000.0}]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# violations counts the final route's DRC violations and the nets that
# break the antenna rule after it.
set drc [figure {flow::drc_count [file join $reports 5_route_drc.rpt]}]
set antennas [figure {flow::antenna_count [file join $flow_logs 5_2_route.log]}]
set cells [figure {flow::cell_count [file join $flow_logs 6_report.log]}]
set area [figure {flow::design_area [file join $flow_logs 6_report.log]}]

puts "violations = [expr {$drc + $antennas}]"
puts "setup_slack_ns = [flow::worst $setup]"
puts "hold_slack_ns = [flow::worst $hold]"
puts "cells = $cells"
puts "area_um2 = $area"
puts "runtime_s = $runtime"
bench::print_cpu [bench::cpu_seconds [pid]]
