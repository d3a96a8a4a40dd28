# ============================================================================
# modeflip.tcl  Mode pin flipped between the samples of one row
# ============================================================================
source [file join [file dirname [info script]] decks.tcl]

# Row 0 starts at 1.0 us, after the pin synchronisers, so its samples are
# taken at 3.0 and 5.0 us and the pin falls at 4.0 us, between them.
copy_deck frame.spice modeflip_steady.spice [list \
    ".include sequencer.inc" ".include sequencer.inc\n.param fast=1"]
copy_deck frame.spice modeflip_flipped.spice [list \
    ".include sequencer.inc" ".include sequencer.inc\n.param fast=1" \
    "vfast fastsrc 0 {fast*vdd}" "vfast fastsrc 0 pwl(0 {vdd} 4.0u {vdd} 4.005u 0)"]

set steady  [dict get [run_deck modeflip_steady.spice {out_16ff}] out_16ff]
set flipped [dict get [run_deck modeflip_flipped.spice {out_16ff}] out_16ff]
puts "steady_v = $steady"
puts "flipped_v = $flipped"
puts [format "modeflip_error_mv = %.4f" [expr {abs($flipped - $steady) * 1000}]]
