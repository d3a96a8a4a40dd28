# ============================================================================
# draw.tcl  Drawing primitives shared by the core's block scripts
# ============================================================================
# Sizes are given to Magic in internal units of 5 nm, which hold once the
# first device generator has run in the session.

namespace eval draw {}

# ----------------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------------
proc draw::rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
               [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

proc draw::hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc draw::vline {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc draw::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc draw::via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li pad of a resistor to metal1
proc draw::mcon {x y} {
    rect locali [expr {$x - 0.175}] [expr {$y - 0.25}] [expr {$x + 0.175}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.16}]  [expr {$y - 0.2}]  [expr {$x + 0.16}]  [expr {$y + 0.2}]
    rect viali  [expr {$x - 0.1}]   [expr {$y - 0.1}]  [expr {$x + 0.1}]   [expr {$y + 0.1}]
}

# Substrate or well tap strip under a metal1 track
proc draw::tap {kind y x1 x2} {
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
proc draw::generate {model args} {
    set parameters [magic::gencell_defaults $model sky130 [dict create {*}$args]]
    set name ${model}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0} {
        set name [magic::gencell_makecell sky130::$model {*}$args]
    }
    return $name
}

proc draw::place {cell instance x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Row of single-finger transistors, each {instance model w l x gate left
# right}. Gate tracks run above the row and source and drain tracks below it,
# listed from the row outwards. The result holds each track's height (a.NET
# above, b.NET below) and its ends (low.a.NET, high.a.NET).
proc draw::row {y devices above below} {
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
proc draw::reach {y x1 x2} {
    hline metal1 $y $x1 $x2
    via1 $x2 $y
}

# Resistor snake with an even number of legs, both ends at the bottom
proc draw::snake {instance legs length x y} {
    place [generate sky130_fd_pr__res_high_po_0p35 l $length nx $legs snake 1 guard 0] $instance $x $y
    set offset [expr {($legs - 1) * 0.415}]
    set pad    [expr {$y - $length / 2.0 + 0.55}]
    mcon [expr {$x - $offset}] $pad
    mcon [expr {$x + $offset}] $pad
    return [list [expr {$x - $offset}] [expr {$x + $offset}] $pad]
}

proc draw::pin {name layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
               [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
# Layer and box of a cell's port label, in microns once the caller has set
# them. A point label is widened to a small patch inside its wire.
proc draw::label_patch {cell label} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $label
    lassign [box values] x1 y1 x2 y2
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    if {$layer eq ""} {
        error "cell $cell has no label $label"
    }
    if {$x2 - $x1 < 0.2} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.1}]
        set x2 [expr {$x1 + 0.2}]
    }
    if {$y2 - $y1 < 0.2} {
        set y1 [expr {($y1 + $y2) / 2.0 - 0.1}]
        set y2 [expr {$y1 + 0.2}]
    }
    return [list $layer $x1 $y1 $x2 $y2]
}
