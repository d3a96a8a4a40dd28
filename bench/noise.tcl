#!/usr/bin/env tclsh
# ============================================================================
# noise.tcl  Column output noise from .noise, CDS and kT/C
# ============================================================================
source [file join [file dirname [file normalize [info script]]] noise_lib.tcl]
source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::bench::*

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set references [file join [file dirname [file normalize [info script]]] references.inc]
set array      [file join [file dirname [file normalize [info script]]] array.inc]
set probe_frequency   10e3
set points_per_decade 50
set start_frequency   1
set stop_frequency    1e9

# Clamp opens at 2.0 us and hold at 4.8 us into a fast row, twice that when
# slow.
set interval_fast 2.8e-6
set interval_slow 5.6e-6

# Instance paths in the order they are matched. The cds switches are left
# out of both .noise terms, because the clamp and hold kT/C terms stand for
# their thermal noise. The buffer counts in the sampled term too, because its
# input capacitance kicks its noise back onto h before the hold opens.
set groups {
    xcore.xcds.*  cds
    xcore.xbuf.*  buffer
    xcore.xbias.* bias
    xcore.*       core
    xpix.*        pixel
    xcol.*        idle
}

# An extracted core is flat, so its devices are grouped by the schematic
# names that its nets keep, the switches first. Devices on none of these are
# counted with the buffer and bias.
set net_groups {
    xcds_  cds
    xbuf_  buffer
    xbias_ bias
    iref   bias
    nbias  bias
}
set counted_groups {buffer bias core pixel idle bench}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Read state at 16 fF: pixel selected, pulse high, reset and clamp open, hold
# closed. The gate, x and h float in this state. Each is tied to its read
# level by a 1e15 H inductor, which sets the operating point, makes no noise
# and is open over the whole band (its resonance lies below 0.03 Hz). A
# resistor high enough to stay out of the band lets the gate's leakage pull
# the gate far from VR. KLU breaks .noise, so the sparse solver is selected.
set deck_template {Column noise in the read state at 16 fF
.include "@HEADER@"
.include "@NETLIST@"
.option sparse
.include "@REFERENCES@"
.include "@ARRAY@"
.param cs=16f

* ----------------------------------------------------------------------------
* Supplies and bench levels
* ----------------------------------------------------------------------------
vsup   vdd    0 {vdd}
xiref  iref   0 irefsource

* ----------------------------------------------------------------------------
* Static row and column controls through 1 kOhm drivers
* ----------------------------------------------------------------------------
vrst   rsts   0 0
vsel   sels   0 {vdd}
vva    vas    0 {vpulse}
vvb    vbs    0 0
vclamp clamps 0 0
vhold  holds  0 {vdd}
vfast  fasts  0 @FAST@
rrst   rsts   rst   1k
rsel   sels   sel   1k
rva    vas    va    1k
rvb    vbs    vb    1k
rclamp clamps clamp 1k
rhold  holds  hold  1k
rfast  fasts  fast  1k

* ----------------------------------------------------------------------------
* Rest of the row
* ----------------------------------------------------------------------------
xrow   rst    sel va vb vr rowload cs={cs}

* ----------------------------------------------------------------------------
* Pixels and column line
* ----------------------------------------------------------------------------
xpix   col bol va vb rst sel vr 0 pixel
cbol   bol va {cs}
xcol   col vpulse vdd vr columnload idle=239

* ----------------------------------------------------------------------------
* Column core and its load
* ----------------------------------------------------------------------------
xcore  col out vc iref fast 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------------
* DC paths of the floating nodes and capacitance probes
* ----------------------------------------------------------------------------
lbol   bol          vr 1e15
lx     xcore.xcds.x vc 1e15
lh     xcore.h      vc 1e15
iph    0 xcore.h    dc 0 ac 1
ipc    0 col        dc 0 ac 0

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* between the samples, hold closed
* The sampled term is taken at h, where CH takes the sample, and the buffer's
* gain is applied afterwards, since the buffer's bandwidth never filters a
* held value.
op
write op_sampled.txt v(bol) v(col) v(xcore.h) v(out)
noise v(xcore.h) iph dec @POINTS@ @START@ @STOP@ 1
write sampled_totals.txt all
setplot previous
write sampled_spectra.txt all
destroy all
ac lin 1 @PROBE@ @PROBE@
write probe_h.txt v(xcore.h) v(out)
alter @iph[acmag]=0
alter @ipc[acmag]=1
ac lin 1 @PROBE@ @PROBE@
write probe_col.txt v(xcore.h) v(col)
destroy all

* read window, hold open
alter vhold dc=0
alter @iph[acmag]=1
alter @ipc[acmag]=0
op
write op_held.txt v(bol) v(col) v(xcore.h) v(out)
ac lin 1 @PROBE@ @PROBE@
write probe_held.txt v(xcore.h)
noise v(out) iph dec @POINTS@ @START@ @STOP@ 1
write held_totals.txt all
setplot previous
write held_spectra.txt all
.endc
.end
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc uv {variance} {
    return [format %.2f [expr {sqrt($variance) * 1e6}]]
}

# Plain integral of the whole output spectrum against ngspice's own total.
proc check_total {spectra totals weights label} {
    set mine [noise::weighted $weights [noise::vector $spectra onoise_spectrum] "$label onoise_spectrum"]
    set theirs [noise::point $totals onoise_total]
    if {![noise::finite $theirs] || $theirs <= 0} {
        error "$label: ngspice total is $theirs"
    }
    if {abs($mine - $theirs) > 0.03 * $theirs} {
        error "$label: integral [format %.4e $mine] V^2 against ngspice's [format %.4e $theirs] V^2"
    }
}

proc check_levels {raw label} {
    foreach node {v(bol) v(col) v(xcore.h) v(out)} {
        set value [noise::point $raw $node]
        if {![noise::finite $value]} {
            error "$label operating point: $node is $value"
        }
        puts [format "# %-14s %-10s %8.4f V" "$label" $node $value]
    }
    set held [noise::point $raw v(xcore.h)]
    if {abs([noise::point $raw v(out)] - $held) > 0.05} {
        error "$label operating point: out is [noise::point $raw v(out)] V, so the buffer does not follow h at $held V"
    }
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
proc main {} {
    global probe_frequency points_per_decade start_frequency stop_frequency
    global interval_fast interval_slow groups counted_groups net_groups
    global deck_template references array

    set fast    [number_setting SIGNOFF_FAST]
    set vdd     [number_setting SIGNOFF_VDD]
    set celsius [number_setting SIGNOFF_TEMP]
    set folder  [file normalize [setting SIGNOFF_DIR]]
    set header  [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    number_setting SIGNOFF_VPULSE
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set interval [expr {$fast > 0.5 ? $interval_fast : $interval_slow}]
    set channel [open $netlist]
    set core_nets [noise::subckt_nets [read $channel] column]
    close $channel

    # deck
    set outputs {op_sampled sampled_totals sampled_spectra probe_h probe_col op_held probe_held held_totals held_spectra}
    foreach name $outputs {
        file delete -- [file join $folder $name.txt]
    }
    set deck [file join $folder noise.spice]
    set log  [file join $folder noise.log]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list \
        @HEADER@ $header @NETLIST@ $netlist @FAST@ [expr {$fast > 0.5 ? $vdd : 0}] \
        @POINTS@ $points_per_decade @START@ $start_frequency @STOP@ $stop_frequency \
        @PROBE@ $probe_frequency @REFERENCES@ $references @ARRAY@ $array] $deck_template]
    close $channel

    # simulation
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set faults [noise::log_faults $text]
    if {[llength $faults]} {
        error "ngspice: [join [lrange $faults 0 2] {; }] (see $log)"
    }
    if {$failed} {
        error "ngspice failed: $message (see $log)"
    }
    foreach name $outputs {
        if {![file exists [file join $folder $name.txt]]} {
            error "ngspice wrote no $name.txt (see $log)"
        }
    }

    puts "# Estimated from .noise with the CDS transfer and the clamp and hold kT/C added, because ngspice has no periodic noise analysis"
    puts "# Cells from $netlist, at $celsius C, [expr {$fast > 0.5 ? {fast} : {slow}}] row, samples [expr {$interval * 1e6}] us apart"

    # operating points
    check_levels [noise::read_plot [file join $folder op_sampled.txt] "Operating Point*"] sampled
    check_levels [noise::read_plot [file join $folder op_held.txt] "Operating Point*"] held

    # capacitances and buffer gain
    set probe_h    [noise::read_plot [file join $folder probe_h.txt] "AC Analysis*"]
    set probe_col  [noise::read_plot [file join $folder probe_col.txt] "AC Analysis*"]
    set probe_held [noise::read_plot [file join $folder probe_held.txt] "AC Analysis*"]
    set frequency  [lindex [noise::point $probe_h frequency] 0]
    set node_x     [noise::capacitance $frequency [noise::point $probe_h v(xcore.h)]]
    set hold       [noise::capacitance $frequency [noise::point $probe_held v(xcore.h)]]
    set divider    [noise::ratio [noise::point $probe_col v(xcore.h)] [noise::point $probe_col v(col)]]
    set clamp      [expr {$divider * $node_x}]
    set parasitic  [expr {$node_x - $clamp - $hold}]
    set gain       [noise::ratio [noise::point $probe_h v(out)] [noise::point $probe_h v(xcore.h)]]
    if {$divider <= 0 || $divider >= 1} {
        error "divider CCL/(CCL + CH + Cx) is $divider"
    }
    puts [format "# divider %.4f  buffer gain %.5f  CCL + CH + Cx %.4f pF" $divider $gain [expr {$node_x * 1e12}]]

    # spectra
    set problems {}
    set sampled_spectra [noise::read_plot [file join $folder sampled_spectra.txt] "Noise Spectral Density*"]
    set held_spectra    [noise::read_plot [file join $folder held_spectra.txt] "Noise Spectral Density*"]
    set sampled_totals  [noise::read_plot [file join $folder sampled_totals.txt] "Integrated Noise*"]
    set held_totals     [noise::read_plot [file join $folder held_totals.txt] "Integrated Noise*"]
    set frequencies     [noise::scale $sampled_spectra]
    if {$frequencies ne [noise::scale $held_spectra]} {
        error "the two noise runs have different frequency grids"
    }
    set plain [noise::weights $frequencies]
    set cds   [noise::weights $frequencies $interval]
    set sampled [noise::device_integrals $sampled_spectra [list plain $plain cds $cds]]
    set held    [noise::device_integrals $held_spectra [list plain $plain]]
    foreach label {sampled held} {
        foreach problem [dict get [set $label] problems] {
            lappend problems "$label $problem"
        }
        set $label [dict get [set $label] integrals]
    }

    # device table
    set follower_variance 0.0
    set held_variance 0.0
    set table {}
    dict for {device values} $sampled {
        set path  [noise::instance $device]
        set group [noise::group $path $groups bench]
        if {$group eq "core"} {
            set name [lindex [split $path .] 1]
            if {![dict exists $core_nets $name]} {
                error "$device has no instance $name in the column netlist"
            }
            set group [noise::net_group [dict get $core_nets $name] $net_groups core]
        }
        set sampled_part [expr {[dict exists $values cds] ? [dict get $values cds] * $gain * $gain : "nan"}]
        set held_part    [expr {[dict exists $held $device plain] ? [dict get $held $device plain] : "nan"}]
        if {![dict exists $held $device]} {
            lappend problems "held run has no spectrum for $device"
        }
        if {[lsearch -exact $counted_groups $group] >= 0 && [noise::finite $sampled_part] && [noise::finite $held_part]} {
            set follower_variance [expr {$follower_variance + $sampled_part}]
            set held_variance [expr {$held_variance + $held_part}]
        }
        lappend table [list $group $path $sampled_part $held_part]
    }
    foreach device [dict keys $held] {
        if {![dict exists $sampled $device]} {
            lappend problems "sampled run has no spectrum for $device"
        }
    }
    set poly 0.0
    dict for {device values} $sampled {
        if {[string match *.rbody $device] && [dict exists $values plain]} {
            set poly [expr {$poly + [dict get $values plain]}]
        }
    }
    if {$poly <= 0} {
        lappend problems "the kit's poly resistors make no noise"
    }
    foreach group [list buffer bias pixel] {
        if {[lsearch -index 0 -exact $table $group] < 0} {
            lappend problems "no noise source under the $group instance"
        }
    }

    puts "# Device contributions at the output in uV rms: CDS-weighted between the samples, plain while h is held"
    puts [format "# %-8s %10s %10s  %s" group sampled held device]
    set keyed {}
    foreach row $table {
        set key 0.0
        foreach value [lrange $row 2 3] {
            if {[noise::finite $value] && $value > $key} {
                set key $value
            }
        }
        lappend keyed [linsert $row end $key]
    }
    foreach row [lsort -index 0 [lsort -real -decreasing -index 4 $keyed]] {
        lassign $row group path sampled_part held_part
        set shown {}
        foreach value [list $sampled_part $held_part] {
            if {[noise::finite $value] && $value >= 0} {
                lappend shown [uv $value]
            } else {
                lappend shown $value
            }
        }
        puts [format "  %-8s %10s %10s  %s" $group {*}$shown $path]
    }

    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "noise: $problem"
        }
        error "[llength $problems] negative or unusable noise terms, the first: [lindex $problems 0]"
    }

    check_total $sampled_spectra $sampled_totals $plain sampled
    check_total $held_spectra $held_totals $plain held

    # terms
    set clamp_variance [expr {[noise::ktc $node_x $celsius] * $gain * $gain}]
    set hold_variance  [expr {[noise::hold_ktc $clamp $hold $celsius] * $gain * $gain}]
    set terms [dict create clamp_ktc_uv [uv $clamp_variance] hold_ktc_uv [uv $hold_variance] \
                   follower_uv [uv $follower_variance] buffer_uv [uv $held_variance]]
    noise::check_terms $terms
    puts [format "# largest term %s" [noise::largest $terms]]

    puts [format "ccl_pf = %.4f" [expr {$clamp * 1e12}]]
    puts [format "ch_pf = %.4f" [expr {$hold * 1e12}]]
    puts [format "cx_pf = %.4f" [expr {$parasitic * 1e12}]]
    dict for {name value} $terms {
        puts "$name = $value"
    }
    puts [format "output_uv = %.2f" [noise::rss [dict values $terms]]]
    print_cpu [cpu_seconds [pid]]
}

if {[catch {main} message]} {
    puts stderr "noise bench failed: $message"
    exit 1
}
