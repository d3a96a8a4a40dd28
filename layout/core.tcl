# ============================================================================
# core.tcl  Column core assembly, cell column
# ============================================================================

namespace eval core {
    variable here [file dirname [file normalize [info script]]]

    # Port of column, block that carries it, label in that block
    variable ports {
        col     colbias col
        iref    colbias iref
        fast    colbias fast
        standby colbias standby
        bypass  colbias bypass
        vc      cds     vc
        clamp   cds     clamp
        hold    cds     hold
        vdd     cds     vdd
        vss     cds     vss
        out     buffer  out
    }
}

# ----------------------------------------------------------------------------
# Helpers (um)
# ----------------------------------------------------------------------------
# A block script may state its height; otherwise the top of its outline
# is taken, which the seam stubs reach.
proc core::height {block} {
    if {[info exists ::${block}::height]} {
        return [set ::${block}::height]
    }
    load $block
    select top cell
    set top [lindex [box values] 3]
    select clear
    return $top
}

# Repeat a block's port label in the top cell on a patch of the same metal
proc core::repeat_label {name block label base} {
    lassign [draw::label_patch $block $label] layer x1 y1 x2 y2

    load column
    box values ${x1}um [expr {$y1 + $base}]um ${x2}um [expr {$y2 + $base}]um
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
    file delete column.gds amp.gds
    foreach block {colbias cds buffer} {
        source [file join $core::here $block.tcl]
    }

    # The block scripts draw in internal units, so microns are set only now
    units microns

    # Stack buffer, cds and colbias from the bottom
    set base [dict create]
    set y 0.0
    foreach block {buffer cds colbias} {
        dict set base $block $y
        set y [expr {$y + [core::height $block]}]
    }
    cellname create column
    load column
    foreach {block instance} {buffer xbuf cds xcds colbias xbias} {
        getcell $block child 0 0 parent 0um [dict get $base $block]um
        identify $instance
    }
    select clear

    # Supply rails
    # vdd runs along the bottom edge and vss along the top, each across the
    # whole width, so abutting cores join them as standard-cell rails do. The
    # stub at x = 40.5 um takes the pixel column's vss line. The drawing
    # primitives take internal units.
    set top $y
    units internal
    draw::rect metal1 0.0 0.4 50.0 1.6
    foreach x {47.6 48.4} {
        draw::via1 $x 1.3
    }
    draw::rect metal1 0.0 [expr {$top - 1.5}] 50.0 [expr {$top - 0.3}]
    draw::rect metal2 1.0 [expr {$top - 1.1}] 3.0 [expr {$top - 0.3}]
    draw::rect metal2 40.0 [expr {$top - 1.4}] 41.0 $top
    foreach x {1.6 2.4 40.5} {
        draw::via1 $x [expr {$top - 0.8}]
    }
    units microns

    foreach {name block label} $core::ports {
        core::repeat_label $name $block $label [dict get $base $block]
    }

    load column
    select top cell
    puts "column: [box values] um"
    select clear
    gds write column

    # Amplifier alone
    # A second GDS output in one session leaves out the poly resistors' RPM
    # layer. Moving each device cell's paint away and back rebuilds its
    # tiles, and the layer is written again.
    foreach cell [cellname list children amp] {
        load $cell
        box values -1000um -1000um 1000um 1000um
        select area
        move e 1um
        move w 1um
        select clear
    }
    load amp
    gds write amp
} message]} {
    puts stderr "core.tcl: $::errorInfo"
    file delete column.gds amp.gds
    exit 1
}

quit -noprompt
