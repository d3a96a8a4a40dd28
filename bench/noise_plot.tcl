#!/usr/bin/env tclsh
# ============================================================================
# noise_plot.tcl  Output noise density of one noise bench run
# ============================================================================
set here [file dirname [file normalize [info script]]]
source [file join $here noise_lib.tcl]
source [file join $here common.tcl]
namespace import ::bench::*

# Total output density in V^2/Hz
proc total_density {raw} {
    set vectors [dict get $raw vectors]
    if {![dict exists $vectors onoise_spectrum]} {
        error "[dict get $raw path]: no onoise_spectrum"
    }
    set values [dict get $vectors onoise_spectrum values]
    switch -- [dict get $vectors onoise_spectrum type] {
        voltage^2-density {}
        voltage-density {
            set values [lmap value $values {expr {double($value) * $value}}]
        }
        default {
            error "[dict get $raw path]: onoise_spectrum is of type [dict get $vectors onoise_spectrum type]"
        }
    }
    noise::require_finite $values "[dict get $raw path] onoise_spectrum"
    foreach value $values {
        if {$value < 0} {
            error "[dict get $raw path]: onoise_spectrum has a negative density ($value)"
        }
    }
    return $values
}

proc rms_uv {variance} {
    return [format %.2f [expr {sqrt($variance) * 1e6}]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: noise_plot.tcl RUN_FOLDER PICTURE"
    }
    lassign $arguments folder picture
    if {![regexp {^(.+)_fast_[01]$} [file tail $folder] -> corner]} {
        error "$folder is not a run folder of the noise bench"
    }
    set log [read_text [file join $folder command.log]]

    # sample interval and the bench's own figures, as the run printed them
    if {![regexp -line {^# Cells from .*, at (\S+) C, (fast|slow) row, samples (\S+) us apart$} $log -> celsius mode interval_us]} {
        error "[file join $folder command.log] gives no sample interval"
    }
    if {![noise::finite $interval_us] || $interval_us <= 0} {
        error "sample interval '$interval_us' us"
    }
    set interval [expr {$interval_us * 1e-6}]
    set figures [dict create]
    foreach name {clamp_ktc_uv hold_ktc_uv follower_uv buffer_uv output_uv} {
        if {![regexp -line "^$name = (\\S+)$" $log -> value] || ![noise::finite $value]} {
            error "[file join $folder command.log] prints no $name"
        }
        dict set figures $name $value
    }

    # spectra and buffer gain
    set sampled [noise::read_plot [file join $folder sampled_spectra.txt] "Noise Spectral Density*"]
    set held    [noise::read_plot [file join $folder held_spectra.txt] "Noise Spectral Density*"]
    set probe   [noise::read_plot [file join $folder probe_h.txt] "AC Analysis*"]
    set frequencies [noise::scale $sampled]
    if {$frequencies ne [noise::scale $held]} {
        error "the two noise runs have different frequency grids"
    }
    set gain [noise::ratio [noise::point $probe v(out)] [noise::point $probe v(xcore.h)]]

    # The CDS factor at each point is the ratio of the two weight sets, the
    # mean of 4 sin^2(pi f T) over the point's segments. The weighted curve
    # then integrates to the bench's CDS figure even where the factor swings
    # many times between points.
    set plain [noise::weights $frequencies]
    set cds   [noise::weights $frequencies $interval]
    set sampled_density [lmap value [total_density $sampled] {expr {$value * $gain * $gain}}]
    set weighted_density [lmap value $sampled_density one $plain other $cds {expr {$value * $other / $one}}]
    set held_density [total_density $held]

    set sampled_uv  [rms_uv [noise::weighted $plain $sampled_density "sampled density"]]
    set weighted_uv [rms_uv [noise::weighted $plain $weighted_density "weighted density"]]
    set check_uv    [rms_uv [noise::weighted $cds $sampled_density "sampled density"]]
    set held_uv     [rms_uv [noise::weighted $plain $held_density "held density"]]
    if {$weighted_uv ne $check_uv} {
        error "weighted curve integrates to $weighted_uv uV against $check_uv uV"
    }

    # plot
    set data [file join $folder noise_plot.dat]
    set channel [open $data w]
    foreach frequency $frequencies one $sampled_density two $weighted_density three $held_density {
        puts $channel [format "%.6e %.6e %.6e %.6e" $frequency \
            [expr {sqrt($one) * 1e6}] [expr {sqrt($two) * 1e6}] [expr {sqrt($three) * 1e6}]]
    }
    close $channel
    set script [file join $folder noise_plot.gnuplot]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font ',9'
set output '$picture'
set title \"Output noise density at 16 fF, $corner, $mode row, extracted (make noise_spectrum)\\nrow figure with the clamp and hold kT/C: [dict get $figures output_uv] uV rms\" noenhanced
set logscale xy
set format x '10^{%T}'
set format y '10^{%T}'
set xrange \[1:1e9\]
set xlabel 'frequency (Hz)'
set ylabel 'uV/sqrt(Hz)'
set grid
set key top right
plot '$data' using 1:2 with lines linewidth 2 title 'sampled interval, before CDS ($sampled_uv uV rms)', \\
     '' using 1:3 with lines linewidth 2 title 'sampled interval, CDS-weighted ($weighted_uv uV rms)', \\
     '' using 1:4 with lines linewidth 2 title 'held interval ($held_uv uV rms)'"
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }

    puts "buffer_gain = [format %.5f $gain]"
    puts "interval_us = $interval_us"
    puts "sampled_uv = $sampled_uv"
    puts "sampled_cds_uv = $weighted_uv"
    puts "held_uv = $held_uv"
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "plot: $picture"
}

if {[catch {main $argv} message]} {
    puts stderr "noise_plot: $message"
    exit 1
}
