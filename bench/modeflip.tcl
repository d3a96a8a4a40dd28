# ============================================================================
# modeflip.tcl  Mode pin flipped between the samples of one row
# ============================================================================
source [file join [file dirname [info script]] decks.tcl]

# Row 0 starts at 0.6 us, so its samples are taken at 2.6 and 4.6 us and the
# pin falls at 3.6 us, between them.
copy_deck frame.spice modeflip_steady.spice [list \
    ".include sequencer.inc" ".include sequencer.inc\n.param fast=1"]
copy_deck frame.spice modeflip_flipped.spice [list \
    ".include sequencer.inc" ".include sequencer.inc\n.param fast=1" \
    "vfast fastsrc 0 {fast*vdd}" "vfast fastsrc 0 pwl(0 {vdd} 3.6u {vdd} 3.605u 0)"]

set steady  [dict get [run_deck modeflip_steady.spice {out_16ff}] out_16ff]
set flipped [dict get [run_deck modeflip_flipped.spice {out_16ff}] out_16ff]
puts "steady_v = $steady"
puts "flipped_v = $flipped"
puts [format "modeflip_error_mv = %.4f" [expr {abs($flipped - $steady) * 1000}]]
