# ============================================================================
# corner.tcl  Array corner, two column cores under 2 x 2 pixels
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval corner {
    # Port of corner, instance that carries it, label in that instance's cell
    # Pixel xpixRC sits in row R, counted up from the cores, and column C.
    # Row lines are labelled in column 0 and column lines in row 1, far from
    # the cores, so that a joint left open shows up in LVS. vss lies in four
    # pieces of metal that only the substrate joins, so every piece carries
    # a label and the level above must strap them.
    variable ports {
        col0    xpix10 col
        col1    xpix11 col
        out0    xcol0  out
        out1    xcol1  out
        bol00   xpix00 bol
        bol01   xpix01 bol
        bol10   xpix10 bol
        bol11   xpix11 bol
        va0     xpix00 va
        vb0     xpix00 vb
        rst0    xpix00 rst
        sel0    xpix00 sel
        va1     xpix10 va
        vb1     xpix10 vb
        rst1    xpix10 rst
        sel1    xpix10 sel
        vr0     xpix10 vr
        vr1     xpix11 vr
        vc      xcol0  vc
        iref    xcol0  iref
        fast    xcol0  fast
        standby xcol0  standby
        bypass  xcol0  bypass
        clamp   xcol0  clamp
        hold    xcol0  hold
        vdd0    xcol0  vdd
        vdd1    xcol1  vdd
        vss     xcol0  vss
        vss     xcol1  vss
        vss     xpix10 vss
        vss     xpix11 vss
    }

    # Instance: cell and origin (um)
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

proc corner::place {cell instance x y} {
    variable placed
    load corner
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
    dict set placed $instance [list $cell $x $y]
}

# Repeat a placed cell's port label in the top cell on a patch of its metal
proc corner::repeat_label {name instance label} {
    variable placed
    lassign [dict get $placed $instance] cell x0 y0

    lassign [draw::label_patch $cell $label] layer x1 y1 x2 y2

    load corner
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
    # drawn GDS and follows every redraw of the pixel and the core.
    drc off
    gds readonly true
    foreach cell {pixel column} {
        gds read $cell.gds
        if {[cellname list exists $cell] == 0} {
            error "$cell.gds holds no cell $cell"
        }
    }
    units microns

    lassign [corner::size column] pitch height
    lassign [corner::size pixel]  width side
    if {$width != $pitch || $side != $pitch} {
        error "pixel of $width x $side um does not fit the core's pitch of $pitch um"
    }

    cellname create corner
    foreach column {0 1} {
        set x [expr {$column * $pitch}]
        corner::place column xcol$column $x 0.0
        foreach row {0 1} {
            corner::place pixel xpix$row$column $x [expr {$height + $row * $side}]
        }
    }
    select clear

    foreach {name instance label} $corner::ports {
        corner::repeat_label $name $instance $label
    }

    load corner
    select top cell
    puts "corner: [box values] um"
    select clear
    gds write corner
} message]} {
    puts stderr "corner.tcl: $::errorInfo"
    file delete corner.gds
    exit 1
}

quit -noprompt
