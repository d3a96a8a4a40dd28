# ============================================================================
# buffer.tcl  Output buffer layout, cells amp and buffer
# ============================================================================

namespace eval buffer {
    variable height 82.5
    variable join   0.0
}

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------
proc buffer::rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
               [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc buffer::hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc buffer::vline {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc buffer::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc buffer::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc buffer::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li pad of a resistor to metal1
proc buffer::mcon {x y} {
    rect locali [expr {$x - 0.175}] [expr {$y - 0.25}] [expr {$x + 0.175}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.16}]  [expr {$y - 0.2}]  [expr {$x + 0.16}]  [expr {$y + 0.2}]
    rect viali  [expr {$x - 0.1}]   [expr {$y - 0.1}]  [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

# Substrate or well tap strip under a metal1 track
proc buffer::tap {kind y x1 x2} {
    if {$kind eq "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff   $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali  [expr {$x1 + 0.08}] [expr {$y - 0.17}] [expr {$x2 - 0.08}] [expr {$y + 0.17}]
    rect metal1  [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect $cont   [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.4} {set x [expr {$x + 0.6}]} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Generated cells are shared between the column scripts, so an existing
# cell of the same parameters is reused instead of drawn again.
proc buffer::generate {model args} {
    set parameters [magic::gencell_defaults $model sky130 [dict create {*}$args]]
    set name ${model}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        set name [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $name
}

proc buffer::place {cell instance x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Row of single-finger transistors, each {instance model w l x gate left
# right}. Gate tracks run above the row and source and drain tracks below it,
# listed from the row outwards. The result holds each track's height (a.NET
# above, b.NET below) and its ends (low.a.NET, high.a.NET).
proc buffer::row {y devices above below} {
    set half 0.0
    foreach device $devices {
        set half [expr {max($half, [lindex $device 2] / 2.0 + 0.5)}]
    }
    set tracks [dict create]
    foreach net $above k [lsearch -all $above *] {
        dict set tracks a.$net [expr {$y + $half + 0.7 + $k * 0.6}]
    }
    foreach net $below k [lsearch -all $below *] {
        dict set tracks b.$net [expr {$y - $half - 0.5 - $k * 0.6}]
    }

    set span [dict create]
    foreach device $devices {
        lassign $device instance model w l x gate left right
        place [generate $model w $w l $l nf 1 guard 0] $instance $x $y

        # The lower gate contact of a short device is under the metal1
        # minimum area, so it is extended.
        set bar [expr {$y + $w / 2.0 + ([string match *nfet* $model] ? 0.275 : 0.32)}]
        set yt  [dict get $tracks a.$gate]
        vline metal1 $x [expr {2 * $y - $bar - 0.315}] [expr {2 * $y - $bar}]
        vline metal1 $x $bar [expr {$bar + 0.55}]
        via1 $x [expr {$bar + 0.4}]
        vline metal2 $x [expr {$bar + 0.4}] $yt
        via1 $x $yt
        dict lappend span a.$gate $x

        set offset [expr {$l / 2.0 + 0.145}]
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * $offset}]
            set yt [dict get $tracks b.$net]
            via1 $xs $y
            vline metal2 $xs $y $yt
            via1 $xs $yt
            dict lappend span b.$net $xs
        }
    }
    dict for {key xs} $span {
        set low  [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        hline metal1 [dict get $tracks $key] [expr {$low - 0.2}] [expr {$high + 0.2}]
        dict set tracks low.$key  $low
        dict set tracks high.$key $high
    }
    return $tracks
}

# Run a track out to a vertical channel
proc buffer::reach {y x1 x2} {
    hline metal1 $y $x1 $x2
    via1 $x2 $y
}

# Resistor snake with an even number of legs, both ends at the bottom
proc buffer::snake {instance legs length x y} {
    place [generate sky130_fd_pr__res_high_po_0p35 l $length nx $legs snake 1 guard 0] $instance $x $y
    set offset [expr {($legs - 1) * 0.415}]
    set pad    [expr {$y - $length / 2.0 + 0.55}]
    mcon [expr {$x - $offset}] $pad
    mcon [expr {$x + $offset}] $pad
    return [list [expr {$x - $offset}] [expr {$x + $offset}] $pad]
}

proc buffer::pin {name layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
               [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make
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
