# ============================================================================
# frame_plot.tcl  Typical frame in both modes, with a phase plot
# ============================================================================
source [file join [file dirname [info script]] decks.tcl]

# ----------------------------------------------------------------------------
# Both modes
# ----------------------------------------------------------------------------
set nodes "v(seq_rst2) v(seq_clamp) v(seq_hold) v(seq_pulse2) v(seq_read) v(bol2) v(col) v(xcore.xcds.x) v(xcore.h) v(out)"
foreach {mode fast} {fast 1 slow 0} {
    copy_deck frame.spice frame_$mode.spice [list \
        ".include frame_tb.inc" ".include frame_tb.inc\n.param fast=$fast" \
        "\nsave v(out)" "\nsave $nodes v(out)" \
        "print swing_mv\n" "print swing_mv\nwrdata frame_$mode.txt $nodes\n"]
    set values [run_deck frame_$mode.spice {out_16ff out_11ff out_6ff swing_mv}]
    dict for {name value} $values {
        puts [format "%-5s %-9s %s" $mode $name $value]
    }
}

# ----------------------------------------------------------------------------
# Third fast row, at 6 fF, under its phases
# ----------------------------------------------------------------------------
set script [file join $folder frame.gnuplot]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,640 font ',10'
set output '[file join $root doc frame_row.png]'
set multiplot layout 2,1
set xrange \[-1.0:20.4\]
set grid
set key outside right
set ylabel 'V'
set title 'Fast row at 6 fF, typical, time from row start (schematic, make sim)'
plot '[file join $folder frame_fast.txt]' using (\$1*1e6-41.0):12 with lines title 'gate', \\
     '' using (\$1*1e6-41.0):14 with lines title 'column', \\
     '' using (\$1*1e6-41.0):16 with lines title 'X', \\
     '' using (\$1*1e6-41.0):18 with lines title 'H', \\
     '' using (\$1*1e6-41.0):20 with lines title 'output'
set title 'Phases (asserted high)'
set xlabel 'time (us)'
plot '[file join $folder frame_fast.txt]' using (\$1*1e6-41.0):(\$2+8) with lines title 'rst', \\
     '' using (\$1*1e6-41.0):(\$4+6) with lines title 'clamp', \\
     '' using (\$1*1e6-41.0):(\$6+4) with lines title 'hold', \\
     '' using (\$1*1e6-41.0):(\$8+2) with lines title 'pulse', \\
     '' using (\$1*1e6-41.0):10 with lines title 'read'
unset multiplot"
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    puts stderr "gnuplot failed: $message"
    exit 1
}
puts "plot: doc/frame_row.png"
