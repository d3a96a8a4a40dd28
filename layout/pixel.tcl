# ============================================================================
# pixel.tcl  Layout of the microbolometer pixel, 50 x 50 um
# ============================================================================
# Coordinates are in um from the lower-left corner of the pixel.

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its own origin at (x, y)
proc device {name generator x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        error "generator $generator drew no $name"
    }
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Cut of a given type, centred, with the drawn size Magic expects
proc cut {type x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $type]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

if {[catch {

    drc off
    snap internal
    load pixel

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    # Each gate is contacted on the one side that faces its own wire, which
    # keeps a second poly contact off bol.
    device xmp   sky130::sky130_fd_pr__pfet_01v8_lvt   12.00 26.000 w 3    l 0.35 botc 0
    device xmsel sky130::sky130_fd_pr__nfet_01v8       12.54 19.000 w 1    l 0.15 topc 0
    device xmrst sky130::sky130_fd_pr__nfet_g5v0d10v5  19.50 27.795 w 0.42 l 4    botc 0
    device xcr   sky130::sky130_fd_pr__cap_mim_m3_1    16.00 31.500 w 2.68 l 2.68

    # ------------------------------------------------------------------------
    # Lines that cross the edges
    # ------------------------------------------------------------------------
    # col, vr and vss
    rect metal2  8.0  0.0  9.0 50.0
    rect metal2 30.0  0.0 31.0 50.0
    rect metal2 40.0  0.0 41.0 50.0

    # sel and rst
    rect metal1  0.0 15.0 50.0 15.5
    rect metal1  0.0 36.5 50.0 37.0

    # vb and va
    rect metal3  0.0 34.5 50.0 35.5
    rect metal3  0.0 44.0 50.0 45.0

    # ------------------------------------------------------------------------
    # Follower
    # ------------------------------------------------------------------------
    # source to col
    rect metal1  8.0 26.30 11.795 26.70
    cut  via1    8.5 26.50

    # well tap to col
    cut  mcon   11.11 24.90
    rect metal1  8.0 24.70 11.245 25.10
    cut  via1    8.5 24.90

    # drain down to the select switch
    rect metal1 12.205 19.655 12.435 24.32

    # ------------------------------------------------------------------------
    # Select switch
    # ------------------------------------------------------------------------
    # gate to sel
    rect metal1 12.395 15.0 12.685 18.495

    # source and substrate ring to vss
    rect metal1 12.645 18.95 41.0 19.35
    cut  mcon   13.33 19.15
    cut  via1   40.5  19.15

    # ------------------------------------------------------------------------
    # Reset switch
    # ------------------------------------------------------------------------
    # gate to rst
    rect metal1 19.35 28.24 19.65 36.5

    # source to vr
    rect metal1 21.53 27.44 31.0 27.84
    cut  via1   30.5 27.64

    # substrate ring to vss
    cut  mcon   21.085 26.775
    rect metal1 20.90 26.575 41.0 26.975
    cut  via1   40.5  26.775

    # ------------------------------------------------------------------------
    # Floating gate bol
    # ------------------------------------------------------------------------
    # One short metal1 run joins the follower gate to the reset drain, and a
    # single via stack beside CR reaches its top plate and the leg landing.
    # Nothing else is added to bol, to keep Cg small.
    rect metal1 11.845 27.525 17.47 27.755
    rect metal1 14.50 27.34 15.10 27.94
    cut  via1   14.80 27.64
    rect metal2 14.50 27.34 15.10 27.94
    cut  via2   14.80 27.64
    rect metal3 14.50 27.34 15.10 27.94
    cut  via3   14.80 27.64
    rect metal4 14.20 27.00 15.40 30.40
    cut  via4   14.80 27.64
    rect metal5 13.60 26.44 16.00 28.84

    # ------------------------------------------------------------------------
    # Reference capacitor bottom plate to vb
    # ------------------------------------------------------------------------
    rect metal3 16.50 33.0 18.27 34.5

    # ------------------------------------------------------------------------
    # Leg landing of va
    # ------------------------------------------------------------------------
    cut  via3   45.5 44.5
    rect metal4 44.8 43.8 46.2 45.2
    cut  via4   45.5 44.5
    rect metal5 44.3 43.3 46.7 45.7

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    pin col metal2  8.5  47.5
    pin bol metal5 14.8  27.64
    pin va  metal5 45.5  44.5
    pin vb  metal3  2.5  35.0
    pin rst metal1  2.5  36.75
    pin sel metal1  2.5  15.25
    pin vr  metal2 30.5  47.5
    pin vss metal2 40.5  47.5

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    select top cell
    gds write pixel

} message]} {
    puts stderr "pixel.tcl: $message"
    file delete -force pixel.gds
    exit 1
}
quit -noprompt
