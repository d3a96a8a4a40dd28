# ============================================================================
# buffer.tcl  Output buffer layout, cells amp and buffer
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval buffer {
    variable height 82.5
    variable join   0.0
    namespace path ::draw
}

# ----------------------------------------------------------------------------
# Open-loop amplifier
# ----------------------------------------------------------------------------
# Every channel stops 1.0 um inside the outline, and the buffer cell draws
# the seam stubs from there to its edges.
proc buffer::amp {} {
    variable height
    variable join
    set top  $height
    set edge [expr {$top - 1.0}]

    cellname create amp
    load amp
    drc off

    # Channels
    set x_vss   2.0
    set x_nz    4.0
    set x_nbias 14.3
    set x_inp   25.0
    set x_n1    40.0
    set x_d1    41.0
    set x_out   44.9
    set x_vdd   48.0

    # Input pair, A B B A between dummies, and tail
    set devices {}
    foreach name {xdn1 xm1a xm2a xm2b xm1b xdn2} kind {d a b b a d} {
        set x [expr {6.0 + [llength $devices] * 3.6}]
        set nets [dict get {d {vss vss vss} a {inn tail d1} b {inp tail n1}} $kind]
        lappend devices [list $name sky130_fd_pr__nfet_01v8_lvt 5 2.5 $x {*}$nets]
    }
    lappend devices [list xm5 sky130_fd_pr__nfet_01v8 4 4 29.0 nbias vss tail]
    set pair [row 75.0 $devices {vss inn nbias inp} {tail d1 n1 vss}]
    tap p [dict get $pair b.vss] 4.8 31.4
    reach [dict get $pair b.vss]   5.0  $x_vss
    reach [dict get $pair a.vss]   6.0  $x_vss
    reach [dict get $pair a.nbias] 29.0 $x_nbias
    reach [dict get $pair a.inp]   16.8 $x_inp
    reach [dict get $pair b.d1]    21.8 $x_d1
    reach [dict get $pair b.n1]    18.2 $x_n1

    # The inverting input ends short of the out channel, so the buffer
    # cell can close the loop.
    set join [dict get $pair a.inn]
    hline metal1 $join 20.4 43.9

    # Load mirror, A B B A between dummies
    set devices {}
    foreach name {xdp1 xm3a xm4a xm4b xm3b xdp2} kind {d a b b a d} {
        set x [expr {7.5 + [llength $devices] * 5.2}]
        set nets [dict get {d {vdd vdd vdd} a {d1 vdd d1} b {d1 vdd n1}} $kind]
        lappend devices [list $name sky130_fd_pr__pfet_01v8_lvt 5 4 $x {*}$nets]
    }
    set mirror [row 52.0 $devices {d1 vdd} {d1 n1 vdd}]
    rect nwell 4.0 [expr {[dict get $mirror b.vdd] - 0.7}] 38.0 [expr {52.0 + 3.4}]
    tap n [dict get $mirror b.vdd] 5.0 35.5
    reach [dict get $mirror a.d1]  28.3 $x_d1
    reach [dict get $mirror a.vdd] 30.0 $x_vdd
    reach [dict get $mirror b.d1]  30.4 $x_d1
    reach [dict get $mirror b.n1]  25.2 $x_n1
    reach [dict get $mirror b.vdd] 35.0 $x_vdd

    # Second stage
    set devices {}
    foreach name {xm6a xm6b xm6c xm6d} {
        set x [expr {8.0 + [llength $devices] * 3.2}]
        lappend devices [list $name sky130_fd_pr__pfet_01v8_lvt 10 2 $x n1 vdd out]
    }
    set stage [row 34.0 $devices {n1} {out vdd}]
    rect nwell 5.0 [expr {[dict get $stage b.vdd] - 0.7}] 21.5 [expr {34.0 + 5.9}]
    tap n [dict get $stage b.vdd] 6.0 20.0
    reach [dict get $stage a.n1]  17.6 $x_n1
    reach [dict get $stage b.out] 18.8 $x_out
    reach [dict get $stage b.vdd] 18.8 $x_vdd

    # Load and nulling resistors
    # Magic extracts a snake about 4 um shorter than its legs, for the contact
    # heads, and 0.11 um longer for each bend, so the legs are sized to give
    # the schematic's L after extraction.
    lassign [snake xrl 8 17.91 9.5 12.5] vss_pad out_pad pad
    hline metal1 $pad $x_vss $vss_pad
    via1 $x_vss $pad
    vline metal1 $out_pad $pad 2.4 0.32
    reach 2.4 $out_pad $x_out

    lassign [snake xrz 2 14.02 20.0 11.03] nz_pad n1_pad pad
    via1 $nz_pad $pad
    hline metal2 $pad $x_nz $nz_pad
    via1 $n1_pad $pad
    vline metal2 $n1_pad $pad [dict get $stage a.n1]
    via1 $n1_pad [dict get $stage a.n1]

    # Output capacitor and compensation capacitor over the devices
    # The kit's unit brings its top plate out on metal4 only between units
    # of an array, so a single unit gets its own metal4 tab.
    set y_co 17.8
    set y_cc 51.2
    set mim [generate sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1]
    place $mim xco 25.0 $y_co
    place $mim xcc 25.0 $y_cc

    # Co bottom plate to vss
    rect metal3 1.5 [expr {$y_co - 3.8}] 9.2 [expr {$y_co - 2.8}]
    via2 $x_vss [expr {$y_co - 3.3}]

    # Co top plate and Cc bottom plate to out
    set y_tab [expr {$y_co + 16.6}]
    rect metal4 24.01 [expr {$y_co + 14.7}] 24.53 [expr {$y_tab + 0.3}]
    via3 24.27 $y_tab
    rect metal3 24.07 [expr {$y_tab - 0.2}] 45.1 [expr {$y_tab + 0.2}]
    via2 $x_out $y_tab
    rect metal3 40.41 [expr {$y_tab - 0.2}] 40.93 [expr {$y_cc - 15.0}]

    # Cc top plate to nz
    set y_tab [expr {$y_cc + 16.6}]
    rect metal4 24.01 [expr {$y_cc + 14.7}] 24.53 [expr {$y_tab + 0.3}]
    via3 24.27 $y_tab
    rect metal3 3.8 [expr {$y_tab - 0.2}] 24.47 [expr {$y_tab + 0.2}]
    via2 $x_nz $y_tab

    # Channels
    rect metal2 1.0 1.0 3.0 $edge
    rect metal2 47.0 1.0 49.0 $edge
    vline metal2 $x_nz 4.45 [expr {$y_tab + 0.2}]
    vline metal2 $x_n1 [dict get $stage a.n1] [dict get $pair b.n1]
    vline metal2 $x_d1 [dict get $mirror b.d1] [dict get $pair b.d1]
    vline metal2 $x_out 1.3 [expr {$top - 1.1}]
    rect metal2 14.0 [expr {[dict get $pair a.nbias] - 0.16}] 14.6 $edge
    rect metal2 24.7 [expr {[dict get $pair a.inp] - 0.16}] 25.3 $edge
    rect metal2 35.0 [expr {$top - 1.4}] 45.03 [expr {$top - 1.1}]
    rect metal2 35.0 [expr {$top - 1.4}] 35.6 $edge
    rect metal2 35.0 1.3 45.03 1.6
    rect metal2 35.0 1.0 35.6 1.6

    # Ports
    pin inp   metal2 24.7 [expr {$edge - 0.4}] 25.3 $edge
    pin inn   metal1 43.3 [expr {$join - 0.15}] 43.9 [expr {$join + 0.15}]
    pin out   metal2 35.0 [expr {$edge - 0.4}] 35.6 $edge
    pin nbias metal2 14.0 [expr {$edge - 0.4}] 14.6 $edge
    pin vdd   metal2 47.0 [expr {$edge - 0.4}] 49.0 $edge
    pin vss   metal2 1.0  [expr {$edge - 0.4}] 3.0  $edge

    property FIXED_BBOX [list 0 0 10000 [expr {round($top * 200)}]]
    select clear
    return
}

# ----------------------------------------------------------------------------
# Unity-gain buffer
# ----------------------------------------------------------------------------
proc buffer::draw {} {
    variable height
    variable join
    set top  $height
    set edge [expr {$top - 1.0}]

    amp
    cellname create buffer
    load buffer
    drc off
    place amp xamp 0.0 0.0

    # Inverting input to out
    hline metal1 $join 43.7 44.9
    via1 44.9 $join

    # Seam stubs
    foreach {x1 x2} {1.0 3.0  47.0 49.0  14.0 14.6  24.7 25.3  35.0 35.6} {
        rect metal2 $x1 [expr {$edge - 0.5}] $x2 $top
    }
    rect metal2 35.0 0.0 35.6 1.3

    # Ports
    pin vss   metal2 1.0  [expr {$top - 0.5}] 3.0  $top
    pin vdd   metal2 47.0 [expr {$top - 0.5}] 49.0 $top
    pin nbias metal2 14.0 [expr {$top - 0.5}] 14.6 $top
    pin inp   metal2 24.7 [expr {$top - 0.5}] 25.3 $top
    pin out   metal2 35.0 [expr {$top - 0.5}] 35.6 $top

    property FIXED_BBOX [list 0 0 10000 [expr {round($top * 200)}]]
    select clear
    return
}

buffer::draw
