# ============================================================================
# buffer.tcl  Output buffer layout, cells amp and buffer
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval buffer {
    variable height 89.0
    variable join   0.0
    namespace path ::draw
}

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------
# Resistor snake with an odd number of legs, one end at the bottom of the
# first leg and the other at the top of the last. Returns both pads.
proc buffer::resistor {instance legs length x y} {
    place [generate sky130_fd_pr__res_high_po_0p35 l $length nx $legs snake 1 guard 0] $instance $x $y
    set offset [expr {($legs - 1) * 0.415}]
    set head   [expr {$length / 2.0 - 0.55}]
    mcon [expr {$x - $offset}] [expr {$y - $head}]
    mcon [expr {$x + $offset}] [expr {$y + $head}]
    return [list [expr {$x - $offset}] [expr {$y - $head}] [expr {$x + $offset}] [expr {$y + $head}]]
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

    set nfet    sky130_fd_pr__nfet_01v8
    set nfetlvt sky130_fd_pr__nfet_01v8_lvt
    set pfetlvt sky130_fd_pr__pfet_01v8_lvt

    # Channels
    set x_vss   2.0
    set x_nz    7.6
    set x_pb    8.245
    set x_f1    22.0
    set x_f2    25.0
    set x_m     27.695
    set x_n1    32.0
    set x_shift 32.0
    set x_sink  43.5
    set x_out   45.5
    set x_vdd   48.0

    # ------------------------------------------------------------------------
    # Input pair, tail and fold bias
    # ------------------------------------------------------------------------
    # The pair is A B B A between dummies, with tail fingers on both sides.
    # inn takes the outermost gate track, so that nothing right of the out
    # stub rises above the nbias track and the out jog can cross the row.
    set devices [list \
        [list xm9   $nfet    1   4  6.1 nbias vss  pb  ] \
        [list xm5a  $nfet    1   4 11.0 nbias vss  tail] \
        [list xm5b  $nfet    1   4 15.9 nbias vss  tail] \
        [list xdn1  $nfetlvt 4.5 1 19.5 vss   vss  vss ] \
        [list xm1a  $nfetlvt 4.5 1 21.7 inn   f1   tail] \
        [list xm2a  $nfetlvt 4.5 1 23.9 inp   f2   tail] \
        [list xm2b  $nfetlvt 4.5 1 26.1 inp   tail f2  ] \
        [list xm1b  $nfetlvt 4.5 1 28.3 inn   tail f1  ] \
        [list xdn2  $nfetlvt 4.5 1 30.5 vss   vss  vss ] \
        [list xm5c  $nfet    1   4 34.1 nbias tail vss ] \
        [list xm5d  $nfet    1   4 39.0 nbias tail vss ]]
    set pair [row [expr {$top - 6.4}] $devices {nbias inp vss inn} {tail f1 f2 pb vss}]
    tap p [dict get $pair b.vss] 3.6 41.6
    reach [dict get $pair b.vss] [dict get $pair low.b.vss] $x_vss
    reach [dict get $pair a.vss] [dict get $pair low.a.vss] $x_vss

    # The inverting input ends under the out channel, where the buffer cell
    # closes the loop.
    set join [dict get $pair a.inn]
    hline metal1 $join [dict get $pair low.a.inn] 45.0

    # ------------------------------------------------------------------------
    # Fold sources, cascodes and fold bias diode
    # ------------------------------------------------------------------------
    set devices [list \
        [list xm3a1 $pfetlvt 2.5 8 11.2 pb vdd f1 ] \
        [list xm3b1 $pfetlvt 2.5 8 20.4 pb vdd f2 ] \
        [list xm3b2 $pfetlvt 2.5 8 29.6 pb f2  vdd] \
        [list xm3a2 $pfetlvt 2.5 8 38.8 pb f1  vdd]]
    set source [row [expr {$top - 15.05}] $devices {pb} {f1 f2 vdd}]
    tap n [dict get $source b.vdd] 6.9 43.1
    reach [dict get $source a.pb]  [dict get $source low.a.pb]   $x_pb
    reach [dict get $source b.vdd] [dict get $source high.b.vdd] $x_vdd

    set devices [list \
        [list xm10  $pfetlvt 1 8   13.0 pb pb    vdd  ] \
        [list xm4a1 $pfetlvt 2 0.5 27.3 pb f1    m    ] \
        [list xm4b1 $pfetlvt 2 0.5 29.1 pb f2    shift] \
        [list xm4b2 $pfetlvt 2 0.5 30.9 pb shift f2   ] \
        [list xm4a2 $pfetlvt 2 0.5 32.7 pb m     f1   ]]
    set cascode [row [expr {$top - 21.3}] $devices {pb} {m shift f1 f2 pb vdd}]
    tap n [dict get $cascode b.vdd] 16.9 43.5
    reach [dict get $cascode a.pb]  [dict get $cascode low.a.pb]   $x_pb
    reach [dict get $cascode b.pb]  [dict get $cascode low.b.pb]   $x_pb
    reach [dict get $cascode b.f1]  [dict get $cascode low.b.f1]   $x_f1
    reach [dict get $cascode b.f2]  [dict get $cascode low.b.f2]   $x_f2
    reach [dict get $cascode b.shift] [dict get $cascode high.b.shift] $x_shift
    reach [dict get $cascode b.vdd] [dict get $cascode high.b.vdd] $x_vdd
    rect nwell 6.2 [expr {[dict get $cascode b.vdd] - 0.7}] 44.0 [expr {[dict get $source a.pb] + 0.05}]

    # ------------------------------------------------------------------------
    # Mirror and level shifters, each A B B A
    # ------------------------------------------------------------------------
    set devices [list \
        [list xm8a1 $nfet    0.5 4   10.0 m     s8a    mirror] \
        [list xm8b1 $nfet    0.5 4   15.4 m     s8b    n1    ] \
        [list xm8b2 $nfet    0.5 4   20.8 m     n1     s8b   ] \
        [list xm8a2 $nfet    0.5 4   26.2 m     mirror s8a   ] \
        [list xm7a1 $nfetlvt 3   0.5 34.0 m     m      mirror] \
        [list xm7b1 $nfetlvt 3   0.5 35.8 shift shift  n1    ] \
        [list xm7b2 $nfetlvt 3   0.5 37.6 shift n1     shift ] \
        [list xm7a2 $nfetlvt 3   0.5 39.4 m     mirror m     ]]
    set mirror [row [expr {$top - 30.2}] $devices {m shift} {m mirror shift n1 s8a s8b}]
    hline metal1 [dict get $mirror b.m] $x_m [dict get $mirror low.b.m]
    reach [dict get $mirror a.shift] [dict get $mirror low.a.shift] $x_shift
    reach [dict get $mirror b.shift] [dict get $mirror low.b.shift] $x_shift
    via1 $x_n1 [dict get $mirror b.n1]
    hline metal1 [dict get $mirror b.s8b] [dict get $mirror high.b.s8b] 27.35

    # Substrate taps for the left fingers and the level shifters
    set y_tap [expr {[dict get $mirror b.s8b] - 0.6}]
    tap p $y_tap 3.4 8.0
    reach $y_tap 3.6 $x_vss
    tap p $y_tap 38.4 42.8

    # ------------------------------------------------------------------------
    # Second stage
    # ------------------------------------------------------------------------
    set devices [list \
        [list xm6a $nfetlvt 5 1 35.0 n1 vss out] \
        [list xm6b $nfetlvt 5 1 37.2 n1 out vss]]
    set stage [row 49.0 $devices {n1} {out vss}]
    tap p [dict get $stage b.vss] 34.0 38.3
    reach [dict get $stage a.n1]  [dict get $stage low.a.n1]   $x_n1
    reach [dict get $stage b.out] [dict get $stage high.b.out] $x_out
    reach [dict get $stage b.vss] [dict get $stage high.b.vss] $x_sink

    # ------------------------------------------------------------------------
    # Output capacitor, two rows of four fingers
    # ------------------------------------------------------------------------
    set count 0
    foreach y {8.5 22.2} {
        set devices {}
        foreach x {8.5 19.5 30.5 41.5} {
            lappend devices [list xco[incr count] $nfetlvt 10 10 $x out vss vss]
        }
        set cap [row $y $devices {out} {vss}]
        tap p [dict get $cap b.vss] 3.2 46.8
        reach [dict get $cap b.vss] [dict get $cap low.b.vss]  $x_vss
        reach [dict get $cap a.out] [dict get $cap high.a.out] $x_out
    }
    set y_sink [dict get $cap b.vss]
    via1 $x_sink $y_sink

    # ------------------------------------------------------------------------
    # Degeneration and nulling resistors
    # ------------------------------------------------------------------------
    # Magic extracts a snake shorter than its legs by the contact heads and
    # a little longer at each bend, so the legs are trimmed to give the
    # schematic's L after extraction.
    foreach {name x track} {xr8a 13.0 s8a xr8b 23.0 s8b} {
        lassign [resistor $name 11 22.99 $x 40.0] vss_x y_vss s_x s_y
        via1 $s_x $s_y
        vline metal2 $s_x $s_y [dict get $mirror b.$track]
        via1 $s_x [dict get $mirror b.$track]
    }
    hline metal1 $y_vss $x_vss $vss_x
    via1 $x_vss $y_vss

    lassign [resistor xrz 5 12.73 5.5 38.285] nz_x nz_y n1_x n1_y
    via1 $n1_x $n1_y
    vline metal2 $n1_x $n1_y [dict get $mirror b.n1]
    via1 $n1_x [dict get $mirror b.n1]
    hline metal1 [dict get $mirror b.n1] $n1_x [dict get $mirror low.b.n1]

    # ------------------------------------------------------------------------
    # Compensation capacitor over the devices
    # ------------------------------------------------------------------------
    # The top plate (nz) leaves the array on a metal4 tab at its left edge,
    # beside the nulling resistor, and the bottom plate (out) on a metal3 tab
    # at its right edge.
    place [generate sky130_fd_pr__cap_mim_m3_1 w 25 l 25 nx 1 ny 3] xcc 25.0 42.5

    via1 $nz_x $nz_y
    hline metal2 $nz_y $nz_x $x_nz
    via2 $x_nz $nz_y
    via3 $x_nz $nz_y
    rect metal3 [expr {$x_nz - 0.3}] [expr {$nz_y - 0.3}] [expr {$x_nz + 0.3}] [expr {$nz_y + 0.3}]
    rect metal4 [expr {$x_nz - 0.2}] [expr {$nz_y - 0.3}] 12.5 [expr {$nz_y + 0.3}]

    set y_tab 40.0
    rect metal3 38.0 [expr {$y_tab - 0.3}] [expr {$x_out + 0.2}] [expr {$y_tab + 0.3}]
    via2 $x_out $y_tab

    # ------------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------------
    rect metal2 1.0 1.0 3.0 $edge
    rect metal2 47.0 1.0 49.0 $edge
    vline metal2 $x_pb [dict get $pair b.pb] [dict get $cascode b.pb]
    foreach net {f1 f2} {
        set x [set x_$net]
        vline metal2 $x [dict get $pair b.$net] [dict get $cascode b.$net]
        via1 $x [dict get $pair b.$net]
        via1 $x [dict get $source b.$net]
    }
    vline metal2 $x_m [dict get $cascode b.m] [dict get $mirror b.m]
    via1 $x_m [dict get $mirror a.m]
    via1 $x_m [dict get $mirror b.m]
    # shift comes down to the mirror row and n1 leaves it below, on one track
    vline metal2 $x_shift [dict get $cascode b.shift] [dict get $mirror b.shift]
    vline metal2 $x_n1 [dict get $mirror b.n1] [dict get $stage a.n1]
    vline metal2 $x_sink $y_tap $y_sink
    via1 $x_sink $y_tap
    hline metal1 $y_tap 42.6 $x_sink
    vline metal2 $x_out 1.3 [expr {$top - 1.1}]
    rect metal2 14.0 [expr {[dict get $pair a.nbias] - 0.16}] 14.6 $edge
    via1 14.3 [dict get $pair a.nbias]
    rect metal2 24.7 [expr {[dict get $pair a.inp] - 0.16}] 25.3 $edge
    via1 25.0 [dict get $pair a.inp]
    rect metal2 35.0 [expr {$top - 1.4}] [expr {$x_out + 0.13}] [expr {$top - 1.1}]
    rect metal2 35.0 [expr {$top - 1.4}] 35.6 $edge
    rect metal2 35.0 1.3 [expr {$x_out + 0.13}] 1.6
    rect metal2 35.0 1.0 35.6 1.6

    # Ports
    pin inp   metal2 24.7 [expr {$edge - 0.4}] 25.3 $edge
    pin inn   metal1 44.4 [expr {$join - 0.15}] 45.0 [expr {$join + 0.15}]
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
    hline metal1 $join 44.8 45.63
    via1 45.5 $join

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
