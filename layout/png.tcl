# ============================================================================
# png.tcl  Small PNG picture of a layout for doc/
# ============================================================================
# magic -d XR -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/png.tcl GDS CELL PNG SIDE
# Magic's null display has no colour map, so plot pnm draws every layer white
# there. Run it on a display, under xvfb-run -a on a machine without one.
# pnmtopng comes from the netpbm package.

if {[catch {

    lassign [lrange $argv end-3 end] gds cell png side
    if {![string is integer -strict $side] || $side < 50} {
        error "the longer side must be given in pixels, not '$side'"
    }
    set pnm [file rootname $png].pnm

    gds read $gds
    load $cell
    select top cell
    expand

    # plot pnm takes the width, so a tall cell gets a narrower one
    lassign [box values] x1 y1 x2 y2
    set width $side
    if {$y2 - $y1 > $x2 - $x1} {
        set width [expr {max(40, int($side * double($x2 - $x1) / ($y2 - $y1)))}]
    }
    plot pnm $pnm $width

    exec pnmtopng $pnm > $png
    file delete $pnm

} message]} {
    puts stderr "png.tcl: $message"
    exit 1
}
quit -noprompt
