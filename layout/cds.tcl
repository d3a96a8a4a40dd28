# ============================================================================
# cds.tcl  Clamp and hold layout, cell cds
# ============================================================================

namespace eval cds {
    variable height 89.1
    variable spans  [dict create]
}

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------
proc cds::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
               [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc cds::hline {layer y x1 x2 {width 0.38}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc cds::vline {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cds::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cds::via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.22}] [expr {$x + 0.25}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc cds::via3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Substrate or well tap under a metal1 rail
proc cds::tap {kind x y} {
    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff  [expr {$x - 0.3}]   [expr {$y - 0.3}]   [expr {$x + 0.6}]   [expr {$y + 0.3}]
    rect locali [expr {$x - 0.17}]  [expr {$y - 0.17}]  [expr {$x + 0.47}]  [expr {$y + 0.17}]
    rect $cont  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali  [expr {$x + 0.215}] [expr {$y - 0.085}] [expr {$x + 0.385}] [expr {$y + 0.085}]
}

proc cds::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Record a via on a bus, so that the bus is later drawn across all of them
proc cds::land {bus x} {
    variable spans
    dict lappend spans $bus $x
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
proc cds::generate {model args} {
    set parameters [magic::gencell_defaults $model sky130 [dict create {*}$args]]
    set name ${model}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        set name [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $name
}

# A generated transistor with a gate contact on one end only is centred on
# its whole outline, so the origin is moved by the offset that puts the
# diffusion centre on (x, y).
proc cds::place {cell instance x y {offset 0.0}} {
    set origin [expr {$y - $offset}]
    getcell $cell child 0 0 parent ${x}um ${origin}um
    identify $instance
}

proc cds::nfet {instance model w l x y} {
    place [generate $model w $w l $l nf 1 guard 0 topc 0 botc 1] $instance $x $y 0.155
}

proc cds::pfet {instance model w l x y {gate 1}} {
    if {$gate} {
        place [generate $model w $w l $l nf 1 guard 0 topc 1 botc 0] $instance $x $y -0.18
    } else {
        place [generate $model w $w l $l nf 1 guard 0 topc 0 botc 0] $instance $x $y
    }
}

# ----------------------------------------------------------------------------
# Switch slices
# ----------------------------------------------------------------------------
# One switch is an nfet under a pfet on one x, with source and drain joined
# by metal1 bars through the band between them. The nfet gate drops to the
# lower control buses and the pfet gate rises to the upper ones.
proc cds::slice {instance kind x yn yp bus_n bus_p bottom top} {
    if {$kind eq "gate"} {
        set wn 1.0; set wp 4.0
    } else {
        set wn 0.42; set wp 0.42
    }
    nfet ${instance}n sky130_fd_pr__nfet_01v8_lvt $wn 0.15 $x $yn
    pfet ${instance}p sky130_fd_pr__pfet_01v8_lvt $wp 0.35 $x $yp

    # Source and drain bars
    set low  [expr {$yn - $wn / 2.0}]
    set high [expr {$yp - $wp / 2.0 + 0.2}]
    rect metal1 [expr {$x - 0.335}] $low [expr {$x - 0.105}] $high
    rect metal1 [expr {$x + 0.105}] $low [expr {$x + 0.335}] $high

    # Gates
    set yv [expr {$yn - $wn / 2.0 - 0.32}]
    via1 $x $yv
    vline metal2 $x [dict get $bottom $bus_n] $yv
    via1 $x [dict get $bottom $bus_n]
    land b.$bus_n $x

    set yv [expr {$yp + $wp / 2.0 + 0.37}]
    via1 $x $yv
    vline metal2 $x $yv [dict get $top $bus_p]
    via1 $x [dict get $top $bus_p]
    land t.$bus_p $x
}

# Via from a slice bar to a track; side is -1 for the source, 1 for the drain
proc cds::tap_bar {x side y} {
    set xv [expr {$x + $side * 0.40}]
    via1 $xv $y
    return $xv
}

# ----------------------------------------------------------------------------
# Control inverters
# ----------------------------------------------------------------------------
# Gates are joined by poly, the input is taken at the nfet gate contact and
# the output from a pad on the drain bar.
proc cds::inverter {instance x yn yp input output bottom top vss vdd} {
    nfet ${instance}n sky130_fd_pr__nfet_01v8 0.84 0.15 $x $yn
    pfet ${instance}p sky130_fd_pr__pfet_01v8 1.68 0.15 $x $yp 0
    rect poly   [expr {$x - 0.075}] $yn [expr {$x + 0.075}] $yp
    rect metal1 [expr {$x + 0.105}] $yn [expr {$x + 0.335}] $yp

    # Sources to the rails
    rect metal1 [expr {$x - 0.9}] [expr {$yn - 0.15}] [expr {$x - 0.105}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x - 0.9}] [expr {$vss - 0.19}] [expr {$x - 0.62}] [expr {$yn + 0.15}]
    rect metal1 [expr {$x - 0.9}] [expr {$yp - 0.15}] [expr {$x - 0.105}] [expr {$yp + 0.15}]
    rect metal1 [expr {$x - 0.9}] [expr {$yp - 0.15}] [expr {$x - 0.62}] [expr {$vdd + 0.19}]

    # Input
    set yv [expr {$yn - 0.42 - 0.32}]
    via1 $x $yv
    vline metal2 $x [dict get $bottom $input] $yv
    via1 $x [dict get $bottom $input]
    land b.$input $x

    # Output to both bus sets
    set yo [expr {($yn + $yp) / 2.0}]
    set xo [expr {$x + 0.55}]
    rect metal1 [expr {$x + 0.105}] [expr {$yo - 0.16}] $xo [expr {$yo + 0.16}]
    via1 $xo $yo
    vline metal2 $xo [dict get $bottom $output] [dict get $top $output]
    via1 $xo [dict get $bottom $output]
    via1 $xo [dict get $top $output]
    land b.$output $xo
    land t.$output $xo
}

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Units of 15.66 um, two across and five high. The left column is drawn as
# generated, the right one mirrored, so that both bottom-plate contact strips
# face the centre and every top plate reaches its outer margin on metal4.
proc cds::unit {instance x y mirrored} {
    place [generate sky130_fd_pr__cap_mim_m3_1 w 15.66 l 15.66] $instance $x $y
    if {$mirrored} {
        sideways
    }
}

# Dummy top plate to its own bottom-plate strip
proc cds::short_dummy {x y mirrored} {
    if {$mirrored} {
        rect metal4 [expr {$x - 8.31}] [expr {$y - 3.0}] [expr {$x - 6.86}] [expr {$y + 3.0}]
    } else {
        rect metal4 [expr {$x + 6.86}] [expr {$y - 3.0}] [expr {$x + 8.31}] [expr {$y + 3.0}]
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
proc cds::draw {} {
    variable height
    variable spans
    set top $height
    set spans [dict create]

    cellname create cds
    load cds
    drc off

    # Lower buses, upper buses and rails (y of each centre)
    set bottom [dict create h 1.22 vc 1.79 clamp 2.39 hold 2.99 \
                    clampd 3.59 holdd 4.19 clampb 4.79 holdb 5.39]
    set upper  [dict create clampb 16.79 clampd 17.39 holdb 17.99 holdd 18.59]
    set vss   5.99
    set vdd   15.95
    set yn    7.8
    set yp    13.0
    set jog   8.65
    set track_a 9.19
    set track_b 9.79
    set clamp 86.19
    set hold  86.79

    # Array rows and columns
    set xl 15.64
    set xr 34.36
    set rows {}
    for {set row 0} {$row < 5} {incr row} {
        lappend rows [expr {11.03 + 17.26 * $row}]
    }
    lassign $rows r0 r1 r2 r3 r4

    # ------------------------------------------------------------------------
    # Seam stubs and full-width lines
    # ------------------------------------------------------------------------
    rect metal2 1.0  0.0 3.0  $top
    rect metal2 47.0 0.0 49.0 $top
    rect metal2 14.0 0.0 14.6 $top
    rect metal2 8.0  [expr {$r3 - 1.0}] 9.0 $top
    rect metal2 24.7 0.0 25.3 [expr {[dict get $bottom h] + 0.19}]
    rect metal2 35.0 0.0 35.6 [expr {$jog + 0.19}]

    # out rises along the right margin to the pull-up in colbias, clear of the
    # X and H plates and of their metal4 straps.
    rect metal2 35.0 0.0 46.8 0.3
    rect metal2 46.5 0.0 46.8 $top

    hline metal1 [dict get $bottom vc] 0.0 50.0
    hline metal1 $clamp 0.0 50.0
    hline metal1 $hold  0.0 50.0

    # Clamp and hold enter under the top dummy row and come down the left
    # margin to the inverters. Run this way, no control line crosses h,
    # which leaves the cell at the bottom.
    vline metal2 3.7 [dict get $bottom clamp] $clamp 0.4
    via1 3.7 $clamp
    via1 3.7 [dict get $bottom clamp]
    land b.clamp 3.7
    vline metal2 4.5 [dict get $bottom hold] $hold 0.4
    via1 4.5 $hold
    via1 4.5 [dict get $bottom hold]
    land b.hold 4.5

    # ------------------------------------------------------------------------
    # Rails, taps and well
    # ------------------------------------------------------------------------
    hline metal1 $vss 1.0 43.0 0.4
    via1 2.0 $vss
    foreach x {4.1 9.25 16.0 20.0 24.0 31.65 38.0 42.2} {
        tap p $x $vss
    }
    hline metal1 $vdd 4.4 49.0 0.4
    via1 48.0 $vdd
    foreach x {6.8 11.4 16.0 20.0 24.0 31.65 35.3 42.2} {
        tap n $x $vdd
    }
    rect nwell 4.7 10.3 43.5 16.45

    # ------------------------------------------------------------------------
    # Control inverters
    # ------------------------------------------------------------------------
    inverter xic1 5.8  $yn $yp clamp  clampb $bottom $upper $vss $vdd
    inverter xic2 8.1  $yn $yp clampb clampd $bottom $upper $vss $vdd
    inverter xih1 10.4 $yn $yp hold   holdb  $bottom $upper $vss $vdd
    inverter xih2 12.7 $yn $yp holdb  holdd  $bottom $upper $vss $vdd

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------
    slice xtc2 gate  27.6 $yn $yp clampd clampb $bottom $upper
    slice xtc1 gate  29.6 $yn $yp clampd clampb $bottom $upper
    slice xtcg small 33.7 $yn $yp clampb clampd $bottom $upper
    slice xthg small 36.9 $yn $yp holdb  holdd  $bottom $upper
    slice xth1 gate  38.9 $yn $yp holdd  holdb  $bottom $upper
    slice xth2 small 40.9 $yn $yp holdd  holdb  $bottom $upper

    # Middle nodes and the output shared by both guards
    hline metal1 $jog 27.705 29.495
    hline metal1 $jog 33.805 36.795
    hline metal1 $jog 39.005 40.795
    via1 35.3 $jog

    # vc to the clamp switch
    rect metal1 26.82 [expr {$yn - 0.16}] 27.495 [expr {$yn + 0.16}]
    via1 26.98 $yn
    vline metal2 26.98 [dict get $bottom vc] $yn
    via1 26.98 [dict get $bottom vc]

    # Tracks: mc, mh and h share the lower one, x has the upper one
    hline metal2 $track_a [tap_bar 29.6 -1 $track_a] [tap_bar 33.7 -1 $track_a]
    hline metal2 $track_a [tap_bar 36.9 1 $track_a] [tap_bar 40.9 -1 $track_a]
    hline metal2 $track_a [tap_bar 40.9 1 $track_a] 44.7
    hline metal2 $track_b [tap_bar 29.6 1 $track_b] 46.0
    tap_bar 38.9 -1 $track_b

    # ------------------------------------------------------------------------
    # Buses, each drawn across its vias
    # ------------------------------------------------------------------------
    dict for {key xs} $spans {
        lassign [split $key .] side net
        set y [dict get [expr {$side eq "b" ? $bottom : $upper}] $net]
        hline metal1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }

    # ------------------------------------------------------------------------
    # Capacitor units
    # ------------------------------------------------------------------------
    # Rows 0 and 4 and the left unit of row 1 are dummies on vss, row 1 right
    # is CH, and rows 2 and 3 are the four CCL units.
    set units {
        0 0 dummy  0 1 dummy
        1 0 dummy  1 1 hold
        2 0 clamp  2 1 clamp
        3 0 clamp  3 1 clamp
        4 0 dummy  4 1 dummy
    }
    set count 0
    foreach {row column role} $units {
        set x [expr {$column ? $xr : $xl}]
        set y [lindex $rows $row]
        unit xc[incr count] $x $y $column
        if {$role eq "dummy"} {
            short_dummy $x $y $column
        }
    }

    # Bottom plates: rows 0 and 1 and row 4 on vss, rows 2 and 3 on col
    foreach row {0 2} {
        set y [expr {[lindex $rows $row] + 8.63}]
        rect metal3 8.0  [expr {$y - 0.73}] 23.0 [expr {$y + 0.73}]
        rect metal3 27.0 [expr {$y - 0.73}] 42.0 [expr {$y + 0.73}]
    }
    foreach y $rows {
        rect metal3 24.2 [expr {$y - 4.0}] 25.8 [expr {$y + 4.0}]
    }
    foreach y [list $r0 $r4] {
        rect metal3 1.0 [expr {$y - 1.0}] 7.0 [expr {$y + 1.0}]
        via2 2.0 $y
    }
    rect metal2 5.5 [expr {$r3 - 1.0}] 9.0 [expr {$r3 - 0.2}]
    rect metal3 5.5 [expr {$r3 - 1.0}] 7.0 [expr {$r3 - 0.2}]
    via2 5.9 [expr {$r3 - 0.6}]

    # Top plates of CCL joined and run to the right margin as x
    rect metal4 10.0 [expr {$r2 + 7.0}] 12.0 [expr {$r3 - 7.0}]
    rect metal4 38.0 [expr {$r2 + 7.0}] 40.0 [expr {$r3 - 7.0}]
    rect metal4 11.0 [expr {$r2 + 8.37}] 39.0 [expr {$r2 + 8.89}]
    rect metal4 42.6 [expr {$r2 - 1.0}] 46.4 [expr {$r2 + 1.0}]
    rect metal4 45.6 [expr {$track_b - 0.3}] 46.4 [expr {$r2 + 1.0}]
    via3 46.0 $track_b
    via2 46.0 $track_b

    # Top plate of CH down the right margin to the switch, then on metal1
    # along the bottom edge, below every bus, to the h stub
    set yh [dict get $bottom h]
    rect metal4 42.6 [expr {$r1 - 1.0}] 45.0 [expr {$r1 + 1.0}]
    rect metal4 44.4 [expr {$yh - 0.22}] 45.0 [expr {$r1 + 1.0}]
    via3 44.7 $track_a
    via2 44.7 $track_a
    via3 44.7 $yh
    via2 44.7 $yh
    rect metal2 44.1 [expr {$yh - 0.16}] 44.7 [expr {$yh + 0.16}]
    via1 44.2 $yh
    hline metal1 $yh 24.7 44.36
    via1 25.0 $yh

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin col   metal2 8.0  [expr {$top - 0.5}] 9.0  $top
    pin h     metal2 24.7 0.0 25.3 0.5
    pin out   metal2 35.0 0.0 35.6 0.5
    pin vc    metal1 0.0 [expr {[dict get $bottom vc] - 0.19}] 0.5 [expr {[dict get $bottom vc] + 0.19}]
    pin clamp metal1 0.0 [expr {$clamp - 0.19}] 0.5 [expr {$clamp + 0.19}]
    pin hold  metal1 0.0 [expr {$hold - 0.19}]  0.5 [expr {$hold + 0.19}]
    pin vdd   metal2 47.0 [expr {$top - 0.5}] 49.0 $top
    pin vss   metal2 1.0  [expr {$top - 0.5}] 3.0  $top

    select clear
    return
}

cds::draw
