# ============================================================================
# png.tcl  Small PNG picture of a layout for doc/
# ============================================================================
# magic -d XR -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/png.tcl GDS CELL PNG
# Magic's null display has no colour map, so plot pnm draws every layer white
# there. Run it on a display, under xvfb-run -a on a machine without one.
# pnmtopng comes from the netpbm package.

set width 400

if {[catch {

    lassign [lrange $argv end-2 end] gds cell png
    set pnm [file rootname $png].pnm

    gds read $gds
    load $cell
    select top cell
    expand
    plot pnm $pnm $width

    exec pnmtopng $pnm > $png
    file delete $pnm

} message]} {
    puts stderr "png.tcl: $message"
    exit 1
}
quit -noprompt
