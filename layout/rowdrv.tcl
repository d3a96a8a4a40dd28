# ============================================================================
# rowdrv.tcl  Row driver layout, one pixel row tall
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval rowdrv {
    variable width  27.0
    variable height 50.0

    # Rails, left to right
    variable x_vss    1.0
    variable x_vdd    2.6
    variable x_vpulse 4.2

    namespace path ::draw
}

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------
# An inverter's output leaves on its drain track below the row and enters the
# next stage on a gate track above it, so the two are joined by a riser.
proc rowdrv::link {tracks net x} {
    set low  [dict get $tracks b.$net]
    set high [dict get $tracks a.$net]
    via1 $x $low
    vline metal2 $x $low $high
    via1 $x $high
}

# Line from a drain track up to metal3 at the height where the pixel takes it
proc rowdrv::riser3 {tracks net x y} {
    variable width
    set track [dict get $tracks b.$net]
    hline metal1 $track [dict get $tracks high.b.$net] $x
    via1 $x $track
    vline metal2 $x $track [expr {$y + 0.2}]
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
}

# Two inverters driving one of the pixel's metal1 lines at height y
# The row sits so that the line's drain track is the pixel's line, which
# widens to 0.5 um from stub to the edge.
proc rowdrv::line_stage {line y devices x_link ptap ntap well stub} {
    variable width
    variable x_vss
    variable x_vdd
    set input    ${line}_in
    set inverted ${line}b

    set tracks [row [expr {$y + 3.0}] $devices [list $input $inverted] [list $line $inverted vss vdd]]
    link $tracks $inverted $x_link
    tap p [dict get $tracks b.vss] {*}$ptap
    tap n [dict get $tracks b.vdd] {*}$ntap
    rect nwell [lindex $well 0] [expr {[dict get $tracks b.vdd] - 0.5}] [lindex $well 1] [expr {$y + 5.55}]
    reach [dict get $tracks b.vss] [dict get $tracks low.b.vss] $x_vss
    reach [dict get $tracks b.vdd] [dict get $tracks low.b.vdd] $x_vdd
    hline metal1 [dict get $tracks a.$input] 0.0 [dict get $tracks low.a.$input]
    hline metal1 $y [dict get $tracks high.b.$line] $width
    hline metal1 $y $stub $width 0.5
    return $tracks
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
proc rowdrv::draw {} {
    variable width
    variable height
    variable x_vss
    variable x_vdd
    variable x_vpulse

    cellname create rowdrv
    load rowdrv
    drc off

    # Output risers
    set x_va     25.0
    set x_vb     25.8

    # Heights at which the pixel takes its row lines
    set y_sel 15.25
    set y_vb  35.0
    set y_rst 36.75
    set y_va  44.5

    # ------------------------------------------------------------------------
    # Select stage
    # ------------------------------------------------------------------------
    set devices {
        {xs1n  sky130_fd_pr__nfet_01v8 0.84 0.15  6.6 sel_in vss  selb}
        {xs2n  sky130_fd_pr__nfet_01v8 4    0.15  8.0 selb   vss  sel}
        {xs1p  sky130_fd_pr__pfet_01v8 1.68 0.15 11.2 sel_in vdd  selb}
        {xs2pa sky130_fd_pr__pfet_01v8 4    0.15 12.6 selb   vdd  sel}
        {xs2pb sky130_fd_pr__pfet_01v8 4    0.15 14.0 selb   sel  vdd}
    }
    set sel [line_stage sel $y_sel $devices 9.6 {5.6 9.2} {10.6 14.6} {10.0 15.2} 14.4]

    # ------------------------------------------------------------------------
    # Pulse predriver and the VA and VB stages
    # ------------------------------------------------------------------------
    # The VA and VB PMOS fingers sit in a well of their own on vpulse, at
    # least 1.27 um from the predriver's well on vdd.
    set devices {
        {xp1n  sky130_fd_pr__nfet_01v8 0.84 0.15  6.6 pulse_in vss    pulseb}
        {xbn   sky130_fd_pr__nfet_01v8 4    0.15  8.0 pulse_in vss    vb}
        {xan   sky130_fd_pr__nfet_01v8 4    0.15  9.4 pulseb   vss    va}
        {xp1p  sky130_fd_pr__pfet_01v8 1.68 0.15 12.6 pulse_in vdd    pulseb}
        {xbpa  sky130_fd_pr__pfet_01v8 4    0.15 16.4 pulse_in vpulse vb}
        {xbpb  sky130_fd_pr__pfet_01v8 4    0.15 17.8 pulse_in vb     vpulse}
        {xbpc  sky130_fd_pr__pfet_01v8 4    0.15 19.2 pulse_in vpulse vb}
        {xapa  sky130_fd_pr__pfet_01v8 4    0.15 20.6 pulseb   va     vpulse}
        {xapb  sky130_fd_pr__pfet_01v8 4    0.15 22.0 pulseb   vpulse va}
        {xapc  sky130_fd_pr__pfet_01v8 4    0.15 23.4 pulseb   va     vpulse}
    }
    set y_pulse 29.0
    set pulse [row $y_pulse $devices {pulse_in pulseb} {va vb pulseb vss vdd vpulse}]
    link $pulse pulseb 11.0
    tap p [dict get $pulse b.vss]    5.6 10.2
    tap n [dict get $pulse b.vdd]    11.8 13.4
    tap n [dict get $pulse b.vpulse] 15.8 24.0
    rect nwell 11.4 [expr {[dict get $pulse b.vdd] - 0.5}] 13.8 [expr {$y_pulse + 1.4}]
    rect nwell 15.6 [expr {[dict get $pulse b.vpulse] - 0.5}] 24.2 [expr {$y_pulse + 2.55}]
    reach [dict get $pulse b.vss]    [dict get $pulse low.b.vss]    $x_vss
    reach [dict get $pulse b.vdd]    [dict get $pulse low.b.vdd]    $x_vdd
    reach [dict get $pulse b.vpulse] [dict get $pulse low.b.vpulse] $x_vpulse
    hline metal1 [dict get $pulse a.pulse_in] 0.0 [dict get $pulse low.a.pulse_in]
    riser3 $pulse va $x_va $y_va
    riser3 $pulse vb $x_vb $y_vb

    # ------------------------------------------------------------------------
    # Reset stage
    # ------------------------------------------------------------------------
    set devices {
        {xr1n  sky130_fd_pr__nfet_01v8 0.84 0.15  6.6 rst_in vss  rstb}
        {xr2n  sky130_fd_pr__nfet_01v8 0.42 2     9.0 rstb   vss  rst}
        {xr1p  sky130_fd_pr__pfet_01v8 1.68 0.15 13.0 rst_in vdd  rstb}
        {xr2pa sky130_fd_pr__pfet_01v8 4    0.15 14.4 rstb   vdd  rst}
        {xr2pb sky130_fd_pr__pfet_01v8 4    0.15 15.8 rstb   rst  vdd}
    }
    set rst [line_stage rst $y_rst $devices 11.6 {5.6 10.6} {12.6 16.4} {12.0 17.0} 16.4]

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------
    # They run to both edges, so stacked drivers share them.
    foreach x [list $x_vss $x_vdd $x_vpulse] {
        vline metal2 $x 0.0 $height 1.2
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    foreach {net tracks} [list rst_in $rst sel_in $sel pulse_in $pulse] {
        set y [dict get $tracks a.$net]
        pin $net metal1 0.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    }
    set edge [expr {$width - 0.5}]
    pin rst    metal1 $edge [expr {$y_rst - 0.25}] $width [expr {$y_rst + 0.25}]
    pin sel    metal1 $edge [expr {$y_sel - 0.25}] $width [expr {$y_sel + 0.25}]
    pin va     metal3 $edge [expr {$y_va - 0.5}]   $width [expr {$y_va + 0.5}]
    pin vb     metal3 $edge [expr {$y_vb - 0.5}]   $width [expr {$y_vb + 0.5}]
    pin vdd    metal2 [expr {$x_vdd - 0.6}]    0.0 [expr {$x_vdd + 0.6}]    0.5
    pin vpulse metal2 [expr {$x_vpulse - 0.6}] 0.0 [expr {$x_vpulse + 0.6}] 0.5
    pin vss    metal2 [expr {$x_vss - 0.6}]    0.0 [expr {$x_vss + 0.6}]    0.5

    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]]
    select clear
    return
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Magic in batch carries on after a Tcl error, so any error ends the run
# with a non-zero status and no GDS.
if {[catch {
    file delete rowdrv.gds
    rowdrv::draw
    load rowdrv
    select top cell
    gds write rowdrv
} message]} {
    puts stderr "rowdrv.tcl: $::errorInfo"
    file delete rowdrv.gds
    exit 1
}

quit -noprompt
