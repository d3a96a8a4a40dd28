# ============================================================================
# colbias.tcl  Column current source layout, cell colbias
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval colbias {
    variable height 113.0
    namespace path ::draw
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
proc colbias::draw {} {
    variable height
    set top $height

    cellname create colbias
    load colbias
    drc off

    # Channels
    set x_vss      2.0
    set x_iref     3.575
    set x_pg       4.4
    set x_fast     5.3
    set x_pcas     6.0
    set x_fastb    6.7
    set x_col      8.5
    set x_nbias    14.3
    set x_ns       44.4
    set x_nf       45.0
    set x_pu       32.9
    set x_standby  34.2
    set x_pg_riser 35.1
    set x_standbyb 36.0
    set x_bypass   43.7
    set x_iref_r   46.0
    set x_bypassb  46.6
    set x_vdd      48.0

    # Gate line filter, six 500 um snakes from iref to pg
    # The leg length gives 500 um after extraction, which loses about 4 um to
    # the contact heads and adds 0.11 um for each bend.
    set length 31.39
    set rows {52.0 {xrf1 9.8 xrf2 25.1 xrf3 40.4} 18.0 {xrf6 9.8 xrf5 25.1 xrf4 40.4}}
    foreach {y segments} $rows {
        set pads {}
        foreach {name x} $segments {
            lassign [snake $name 16 $length $x $y] left right pad
            lappend pads $left $right
        }
        hline metal1 $pad [lindex $pads 1] [lindex $pads 2] 0.32
        hline metal1 $pad [lindex $pads 3] [lindex $pads 4] 0.32
        set ends($y) [list [lindex $pads 0] [lindex $pads end] $pad]
    }
    lassign $ends(52.0) iref_pad pg3_pad top_pad
    lassign $ends(18.0) pg_pad
    set bottom_pad [lindex $ends(18.0) 2]
    vline metal1 $pg3_pad $bottom_pad $top_pad 0.32
    via1 $iref_pad $top_pad
    hline metal1 $bottom_pad $pg_pad $x_pg 0.32
    via1 $x_pg $bottom_pad

    # Bias, mode, standby and bypass inverter NMOS
    set gates {nbias fast standby bypass}
    set devices {
        {xmnb sky130_fd_pr__nfet_01v8 1.5  4    18.0 nbias   vss nbias}
        {xmnc sky130_fd_pr__nfet_01v8 1    4    23.2 nbias   vss pcas}
        {xmfn sky130_fd_pr__nfet_01v8 0.42 0.15 27.0 fast    vss fastb}
        {xmsn sky130_fd_pr__nfet_01v8 0.42 0.15 34.2 standby vss standbyb}
        {xmbn sky130_fd_pr__nfet_01v8 0.42 0.15 38.4 bypass  vss bypassb}
    }
    set nmos [row 73.0 $devices $gates {nbias pcas fastb vss standbyb bypassb}]
    tap p [dict get $nmos b.vss] 15.4 28.0
    reach [dict get $nmos b.vss]   [dict get $nmos low.b.vss]   $x_vss
    reach [dict get $nmos b.nbias] [dict get $nmos low.b.nbias] $x_nbias
    reach [dict get $nmos b.pcas]  [dict get $nmos low.b.pcas]  $x_pcas
    reach [dict get $nmos b.fastb] [dict get $nmos low.b.fastb] $x_fastb
    reach [dict get $nmos a.nbias] [dict get $nmos low.a.nbias] $x_nbias
    reach [dict get $nmos b.standbyb] [dict get $nmos high.b.standbyb] $x_standbyb
    reach [dict get $nmos b.bypassb] [dict get $nmos high.b.bypassb] $x_bypassb
    foreach net {fast standby bypass} {
        hline metal1 [dict get $nmos a.$net] 0.0 50.0
    }
    via1 $x_fast [dict get $nmos a.fast]

    # Filter bypass switch's NMOS half, next to the iref and pg channels
    # Its own row is raised so that its gate tracks fall on the bias row's.
    set devices {
        {xmby sky130_fd_pr__nfet_01v8 0.42 0.15 11.5 bypass pg iref}
    }
    set bypass [row 73.54 $devices $gates {pg iref}]
    reach [dict get $bypass b.pg]   [dict get $bypass low.b.pg]   $x_pg
    reach [dict get $bypass b.iref] [dict get $bypass low.b.iref] $x_iref

    # Cascodes, mode switch, nbias source and cascode bias PMOS
    set devices {
        {xmpn sky130_fd_pr__pfet_01v8     1    1    11.0 pg    vdd nbias}
        {xmpb sky130_fd_pr__pfet_01v8_lvt 0.42 4    15.4 pcas  vdd pcas}
        {xmfp sky130_fd_pr__pfet_01v8     0.84 0.15 19.2 fast  vdd fastb}
        {xmsw sky130_fd_pr__pfet_01v8     2    0.15 20.5 fastb nf  nfs}
        {xmcs sky130_fd_pr__pfet_01v8_lvt 4    0.5  22.4 pcas  ns  col}
        {xmcf sky130_fd_pr__pfet_01v8_lvt 6    0.5  24.0 pcas  nfs col}
    }
    set pmos [row 85.5 $devices {pcas fastb fast pg} {ns nf nfs col nbias pcas fastb vdd}]
    tap n [dict get $pmos b.vdd] 9.8 25.0
    foreach {net x} [list pcas $x_pcas fastb $x_fastb fast $x_fast pg $x_pg] {
        reach [dict get $pmos a.$net] [dict get $pmos low.a.$net] $x
    }
    foreach {net x} [list col $x_col pcas $x_pcas fastb $x_fastb] {
        reach [dict get $pmos b.$net] [dict get $pmos low.b.$net] $x
    }
    foreach {net x} [list ns $x_ns nf $x_nf nbias $x_nbias vdd $x_vdd] {
        reach [dict get $pmos b.$net] [dict get $pmos high.b.$net] $x
    }

    # Standby pull-up, the bypass switch's PMOS half and both inverters' PMOS
    # The PMOS half's iref end rises on its own channel to the iref gate
    # track, which crosses the cell.
    set devices {
        {xmsp sky130_fd_pr__pfet_01v8 0.84 0.15 37.2 standby  standbyb vdd}
        {xmup sky130_fd_pr__pfet_01v8 0.42 0.5  39.0 standbyb vdd      pg}
        {xmbi sky130_fd_pr__pfet_01v8 0.42 1    41.0 bypass   vdd      bypassb}
        {xmbp sky130_fd_pr__pfet_01v8 1    0.15 42.8 bypassb  pg       iref}
    }
    set standby [row 88.0 $devices {standby standbyb bypass bypassb} {standbyb pg vdd bypassb iref}]
    reach [dict get $standby a.standby]  [dict get $standby low.a.standby]  $x_standby
    reach [dict get $standby a.standbyb] [dict get $standby low.a.standbyb] $x_standbyb
    reach [dict get $standby b.standbyb] [dict get $standby low.b.standbyb] $x_standbyb
    reach [dict get $standby b.pg]       [dict get $standby low.b.pg]       $x_pg_riser
    reach [dict get $standby b.vdd]      [dict get $standby high.b.vdd]     $x_vdd
    reach [dict get $standby a.bypass]   [dict get $standby high.a.bypass]  $x_bypass
    reach [dict get $standby a.bypassb]  [dict get $standby high.a.bypassb] $x_bypassb
    reach [dict get $standby b.bypassb]  [dict get $standby high.b.bypassb] $x_bypassb
    reach [dict get $standby b.iref]     [dict get $standby high.b.iref]    $x_iref_r

    # Mirror fingers, interdigitated
    # d dummy, f fast branch xmpf, s slow branch xmps, r reference diode xmpr,
    # u output pull-up xmpu
    set nets [dict create \
        d [list sky130_fd_pr__pfet_01v8 1 1 vdd  vdd vdd] \
        f [list sky130_fd_pr__pfet_01v8 1 1 pg   vdd nf] \
        s [list sky130_fd_pr__pfet_01v8 1 1 pg   vdd ns] \
        r [list sky130_fd_pr__pfet_01v8 1 1 iref vdd iref] \
        u [list sky130_fd_pr__pfet_01v8 1 1 pg   vdd pu]]
    set layout {
        95.5  dddfsfsfsfsfddd {pg vdd}      {ns nf vdd}
        102.4 ddufsfrurfsfudd {pg iref vdd} {ns nf iref vdd pu}
        108.8 dddfsfsfsfsfddd {pg vdd}      {ns nf vdd}
    }
    set count [dict create]
    foreach {y order above below} $layout {
        set devices {}
        foreach kind [split $order ""] {
            dict incr count $kind
            set name xf${kind}[dict get $count $kind]
            lassign [dict get $nets $kind] model w l gate left right
            set x [expr {12.0 + [llength $devices] * 2.2}]
            lappend devices [list $name $model $w $l $x $gate $left $right]
        }
        set mirror [row $y $devices $above $below]
        tap n [dict get $mirror b.vdd] 11.5 43.5
        reach [dict get $mirror a.pg]  [dict get $mirror low.a.pg]   $x_pg
        reach [dict get $mirror a.vdd] [dict get $mirror high.a.vdd] $x_vdd
        reach [dict get $mirror b.vdd] [dict get $mirror high.b.vdd] $x_vdd
        reach [dict get $mirror b.ns]  [dict get $mirror high.b.ns]  $x_ns
        reach [dict get $mirror b.nf]  [dict get $mirror high.b.nf]  $x_nf
        if {[dict exists $mirror a.iref]} {
            reach [dict get $mirror b.iref] [dict get $mirror low.b.iref] $x_iref
            hline metal1 [dict get $mirror a.iref] 0.0 50.0
            via1 $x_iref [dict get $mirror a.iref]
            set y_iref [dict get $mirror a.iref]
        }
        if {[dict exists $mirror b.pu]} {
            via1 $x_pu [dict get $mirror b.pu]
            set y_pu [dict get $mirror b.pu]
        }
        lappend y_pg [dict get $mirror a.pg]
        lappend y_ns [dict get $mirror b.ns]
        lappend y_nf [dict get $mirror b.nf]
    }
    rect nwell 9.6 [expr {[dict get $pmos b.vdd] - 0.7}] 44.0 [expr {$y + 1.6}]

    # Filter capacitor over the devices, pg on the top plate
    place [generate sky130_fd_pr__cap_mim_m3_1 w 21.8 l 22.5 nx 2 ny 2] xcf 25.0 87.9
    rect metal3 0.74 64.4 49.26 111.4
    foreach y {70.0 87.9 107.0} {
        via2 48.06 $y
    }
    # Top plate straps of the two unit columns
    foreach x {11.84 36.70} {
        rect metal4 [expr {$x - 0.26}] 62.6 [expr {$x + 0.26}] 64.2
        via3 $x 62.9
    }
    rect metal3 [expr {$x_pg - 0.2}] 62.7 36.9 63.1
    via2 $x_pg 62.9

    # Channels and seam stubs
    rect metal2 1.0 0.0 3.0 [expr {$top - 1.0}]
    rect metal2 47.0 0.0 49.0 [expr {$top - 1.0}]
    rect metal2 8.0 0.0 9.0 $top
    rect metal2 14.0 0.0 14.6 [expr {[dict get $pmos b.nbias] + 0.16}]
    vline metal2 $x_iref $top_pad $y_iref
    vline metal2 $x_pg $bottom_pad [lindex $y_pg end]
    vline metal2 $x_fast [dict get $nmos a.fast] [dict get $pmos a.fast]
    vline metal2 $x_pcas [dict get $nmos b.pcas] [dict get $pmos a.pcas]
    vline metal2 $x_fastb [dict get $nmos b.fastb] [dict get $pmos a.fastb]
    vline metal2 $x_ns [dict get $pmos b.ns] [lindex $y_ns end]
    vline metal2 $x_nf [dict get $pmos b.nf] [lindex $y_nf end]
    vline metal2 $x_standby [dict get $nmos a.standby] [dict get $standby a.standby]
    vline metal2 $x_standbyb [dict get $nmos b.standbyb] [dict get $standby a.standbyb]
    vline metal2 $x_bypass [dict get $nmos a.bypass] [dict get $standby a.bypass]
    via1 $x_bypass [dict get $nmos a.bypass]
    vline metal2 $x_bypassb [dict get $nmos b.bypassb] [dict get $standby a.bypassb]
    vline metal2 $x_iref_r [dict get $standby b.iref] $y_iref
    via1 $x_iref_r $y_iref

    # The standby switch's drain joins pg on the first mirror row's gate
    # track, between two fingers.
    vline metal2 $x_pg_riser [dict get $standby b.pg] [lindex $y_pg 0]
    via1 $x_pg_riser [lindex $y_pg 0]

    # The pull-up's drain (out) comes down through the gap between two filter
    # snakes, away from their legs and from the pg3 strap at the right edge,
    # and steps right along the bottom edge onto the out riser of cds.
    vline metal2 $x_pu 0.0 [expr {$y_pu + 0.16}] 0.25
    rect metal2 [expr {$x_pu - 0.125}] 0.0 46.8 0.3

    # Ports
    pin vss   metal2 1.0  0.0 3.0  0.5
    pin vdd   metal2 47.0 0.0 49.0 0.5
    pin nbias metal2 14.0 0.0 14.6 0.5
    pin pu    metal2 46.5 0.0 46.8 0.3
    pin col   metal2 8.0  [expr {$top - 0.5}] 9.0 $top
    pin fast  metal1 0.0  [expr {[dict get $nmos a.fast] - 0.15}] 0.5 [expr {[dict get $nmos a.fast] + 0.15}]
    pin iref  metal1 0.0  [expr {$y_iref - 0.15}] 0.5 [expr {$y_iref + 0.15}]
    foreach net {standby bypass} {
        set y [dict get $nmos a.$net]
        pin $net metal1 0.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
    }

    property FIXED_BBOX [list 0 0 10000 [expr {round($top * 200)}]]
    select clear
    return
}

colbias::draw
