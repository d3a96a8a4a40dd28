# ============================================================================
# corner.tcl  Array corner, row drivers beside two columns
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval corner {
    # Port of colpair, instance that carries it, label in that instance's cell
    # Pixel xpixRC sits in row R, counted up from the cores, and column C.
    # Row lines are labelled in column 1, away from the row drivers, and
    # column lines in row 1, away from the cores, so that a joint left open
    # shows up in LVS. vss is labelled once, because a piece that reached it
    # only through the substrate would pass as joined if it had a label.
    variable pair_ports {
        col0    xpix10 col
        col1    xpix11 col
        out0    xcol0  out
        out1    xcol1  out
        bol00   xpix00 bol
        bol01   xpix01 bol
        bol10   xpix10 bol
        bol11   xpix11 bol
        va0     xpix01 va
        vb0     xpix01 vb
        rst0    xpix01 rst
        sel0    xpix01 sel
        va1     xpix11 va
        vb1     xpix11 vb
        rst1    xpix11 rst
        sel1    xpix11 sel
        vr0     xpix10 vr
        vr1     xpix11 vr
        vc      xcol0  vc
        iref    xcol0  iref
        fast    xcol0  fast
        standby xcol0  standby
        bypass  xcol0  bypass
        clamp   xcol0  clamp
        hold    xcol0  hold
        vdd     xcol0  vdd
        vdd     xcol1  vdd
        vss     xcol0  vss
    }

    # Port of corner, instance that carries it, label in that instance's cell
    # The row drivers' vss rail meets the columns' vss in no metal, so it
    # carries a label of its own, on the lower driver only.
    variable corner_ports {
        col0      xpair col0
        col1      xpair col1
        out0      xpair out0
        out1      xpair out1
        bol00     xpair bol00
        bol01     xpair bol01
        bol10     xpair bol10
        bol11     xpair bol11
        rst_in0   xdrv0 rst_in
        sel_in0   xdrv0 sel_in
        pulse_in0 xdrv0 pulse_in
        rst_in1   xdrv1 rst_in
        sel_in1   xdrv1 sel_in
        pulse_in1 xdrv1 pulse_in
        va0       xpair va0
        vb0       xpair vb0
        rst0      xpair rst0
        sel0      xpair sel0
        vr0       xpair vr0
        vr1       xpair vr1
        vc        xpair vc
        iref      xpair iref
        fast      xpair fast
        standby   xpair standby
        bypass    xpair bypass
        clamp     xpair clamp
        hold      xpair hold
        vdd       xpair vdd
        vddrow    xdrv0 vdd
        vddrow    xdrv1 vdd
        vpulse    xdrv0 vpulse
        vpulse    xdrv1 vpulse
        vss       xpair vss
        vss       xdrv0 vss
    }

    # Instance: parent, cell and origin (um)
    variable placed [dict create]
}

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------
proc corner::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    if {$x1 != 0 || $y1 != 0} {
        error "cell $cell does not start at its origin ($x1 $y1)"
    }
    return [list $x2 $y2]
}

proc corner::place {parent cell instance x y} {
    variable placed
    load $parent
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
    dict set placed $instance [list $parent $cell $x $y]
}

# Repeat a placed cell's port label in its parent on a patch of its metal
proc corner::repeat_label {name instance label} {
    variable placed
    lassign [dict get $placed $instance] parent cell x0 y0

    lassign [draw::label_patch $cell $label] layer x1 y1 x2 y2

    load $parent
    box values [expr {$x1 + $x0}]um [expr {$y1 + $y0}]um [expr {$x2 + $x0}]um [expr {$y2 + $y0}]um
    paint $layer
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
# Magic in batch carries on after a Tcl error, so any error ends the run
# with a non-zero status and no GDS.
if {[catch {
    file delete corner.gds

    # The cells are written back as read, so the corner holds exactly the
    # drawn GDS and follows every redraw of the pixel, core and row driver.
    drc off
    gds readonly true
    foreach cell {pixel column rowdrv} {
        gds read $cell.gds
        if {[cellname list exists $cell] == 0} {
            error "$cell.gds holds no cell $cell"
        }
    }
    units microns

    lassign [corner::size column] pitch height
    lassign [corner::size pixel]  width side
    lassign [corner::size rowdrv] driver row
    if {$width != $pitch || $side != $pitch} {
        error "pixel of $width x $side um does not fit the core's pitch of $pitch um"
    }
    if {$row != $side} {
        error "row driver of $row um does not fit the pixel row of $side um"
    }

    # Two columns: cores under 2 x 2 pixels
    cellname create colpair
    foreach column {0 1} {
        set x [expr {$column * $pitch}]
        corner::place colpair column xcol$column $x 0.0
        foreach r {0 1} {
            corner::place colpair pixel xpix$r$column $x [expr {$height + $r * $side}]
        }
    }
    select clear
    foreach {name instance label} $corner::pair_ports {
        corner::repeat_label $name $instance $label
    }

    # Row drivers at the pixels' left, stacked as in the array
    cellname create corner
    corner::place corner colpair xpair $driver 0.0
    foreach r {0 1} {
        corner::place corner rowdrv xdrv$r 0.0 [expr {$height + $r * $side}]
    }
    select clear
    foreach {name instance label} $corner::corner_ports {
        corner::repeat_label $name $instance $label
    }

    foreach cell {colpair corner} {
        load $cell
        select top cell
        puts "$cell: [box values] um"
        select clear
        gds write $cell
    }
} message]} {
    puts stderr "corner.tcl: $::errorInfo"
    file delete corner.gds colpair.gds
    exit 1
}

quit -noprompt
